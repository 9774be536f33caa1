module bench_top (
    input  logic        ck2_direct,
    input  logic        ck8,
    input  logic        use_divider,
    input  logic        rst_n,
    input  logic [31:0] word,
    input  logic [6:0]  loop_in,
    input  logic [3:0]  register_address,
    input  logic        register_write,
    input  logic [7:0]  register_write_data,
    output logic        ck2,
    output logic [45:0] loop_out,
    output logic [53:0] outputs
);

    logic        divided_ck2;
    logic        word_clk;
    logic [7:0]  d;
    logic        bias_en;
    logic [6:0]  trim;
    logic [5:0]  ost;
    logic        swap;
    logic        tie;
    logic        strobe;
    logic [3:0]  pre;
    logic [5:0]  post;
    logic [5:0]  tap_status;
    logic [7:0]  register_read_data;
    logic [3:0]  state;

    divider divider (
        .ck8 (ck8),
        .ck4 (),
        .ck2 (divided_ck2)
    );

    assign ck2 = use_divider ? divided_ck2 : ck2_direct;

    tx_core dut (
        .ck2                 (ck2),
        .rst_n               (rst_n),
        .word                (word),
        .word_clk            (word_clk),
        .d                   (d),
        .bias_en             (bias_en),
        .trim                (trim),
        .ost                 (ost),
        .swap                (swap),
        .tie                 (tie),
        .strobe              (strobe),
        .decision            (loop_in[0]),
        .pre                 (pre),
        .post                (post),
        .request_valid       (loop_in[1]),
        .pre_request         (loop_in[3:2]),
        .post_request        (loop_in[5:4]),
        .done                (loop_in[6]),
        .pre_updated         (tap_status[0]),
        .pre_at_minimum      (tap_status[1]),
        .pre_at_maximum      (tap_status[2]),
        .post_updated        (tap_status[3]),
        .post_at_minimum     (tap_status[4]),
        .post_at_maximum     (tap_status[5]),
        .register_address    (register_address),
        .register_write      (register_write),
        .register_write_data (register_write_data),
        .register_read_data  (register_read_data),
        .state               (state)
    );

    // one read a cycle for the loop, and every output for the reset test
    assign loop_out = {tap_status, word_clk, state, strobe, tie, swap, bias_en,
                       post, pre, ost, trim, d};
    assign outputs  = {word_clk, d, bias_en, trim, ost, swap, tie, strobe, pre, post,
                       tap_status, register_read_data, state};

endmodule
