module prbs (
    input  logic        ck2,
    input  logic        reset_n,
    input  logic        word_enable,
    input  logic [1:0]  mode,
    output logic [31:0] word
);

    localparam logic [1:0] MODE_PRBS7  = 2'd0;
    localparam logic [1:0] MODE_PRBS31 = 2'd1;
    localparam logic [1:0] MODE_1010   = 2'd2;
    localparam logic [1:0] MODE_0101   = 2'd3;

    // history holds the last bits sent, bit 0 the oldest
    logic [6:0]  history7;
    logic [30:0] history31;
    logic [38:0] run7;
    logic [62:0] run31;
    logic [31:0] next7;
    logic [31:0] next31;

    assign run7  = extend7(history7);
    assign run31 = extend31(history31);
    assign next7  = run7[38:7];
    assign next31 = run31[62:31];

    always_ff @(posedge ck2 or negedge reset_n) begin
        if (!reset_n) begin
            history7  <= '1;
            history31 <= '1;
        end else if (word_enable) begin
            history7  <= next7[31:25];
            history31 <= next31[31:1];
        end
    end

    // word sent next, bit 0 first
    always_comb begin
        case (mode)
            MODE_PRBS7:  word = next7;
            MODE_PRBS31: word = next31;
            MODE_1010:   word = 32'h5555_5555;
            default:     word = 32'hAAAA_AAAA;
        endcase
    end

    // next 32 bits of x^7 + x^6 + 1
    function automatic logic [38:0] extend7(input logic [6:0] history);
        logic [38:0] run;
        run = {32'd0, history};
        for (int i = 0; i < 32; i++)
            run[i + 7] = run[i] ^ run[i + 1];
        return run;
    endfunction

    // next 32 bits of x^31 + x^28 + 1
    function automatic logic [62:0] extend31(input logic [30:0] history);
        logic [62:0] run;
        run = {32'd0, history};
        for (int i = 0; i < 32; i++)
            run[i + 31] = run[i] ^ run[i + 3];
        return run;
    endfunction

endmodule
