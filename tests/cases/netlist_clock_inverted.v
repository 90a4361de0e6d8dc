// Mapped flops, one clocked through an inverter

module edge_pipeline (clk, data_in, direct_out, inverted_out);
  input clk;
  input data_in;
  output direct_out;
  output inverted_out;
  wire clk_n;

  INVx1_ASAP7_75t_R clock_inverter (
    .A(clk),
    .Y(clk_n)
  );
  DFFHQNx1_ASAP7_75t_R direct (
    .CLK(clk),
    .D(data_in),
    .QN(direct_out)
  );
  DFFHQNx1_ASAP7_75t_R inverted (
    .CLK(clk_n),
    .D(data_in),
    .QN(inverted_out)
  );
endmodule
