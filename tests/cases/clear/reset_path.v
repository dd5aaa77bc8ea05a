// One flip-flop between ports, for a path from the reset port
module reset_path (clk, d, rst_n, q);
  input clk, d, rst_n;
  output q;
  sg13g2_dfrbpq_2 flop (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q));
endmodule
