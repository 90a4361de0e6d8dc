// Three scan flops chained through inverters on QN

module scan_chain (clk, se, si, d, q, so);
  input clk;
  input se;
  input si;
  input [2:0] d;
  output [2:0] q;
  output so;
  wire [2:0] q_n;

  SDFHx1_ASAP7_75t_R stage0 (
    .CLK(clk),
    .SE(se),
    .D(d[0]),
    .SI(si),
    .QN(q_n[0])
  );
  INVx1_ASAP7_75t_R scan_out0 (
    .A(q_n[0]),
    .Y(q[0])
  );
  SDFHx1_ASAP7_75t_R stage1 (
    .CLK(clk),
    .SE(se),
    .D(d[1]),
    .SI(q[0]),
    .QN(q_n[1])
  );
  INVx1_ASAP7_75t_R scan_out1 (
    .A(q_n[1]),
    .Y(q[1])
  );
  SDFHx1_ASAP7_75t_R stage2 (
    .CLK(clk),
    .SE(se),
    .D(d[2]),
    .SI(q[1]),
    .QN(q_n[2])
  );
  INVx1_ASAP7_75t_R scan_out2 (
    .A(q_n[2]),
    .Y(q[2])
  );
  assign so = q[2];
endmodule
