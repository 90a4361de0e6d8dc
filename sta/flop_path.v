// Flop-to-flop path for the whole-path check

module flop_path (
    input clk_launch,
    input clk_capture,
    input d,
    output qn
);

    wire capture_d;

    DFFHQNx1_ASAP7_75t_R launch (.CLK(clk_launch), .D(d), .QN(capture_d));
    DFFHQNx1_ASAP7_75t_R capture (.CLK(clk_capture), .D(capture_d), .QN(qn));

endmodule
