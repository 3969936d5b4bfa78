/* oblate-wafer's own small macro library: units of 10 ps and 1 fF, 20/80 slew thresholds,
   a slew derate, a decoy arc from clk0 and a read arc whose tables set their own index_1 */
library (shipped_small) {
  time_unit : "10ps" ;
  capacitive_load_unit (1, ff) ;
  input_threshold_pct_rise : 40 ;
  input_threshold_pct_fall : 60 ;
  output_threshold_pct_rise : 45 ;
  output_threshold_pct_fall : 55 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 30 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 70 ;
  slew_derate_from_library : 0.5 ;
  operating_conditions (cold) {
    voltage : 1.2 ;
    temperature : -40 ;
  }
  default_operating_conditions : cold ;
  lu_table_template (load_by_slew) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("10, 20") ;
  }
  cell (small_macro) {
    bus (dout1) {
      direction : output ;
      pin (dout1[1:0]) {
        timing () {
          related_pin : "clk0" ;
          timing_type : falling_edge ;
          cell_rise (load_by_slew) { values ("1, 1", "1, 1") ; }
          cell_fall (load_by_slew) { values ("1, 1", "1, 1") ; }
          rise_transition (load_by_slew) { values ("1, 1", "1, 1") ; }
          fall_transition (load_by_slew) { values ("1, 1", "1, 1") ; }
        }
        timing () {
          related_pin : "clk1" ;
          timing_type : falling_edge ;
          cell_rise (load_by_slew) {
            index_1 ("1, 2, 4") ;
            values ("11, 12", "13, 14", "15, 16") ;
          }
          cell_fall (load_by_slew) {
            index_1 ("1, 2, 4") ;
            values ("21, 22", "23, 24", "25, 26") ;
          }
          rise_transition (load_by_slew) {
            index_1 ("1, 2, 4") ;
            values ("3, 4", "5, 6", "7, 8") ;
          }
          fall_transition (load_by_slew) {
            index_1 ("1, 2, 4") ;
            values ("3.5, 4.5", "5.5, 6.5", "7.5, 8.5") ;
          }
        }
      }
    }
  }
}
