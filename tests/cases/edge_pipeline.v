// Rising and falling stages for the flop mapping check

module edge_pipeline (
    input clk,
    input enable,
    input [1:0] data_in,
    output reg [3:0] count,
    output reg [1:0] rise_data,
    output reg [2:0] fall_stage,
    output match
);

    // Count enabled cycles on the rising edge
    always @(posedge clk)
        if (enable)
            count <= count + 4'd1;

    // Fold the input with the falling stage on the rising edge
    always @(posedge clk)
        rise_data <= data_in ^ fall_stage[1:0];

    // Shift a mix of the rising stages in on the falling edge
    always @(negedge clk)
        fall_stage <= {fall_stage[1:0], ^rise_data} ^ count[2:0];

    assign match = fall_stage == count[2:0];

endmodule
