module path_top (clk, clk_launch, d, q);
  input clk;
  input clk_launch;
  input d;
  output q;

  wire address;
  wire [31:0] data;
  wire [31:0] unused_data;

  sky130_fd_sc_hd__dfxtp_1 launch (
    .CLK(clk_launch),
    .D(d),
    .Q(address)
  );

  sky130_sram_1kbyte_1rw1r_32x256_8 macro (
    .clk0(1'b0),
    .csb0(1'b1),
    .web0(1'b1),
    .wmask0(4'b0000),
    .addr0(8'b00000000),
    .din0(32'h00000000),
    .dout0(unused_data),
    .clk1(clk),
    .csb1(1'b0),
    .addr1({7'b0000000, address}),
    .dout1(data)
  );

  assign q = data[0];
endmodule
