// Counter and scrambler for the flop mapping check

module flop_pipeline (
    input clk,
    input enable,
    input serial_in,
    output reg [3:0] count,
    output reg [3:0] shift,
    output parity
);

    // Count enabled cycles
    always @(posedge clk)
        if (enable)
            count <= count + 4'd1;

    // Shift in the input scrambled by the last stage and the count
    always @(posedge clk)
        shift <= {shift[2:0], serial_in ^ shift[3] ^ count[0]};

    assign parity = ^shift;

endmodule
