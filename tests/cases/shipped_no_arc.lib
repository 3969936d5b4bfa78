/* oblate-wafer's own library whose dout1 has an arc from clk1 only at the rising edge */
library (shipped_no_arc) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 10 ;
  slew_lower_threshold_pct_fall : 10 ;
  slew_upper_threshold_pct_rise : 90 ;
  slew_upper_threshold_pct_fall : 90 ;
  lu_table_template (load_by_slew) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
  cell (no_arc_macro) {
    bus (dout1) {
      pin (dout1[1:0]) {
        timing () {
          related_pin : "clk1" ;
          timing_type : rising_edge ;
          cell_rise (load_by_slew) { values ("1, 1", "1, 1") ; }
        }
      }
    }
  }
}
