// Two flops on equal gated clock wires with a data path between them, for tests/sta.test
module sta_two_flops (clk);
  input clk;
  wire launch_clock, capture_clock, data;

  ICGx4_ASAP7_75t_R launch_gate (.ENA(1'b1), .SE(1'b0), .CLK(clk), .GCLK(launch_clock));
  ICGx4_ASAP7_75t_R capture_gate (.ENA(1'b1), .SE(1'b0), .CLK(clk), .GCLK(capture_clock));
  DFFHQNx1_ASAP7_75t_R launch (.CLK(launch_clock), .D(1'b0), .QN(data));
  DFFHQNx1_ASAP7_75t_R capture (.CLK(capture_clock), .D(data), .QN());
endmodule
