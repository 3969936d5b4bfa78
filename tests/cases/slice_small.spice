* read path of a two-row, three-column memory in the macro's hierarchy

.subckt small_sram addr1[0] addr1[1] csb0 clk0 csb1 clk1 dout1[0] dout1[1]
+ vccd1 vssd1
xcontrol0 csb0 clk0 s_en0 p_en_bar0 wl_en0 clk_buf0 vccd1 vssd1 control_r
xcontrol1 csb1 clk1 s_en1 p_en_bar1 wl_en1 clk_buf1 vccd1 vssd1 control_r
xrow_address1 addr1[1] a1[1] clk_buf1 vccd1 vssd1 address_flop
xcol_address1 addr1[0] a1[0] clk_buf1 vccd1 vssd1 address_flop
xbank0 a1[0] a1[1] dout1[0] dout1[1] s_en1 p_en_bar1 wl_en1
+ wl_en0 p_en_bar0 vccd1 vssd1 bank
.ends small_sram

.subckt control_r csb clk s_en p_en_bar wl_en clk_buf vdd gnd
x0 clk_buf clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
x1 wl_en clk_buf gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
x2 p_en_bar csb gnd gnd sky130_fd_pr__special_nfet_01v8 w=0.42 l=0.15
.ends control_r

.subckt address_flop din dout clk vdd gnd
x0 dout clk din gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends address_flop

.subckt bank a_0 a_1 dout_0 dout_1 s_en p_en_bar wl_en wl_en0 p_en_bar0 vdd gnd
xbitcell_array bl_0_0 bl_1_0 bl_0_1 bl_1_1 bl_0_2 bl_1_2 wl_0_0 wl_1_0 wl_0_1 wl_1_1
+ rbl_wl1 rbl_bl_1_1 vdd gnd replica_bitcell_array
xport_data0 bl_0_0 p_en_bar0 vdd port_data_w
xport_data1 rbl_bl_1_1 rbl_br_1_1 bl_1_0 br_1_0 bl_1_1 br_1_1 bl_1_2 br_1_2
+ dout_0 dout_1 sel1_0 sel1_1 s_en p_en_bar vdd gnd port_data
xport_address0 wl_en0 wl_0_0 gnd port_address_w
xport_address1 a_1 wl_en wl_1_0 wl_1_1 rbl_wl1 vdd gnd port_address
xcol_address_decoder1 a_0 sel1_0 sel1_1 vdd gnd column_decoder
.ends bank

* port 0
.subckt port_data_w bl en_bar vdd
x0 bl en_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends port_data_w

.subckt port_address_w wl_en wl gnd
x0 wl wl_en gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends port_address_w

* address and wordlines
.subckt column_decoder a sel_0 sel_1 vdd gnd
x0 sel_0 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
x1 sel_1 a gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends column_decoder

.subckt port_address addr wl_en wl_0 wl_1 rbl_wl vdd gnd
xrow_decoder addr dec_out_0 dec_out_1 vdd gnd row_decoder
xwordline_driver dec_out_0 dec_out_1 wl_en wl_0 wl_1 vdd gnd wordline_driver_array
xrbl_driver wl_en rbl_wl vdd gnd rbl_driver
.ends port_address

.subckt row_decoder addr decode_0 decode_1 vdd gnd
xpre_0 addr predecode_0 vdd gnd predecoder
xdec_and_0 predecode_0 decode_0 vdd gnd and_dec
xdec_and_1 addr decode_1 vdd gnd and_dec
.ends row_decoder

.subckt predecoder a z vdd gnd
x0 z a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
x1 z a gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends predecoder

.subckt and_dec a z vdd gnd
x0 zb_int a gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
x1 z zb_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends and_dec

.subckt wordline_driver_array in_0 in_1 en wl_0 wl_1 vdd gnd
xwl_driver_and0 in_0 en wl_0 vdd gnd wordline_and
xwl_driver_and1 in_1 en wl_1 vdd gnd wordline_and
.ends wordline_driver_array

.subckt wordline_and a b z vdd gnd
x0 zb_int b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
x1 zb_int a gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
x2 z zb_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4
.ends wordline_and

.subckt rbl_driver a z vdd gnd
x0 z a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends rbl_driver

* array
.subckt replica_bitcell_array bl_0_0 bl_1_0 bl_0_1 bl_1_1 bl_0_2 bl_1_2
+ wl_0_0 wl_1_0 wl_0_1 wl_1_1 rbl_wl rbl_bl vdd gnd
xbitcell_array bl_0_0 bl_1_0 bl_0_1 bl_1_1 bl_0_2 bl_1_2 wl_0_0 wl_1_0 wl_0_1 wl_1_1
+ vdd gnd bitcell_array
xreplica_col_1 rbl_bl rbl_wl gnd replica_cell
xdummy_row_1 bl_1_0 bl_1_1 bl_1_2 rbl_wl gnd dummy_row
.ends replica_bitcell_array

.subckt dummy_row bl_1_0 bl_1_1 bl_1_2 wl gnd
xbit_r0_c0 bl_1_0 wl gnd dummy_cell
xbit_r0_c1 bl_1_1 wl gnd dummy_cell
xbit_r0_c2 bl_1_2 wl gnd dummy_cell
.ends dummy_row

.subckt dummy_cell bl wl gnd
x1 1 gnd gnd gnd sky130_fd_pr__special_nfet_latch w=0.21 l=0.15
x2 1 wl bl gnd sky130_fd_pr__special_nfet_latch w=0.21 l=0.15
.ends dummy_cell

.subckt bitcell_array bl_0_0 bl_1_0 bl_0_1 bl_1_1 bl_0_2 bl_1_2
+ wl_0_0 wl_1_0 wl_0_1 wl_1_1 vdd gnd
xbit_r0_c0 bl_0_0 bl_1_0 wl_0_0 wl_1_0 vdd gnd cell
xbit_r0_c1 bl_0_1 bl_1_1 wl_0_0 wl_1_0 vdd gnd cell
xbit_r0_c2 bl_0_2 bl_1_2 wl_0_0 wl_1_0 vdd gnd cell
xbit_r1_c0 bl_0_0 bl_1_0 wl_0_1 wl_1_1 vdd gnd cell
xbit_r1_c1 bl_0_1 bl_1_1 wl_0_1 wl_1_1 vdd gnd cell
xbit_r1_c2 bl_0_2 bl_1_2 wl_0_1 wl_1_1 vdd gnd cell
.ends bitcell_array

.subckt cell bl0 bl1 wl0 wl1 vdd gnd
x0 q wl1 bl1 gnd sky130_fd_pr__special_nfet_latch w=0.21 l=0.15
x1 q_bar q vdd vdd sky130_fd_pr__special_pfet_latch w=0.14 l=0.15
x2 bl0 wl0 q gnd sky130_fd_pr__special_nfet_latch w=0.21 l=0.15
.ends cell

.subckt replica_cell bl wl gnd
x0 bl wl gnd gnd sky130_fd_pr__special_nfet_latch w=0.21 l=0.15
.ends replica_cell

* port 1 data
.subckt port_data rbl_bl rbl_br bl_0 br_0 bl_1 br_1 bl_2 br_2 dout_0 dout_1
+ sel_0 sel_1 s_en p_en_bar vdd gnd
xprecharge_array1 bl_0 br_0 bl_1 br_1 bl_2 br_2 rbl_bl rbl_br p_en_bar vdd precharge_array
xcolumn_mux_array1 bl_0 br_0 bl_1 br_1 bl_2 br_2 sel_0 sel_1
+ bl_out_0 br_out_0 bl_out_1 br_out_1 gnd column_mux_array
xsense_amp_array1 dout_0 bl_out_0 dout_1 bl_out_1 s_en vdd gnd sense_amp_array
.ends port_data

.subckt precharge_array bl_0 br_0 bl_1 br_1 bl_2 br_2 bl_64 br_64 en_bar vdd
xpre_column_0 bl_0 br_0 en_bar vdd precharge
xpre_column_1 bl_1 br_1 en_bar vdd precharge
xpre_column_2 bl_2 br_2 en_bar vdd precharge
xpre_column_64 bl_64 br_64 en_bar vdd precharge
.ends precharge_array

.subckt precharge bl br en_bar vdd
x0 bl en_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
x1 br en_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends precharge

.subckt column_mux_array bl_0 br_0 bl_1 br_1 bl_2 br_2 sel_0 sel_1
+ bl_out_0 br_out_0 bl_out_1 br_out_1 gnd
xxmux0 bl_0 br_0 bl_out_0 br_out_0 sel_0 gnd column_mux
xxmux1 bl_1 br_1 bl_out_0 br_out_0 sel_1 gnd column_mux
xxmux2 bl_2 br_2 bl_out_1 br_out_1 sel_0 gnd column_mux
.ends column_mux_array

.subckt column_mux bl br bl_out br_out sel gnd
x0 bl sel bl_out gnd sky130_fd_pr__nfet_01v8 w=0.72 l=0.15
x1 br sel br_out gnd sky130_fd_pr__nfet_01v8 w=0.72 l=0.15
.ends column_mux

.subckt sense_amp_array data_0 bl_0 data_1 bl_1 en vdd gnd
xsa_d0 bl_0 data_0 en vdd gnd sense_amp
xsa_d1 bl_1 data_1 en vdd gnd sense_amp
.ends sense_amp_array

* the tail keeps the macro's extracted name
.subckt sense_amp bl dout en vdd gnd
x0 a_56_432# en gnd gnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x1 dint bl a_56_432# gnd sky130_fd_pr__special_nfet_01v8 w=0.42 l=0.15
x2 dout dint vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends sense_amp
