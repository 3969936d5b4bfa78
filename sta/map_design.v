module map_top (clk, address, data);
  input clk;
  input address;
  output reg data;

  reg address_q;
  wire [31:0] read_data;

  always @(negedge clk)
    address_q <= address;

  sky130_sram_1kbyte_1rw1r_32x256_8 macro (
    .clk0(1'b0),
    .csb0(1'b1),
    .web0(1'b1),
    .wmask0(4'b0000),
    .addr0(8'b00000000),
    .din0(32'h00000000),
    .dout0(),
    .clk1(clk),
    .csb1(1'b0),
    .addr1({7'b0000000, address_q}),
    .dout1(read_data)
  );

  always @(posedge clk)
    data <= read_data[0];
endmodule
