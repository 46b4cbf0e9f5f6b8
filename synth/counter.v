module counter (
    input  wire       clock,
    input  wire       reset,
    input  wire       enable,
    input  wire       output_enable_b,
    output wire [3:0] count
);

    reg [3:0] count_q;

    always @(posedge clock) begin
        if (reset)
            count_q <= 4'd0;
        else if (enable)
            count_q <= count_q + 4'd1;
    end

    // Gate primitives drive the output because Yosys warns on every z constant.
    bufif0 driver0 (count[0], count_q[0], output_enable_b);
    bufif0 driver1 (count[1], count_q[1], output_enable_b);
    bufif0 driver2 (count[2], count_q[2], output_enable_b);
    bufif0 driver3 (count[3], count_q[3], output_enable_b);

endmodule
