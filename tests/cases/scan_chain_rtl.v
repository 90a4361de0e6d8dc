// Three-stage scan chain for the scan flop check

module scan_chain (
    input clk,
    input se,
    input si,
    input [2:0] d,
    output reg [2:0] q,
    output so
);

    // Capture d, or shift si through the chain when se is high
    always @(posedge clk)
        q <= se ? {q[1:0], si} : d;

    assign so = q[2];

endmodule
