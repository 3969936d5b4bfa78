/* oblate-wafer's own stand-in of a shipped macro Liberty: units of 1 ps and 1 fF, 20/80 slew thresholds,
   a slew derate and the macro's interface without timing, with a garbled time_unit */
library (liberty_units) {
  delay_model : table_lookup ;
  time_unit : "1psec" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  capacitive_load_unit (1, ff) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 0.6 ;
  nom_process : 1 ;
  nom_voltage : 1.8 ;
  nom_temperature : 25 ;
  voltage_map (VCCD1, 1.8) ;
  voltage_map (VSSD1, 0) ;
  operating_conditions (typical) {
    process : 1 ;
    voltage : 1.8 ;
    temperature : 25 ;
  }
  default_operating_conditions : typical ;
  lu_table_template (own_template) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
  type (data) {
    base_type : array ;
    data_type : bit ;
    bit_width : 32 ;
    bit_from : 31 ;
    bit_to : 0 ;
  }
  type (addr) {
    base_type : array ;
    data_type : bit ;
    bit_width : 8 ;
    bit_from : 7 ;
    bit_to : 0 ;
  }
  type (wmask) {
    base_type : array ;
    data_type : bit ;
    bit_width : 4 ;
    bit_from : 3 ;
    bit_to : 0 ;
  }
  cell (sky130_sram_1kbyte_1rw1r_32x256_8) {
    memory () {
      type : ram ;
      address_width : 8 ;
      word_width : 32 ;
    }
    interface_timing : true ;
    dont_use : true ;
    map_only : true ;
    dont_touch : true ;
    area : 1000 ;
    pg_pin (vccd1) {
      voltage_name : VCCD1 ;
      pg_type : primary_power ;
    }
    pg_pin (vssd1) {
      voltage_name : VSSD1 ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 1 ;
    bus (din0) {
      bus_type : data ;
      direction : input ;
      capacitance : 5 ;
      memory_write () {
        address : addr0 ;
        clocked_on : clk0 ;
      }
    }
    bus (dout0) {
      bus_type : data ;
      direction : output ;
      max_capacitance : 30 ;
      min_capacitance : 2 ;
      memory_read () {
        address : addr0 ;
      }
    }
    bus (addr0) {
      bus_type : addr ;
      direction : input ;
      capacitance : 5 ;
      max_transition : 60 ;
    }
    bus (wmask0) {
      bus_type : wmask ;
      direction : input ;
      capacitance : 5 ;
      max_transition : 60 ;
    }
    pin (csb0) {
      direction : input ;
      capacitance : 5 ;
    }
    pin (web0) {
      direction : input ;
      capacitance : 5 ;
    }
    pin (clk0) {
      direction : input ;
      clock : true ;
      capacitance : 2 ;
    }
    bus (dout1) {
      bus_type : data ;
      direction : output ;
      max_capacitance : 30 ;
      min_capacitance : 2 ;
      memory_read () {
        address : addr1 ;
      }
    }
    bus (addr1) {
      bus_type : addr ;
      direction : input ;
      capacitance : 5 ;
      max_transition : 60 ;
    }
    pin (csb1) {
      direction : input ;
      capacitance : 5 ;
    }
    pin (clk1) {
      direction : input ;
      clock : true ;
      capacitance : 2 ;
    }
  }
}
