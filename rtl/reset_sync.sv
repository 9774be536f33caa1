module reset_sync (
    input  logic ck2,
    input  logic rst_n,
    output logic reset_n
);

    logic first;

    // assert at once, release on the second ck2 edge
    always_ff @(posedge ck2 or negedge rst_n) begin
        if (!rst_n) begin
            first   <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            first   <= 1'b1;
            reset_n <= first;
        end
    end

endmodule
