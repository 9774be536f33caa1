module dcc_ctrl (
    input  logic       ck2,
    input  logic       reset_n,
    input  logic       run_offset,
    input  logic       run_dcc,
    input  logic [7:0] settle,
    input  logic       decision,
    output logic [5:0] trim,
    output logic [5:0] ost,
    output logic       swap,
    output logic       tie,
    output logic       strobe,
    output logic       calibrating,
    output logic       inverted,
    output logic       complete,
    output logic       range_failure
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        STROBE,
        DECIDE,
        COMPLETE,
        FAILED
    } phase_t;

    // stages of a job: reads at code 0 and 63, then the search
    localparam logic [1:0] LOW_END  = 2'd0;
    localparam logic [1:0] HIGH_END = 2'd1;
    localparam logic [1:0] SEARCH   = 2'd2;

    phase_t      phase;
    logic        offset_job;
    logic [1:0]  stage;
    logic [1:0]  search;
    logic        low_decision;
    logic        high_decision;
    logic        last_decision;
    logic        have_last;
    logic [1:0]  turns;
    logic [9:0]  turn_sum;
    logic [10:0] wait_count;
    logic [1:0]  strobe_count;
    logic        running;
    logic        job_ended;
    logic        above;
    logic        turned;
    logic [5:0]  code;
    logic [5:0]  code_next;

    assign running   = run_offset || run_dcc;
    assign job_ended = offset_job ? !run_offset : !run_dcc;

    // search step
    // The decision seen above the threshold is taken from the reads at the
    // two ends, so the loop holds for either sign of the trim, the detector
    // and the comparator. Swap and the inverted pattern each flip it.
    assign code      = offset_job ? ost : trim;
    assign above     = decision == (high_decision ^ (!offset_job && (swap ^ inverted)));
    assign turned    = have_last && (decision != last_decision);
    assign code_next = above ? code - 6'd1 : code + 6'd1;

    assign swap          = !offset_job && phase != IDLE && search[0];
    assign inverted      = !offset_job && phase != IDLE && search[1];
    assign calibrating   = !offset_job && phase != IDLE;
    assign tie           = offset_job && phase != IDLE && phase != COMPLETE;
    // an ended job's result must not answer the step that follows it
    assign complete      = phase == COMPLETE && !job_ended;
    assign range_failure = phase == FAILED && !job_ended;

    always_ff @(posedge ck2 or negedge reset_n) begin
        if (!reset_n) begin
            phase         <= IDLE;
            offset_job    <= 1'b0;
            stage         <= LOW_END;
            search        <= 2'd0;
            low_decision  <= 1'b0;
            high_decision <= 1'b0;
            last_decision <= 1'b0;
            have_last     <= 1'b0;
            turns         <= 2'd0;
            turn_sum      <= 10'd0;
            wait_count    <= 11'd0;
            strobe_count  <= 2'd0;
            strobe        <= 1'b0;
            trim          <= 6'd32;
            ost           <= 6'd32;
        end else if (phase != IDLE && job_ended) begin
            phase  <= IDLE;
            strobe <= 1'b0;
        end else begin
            case (phase)
                IDLE: if (running) begin
                    offset_job <= run_offset;
                    stage      <= LOW_END;
                    search     <= 2'd0;
                    have_last  <= 1'b0;
                    turns      <= 2'd0;
                    turn_sum   <= 10'd0;
                    if (run_offset)
                        ost <= 6'd0;
                    else
                        trim <= 6'd0;
                    wait_count <= {settle, 2'd0} + 11'd8;
                    phase      <= SETTLE;
                end

                // The eight extra cycles let a pattern change reach d before
                // the count covers the detector.
                SETTLE: if (wait_count == 11'd0) begin
                    strobe       <= 1'b1;
                    strobe_count <= 2'd3;
                    phase        <= STROBE;
                end else begin
                    wait_count <= wait_count - 11'd1;
                end

                // strobe high two cycles, decision read three cycles after it falls
                STROBE: begin
                    strobe_count <= strobe_count - 2'd1;
                    if (strobe_count == 2'd2)
                        strobe <= 1'b0;
                    if (strobe_count == 2'd0)
                        phase <= DECIDE;
                end

                DECIDE: begin
                    phase      <= SETTLE;
                    wait_count <= {settle, 2'd0} + 11'd8;
                    case (stage)
                        LOW_END: begin
                            low_decision <= decision;
                            stage        <= HIGH_END;
                            if (offset_job)
                                ost <= 6'd63;
                            else
                                trim <= 6'd63;
                        end

                        HIGH_END: begin
                            high_decision <= decision;
                            stage         <= SEARCH;
                            if (decision == low_decision)
                                phase <= FAILED;
                            else if (offset_job)
                                ost <= 6'd32;
                            else
                                trim <= 6'd32;
                        end

                        default: if (offset_job) begin
                            // offset null ends at the first turn
                            if (turned)
                                phase <= COMPLETE;
                            else if ((above && ost == 6'd0) || (!above && ost == 6'd63))
                                phase <= FAILED;
                            else
                                ost <= code_next;
                            last_decision <= decision;
                            have_last     <= 1'b1;
                        end else if (turned && turns == 2'd3) begin
                            // fourth turn ends this search, the next starts here
                            turn_sum      <= turn_sum + {4'd0, trim};
                            turns         <= 2'd0;
                            have_last     <= 1'b0;
                            search        <= search + 2'd1;
                            if (search == 2'd3) begin
                                trim  <= trim_mean(turn_sum + {4'd0, trim});
                                phase <= COMPLETE;
                            end
                        end else begin
                            if (turned) begin
                                turn_sum <= turn_sum + {4'd0, trim};
                                turns    <= turns + 2'd1;
                            end
                            last_decision <= decision;
                            have_last     <= 1'b1;
                            if (code_next == 6'd0 || code_next == 6'd63)
                                phase <= FAILED;
                            else
                                trim <= code_next;
                        end
                    endcase
                end

                default: ;
            endcase
        end
    end

    // mean of the four dither centres, rounded
    function automatic logic [5:0] trim_mean(input logic [9:0] sum);
        logic [9:0] rounded;
        rounded = sum + 10'd8;
        return rounded[9:4];
    endfunction

endmodule
