module path_top (clk, clk_launch, d, q);
  input clk;
  input clk_launch;
  input d;
  output q;

  wire address;

  sky130_fd_sc_hd__dfxtp_1 launch (
    .CLK(clk_launch),
    .D(d),
    .Q(address)
  );

  sky130_fd_sc_hd__dfxtp_1 capture (
    .CLK(clk),
    .D(address),
    .Q(q)
  );
endmodule
