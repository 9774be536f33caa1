module ser32to8 (
    input  logic        ck2,
    input  logic        reset_n,
    input  logic [31:0] word,
    output logic        word_enable,
    output logic        word_clk,
    output logic [7:0]  d
);

    logic [1:0]  count;
    logic [31:0] shift;

    // word counter
    // The word boundary comes from this counter alone, so it needs no
    // reset of the dividers that make ck2.
    always_ff @(posedge ck2 or negedge reset_n) begin
        if (!reset_n) begin
            count    <= 2'd0;
            word_clk <= 1'b0;
        end else begin
            count    <= count + 2'd1;
            word_clk <= (count == 2'd1) || (count == 2'd2);
        end
    end

    assign word_enable = (count == 2'd3);

    // bytes out, d[0] of byte 0 first
    always_ff @(posedge ck2 or negedge reset_n) begin
        if (!reset_n) begin
            shift <= 32'd0;
            d     <= 8'd0;
        end else if (word_enable) begin
            shift <= {8'd0, word[31:8]};
            d     <= word[7:0];
        end else begin
            shift <= {8'd0, shift[31:8]};
            d     <= shift[7:0];
        end
    end

endmodule
