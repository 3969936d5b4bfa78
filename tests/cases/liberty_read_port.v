module read_port (clk1, csb1, addr1, dout1);
  input clk1;
  input csb1;
  input [7:0] addr1;
  output [31:0] dout1;

  sky130_sram_1kbyte_1rw1r_32x256_8 sram (
    .clk1(clk1),
    .csb1(csb1),
    .addr1(addr1),
    .dout1(dout1)
  );
endmodule
