module path_top (clk, d, q);
  input clk;
  input d;
  output q;

  wire address;

  sky130_fd_sc_hd__dfrtn_1 launch (
    .CLK_N(clk),
    .D(d),
    .RESET_B(1'b1),
    .Q(address)
  );

  sky130_fd_sc_hd__dfxtp_1 capture (
    .CLK(clk),
    .D(address),
    .Q(q)
  );
endmodule
