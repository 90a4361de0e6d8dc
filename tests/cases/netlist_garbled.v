// Mapped netlist cut off inside a cell

module edge_pipeline (clk, data_in, direct_out);
  input clk;
  input data_in;
  output direct_out;

  DFFHQNx1_ASAP7_75t_R direct (
    .CLK(clk),
    .D(data_in
