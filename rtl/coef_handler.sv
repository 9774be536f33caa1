module coef_handler (
    input  logic       ck2,
    input  logic       reset_n,
    input  logic       training,
    input  logic       request_valid,
    input  logic [1:0] pre_request,
    input  logic [1:0] post_request,
    input  logic [3:0] pre_limit,
    input  logic [5:0] post_limit,
    output logic [3:0] pre,
    output logic [5:0] post,
    output logic       pre_updated,
    output logic       pre_at_minimum,
    output logic       pre_at_maximum,
    output logic       post_updated,
    output logic       post_at_minimum,
    output logic       post_at_maximum
);

    // requests: bit 0 increment, bit 1 decrement, both or neither hold
    localparam logic [1:0] INCREMENT = 2'b01;
    localparam logic [1:0] DECREMENT = 2'b10;

    // pre plus post within 3.5 mA of the 8 mA tail
    localparam int SUM_LIMIT = 140;

    logic       apply;
    logic [3:0] pre_next;
    logic [5:0] post_next;
    logic [8:0] sum_pre_up;
    logic [8:0] sum_post_up;
    logic       pre_up_ok;
    logic       pre_down_ok;
    logic       post_up_ok;
    logic       post_down_ok;

    assign apply = training && request_valid;

    // pre is decided first, and post is checked against the new pre
    always_comb begin
        sum_pre_up = 9'd3 * ({5'd0, pre} + 9'd1) + 9'd2 * {3'd0, post};
        pre_up_ok   = (pre < pre_limit) && (sum_pre_up <= SUM_LIMIT);
        pre_down_ok = (pre != 4'd0);
        pre_next = pre;
        if (pre_request == INCREMENT && pre_up_ok)
            pre_next = pre + 4'd1;
        else if (pre_request == DECREMENT && pre_down_ok)
            pre_next = pre - 4'd1;

        sum_post_up = 9'd3 * {5'd0, pre_next} + 9'd2 * ({3'd0, post} + 9'd1);
        post_up_ok   = (post < post_limit) && (sum_post_up <= SUM_LIMIT);
        post_down_ok = (post != 6'd0);
        post_next = post;
        if (post_request == INCREMENT && post_up_ok)
            post_next = post + 6'd1;
        else if (post_request == DECREMENT && post_down_ok)
            post_next = post - 6'd1;
    end

    // codes move only in training
    always_ff @(posedge ck2 or negedge reset_n) begin
        if (!reset_n) begin
            pre             <= 4'd0;
            post            <= 6'd0;
            pre_updated     <= 1'b0;
            pre_at_minimum  <= 1'b0;
            pre_at_maximum  <= 1'b0;
            post_updated    <= 1'b0;
            post_at_minimum <= 1'b0;
            post_at_maximum <= 1'b0;
        end else if (apply) begin
            pre             <= pre_next;
            post            <= post_next;
            pre_updated     <= (pre_next != pre);
            pre_at_minimum  <= (pre_request == DECREMENT) && !pre_down_ok;
            pre_at_maximum  <= (pre_request == INCREMENT) && !pre_up_ok;
            post_updated    <= (post_next != post);
            post_at_minimum <= (post_request == DECREMENT) && !post_down_ok;
            post_at_maximum <= (post_request == INCREMENT) && !post_up_ok;
        end
    end

endmodule
