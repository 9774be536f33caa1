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
    logic [6:0]  block1;
    logic [6:0]  block2;
    logic [6:0]  block3;
    logic [6:0]  block4;
    logic [6:0]  block5;
    logic [27:0] low31;
    logic [31:0] next7;
    logic [31:0] next31;

    // next 32 bits of x^7 + x^6 + 1, seven at a time
    assign block1 = step7(history7);
    assign block2 = step7(block1);
    assign block3 = step7(block2);
    assign block4 = step7(block3);
    assign block5 = step7(block4);
    assign next7  = {block5[3:0], block4, block3, block2, block1};

    // next 32 bits of x^31 + x^28 + 1, the top four from the first new bits
    assign low31  = history31[27:0] ^ history31[30:3];
    assign next31 = {low31[0] ^ low31[3], history31[30:28] ^ low31[2:0], low31};

    // word sent next, bit 0 first, a word ahead of the serialiser
    always_ff @(posedge ck2 or negedge reset_n) begin
        if (!reset_n) begin
            history7  <= '1;
            history31 <= '1;
            word      <= 32'd0;
        end else if (word_enable) begin
            history7  <= next7[31:25];
            history31 <= next31[31:1];
            case (mode)
                MODE_PRBS7:  word <= next7;
                MODE_PRBS31: word <= next31;
                MODE_1010:   word <= 32'h5555_5555;
                default:     word <= 32'hAAAA_AAAA;
            endcase
        end
    end

    function automatic logic [6:0] step7(input logic [6:0] bits);
        logic [5:0] first;
        first = bits[6:1] ^ bits[5:0];
        return {bits[6] ^ first[0], first};
    endfunction

endmodule
