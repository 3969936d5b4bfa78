/* oblate-wafer test input: the shipped macro Liberty's header and pin declarations, with made-up
   tables in place of every shipped table and capacitance */
library (sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C_lib){
    delay_model : "table_lookup";
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    resistance_unit : "1kohm" ;
    capacitive_load_unit(1, pF) ;
    leakage_power_unit : "1mW" ;
    pulling_resistance_unit :"1kohm" ;
    operating_conditions(OC){
    process : 1.0 ;
    voltage : 1.8 ;
    temperature : 25;
    }

    input_threshold_pct_fall       :  50.0 ;
    output_threshold_pct_fall      :  50.0 ;
    input_threshold_pct_rise       :  50.0 ;
    output_threshold_pct_rise      :  50.0 ;
    slew_lower_threshold_pct_fall  :  10.0 ;
    slew_upper_threshold_pct_fall  :  90.0 ;
    slew_lower_threshold_pct_rise  :  10.0 ;
    slew_upper_threshold_pct_rise  :  90.0 ;

    nom_voltage : 1.8;
    nom_temperature : 25;
    nom_process : 1.0;
    default_cell_leakage_power    : 0.0 ;
    default_leakage_power_density : 0.0 ;
    default_input_pin_cap    : 1.0 ;
    default_inout_pin_cap    : 1.0 ;
    default_output_pin_cap   : 0.0 ;
    default_max_transition   : 0.5 ;
    default_fanout_load      : 1.0 ;
    default_max_fanout   : 4.0 ;
    default_connection_class : universal ;

    voltage_map ( VCCD1, 1.8 );
    voltage_map ( VSSD1, 0 );

    lu_table_template(CELL_TABLE){
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.00125, 0.005, 0.04");
        index_2("0.0017224999999999999, 0.006889999999999999, 0.027559999999999998");
    }

    lu_table_template(CONSTRAINT_TABLE){
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.00125, 0.005, 0.04");
        index_2("0.00125, 0.005, 0.04");
    }

    default_operating_conditions : OC;


    type (data){
    base_type : array;
    data_type : bit;
    bit_width : 32;
    bit_from : 31;
    bit_to : 0;
    }

    type (addr){
    base_type : array;
    data_type : bit;
    bit_width : 8;
    bit_from : 7;
    bit_to : 0;
    }

    type (wmask){
    base_type : array;
    data_type : bit;
    bit_width : 4;
    bit_from : 3;
    bit_to : 0;
    }

    cell (sky130_sram_1kbyte_1rw1r_32x256_8){
        memory(){
            type : ram;
            address_width : 8;
            word_width : 32;
        }
        interface_timing : true;
        dont_use : true;
        map_only : true;
        dont_touch : true;

        pg_pin(vccd1) {
            voltage_name : VCCD1;
            pg_type : primary_power;
        }

        pg_pin(vssd1) {
            voltage_name : VSSD1;
            pg_type : primary_ground;
        }

        bus(din0){
            bus_type : data;
            direction : input;
            capacitance : 0.0061;
        }

        bus(dout0){
            bus_type : data;
            direction : output;
        }

        bus(addr0){
            bus_type : addr;
            direction : input;
            capacitance : 0.0063;
        }

        bus(wmask0){
            bus_type : wmask;
            direction : input;
            capacitance : 0.0059;
        }

        pin(csb0){
            direction : input;
            capacitance : 0.0062;
        }

        pin(web0){
            direction : input;
            capacitance : 0.0058;
        }

        pin(clk0){
            clock : true;
            direction : input;
            capacitance : 0.0074;
        }

        bus(dout1){
            bus_type : data;
            direction : output;
            max_capacitance : 0.031;
            memory_read(){
                address : addr1;
            }
            pin(dout1[31:0]){
                timing(){
                    timing_sense : non_unate;
                    related_pin : "clk1";
                    timing_type : falling_edge;
                    cell_rise(CELL_TABLE) {
                        index_1("0.01, 0.03, 0.09");
                        index_2("0.0004, 0.0009, 0.0025");
                        values("2.101, 2.134, 2.213",\
                               "2.118, 2.156, 2.241",\
                               "2.162, 2.205, 2.297");
                    }
                    rise_transition(CELL_TABLE) {
                        index_1("0.01, 0.03, 0.09");
                        index_2("0.0004, 0.0009, 0.0025");
                        values("0.041, 0.052, 0.083",\
                               "0.044, 0.056, 0.089",\
                               "0.049, 0.062, 0.097");
                    }
                    ocv_sigma_cell_rise(CELL_TABLE) {
                        sigma_type : early_and_late;
                        index_1("0.01, 0.03, 0.09");
                        index_2("0.0004, 0.0009, 0.0025");
                        values("0.0211, 0.0223, 0.0248",\
                               "0.0216, 0.0229, 0.0257",\
                               "0.0227, 0.0242, 0.0271");
                    }
                    ocv_sigma_rise_transition(CELL_TABLE) {
                        sigma_type : early_and_late;
                        index_1("0.01, 0.03, 0.09");
                        index_2("0.0004, 0.0009, 0.0025");
                        values("0.0031, 0.0037, 0.0052",\
                               "0.0033, 0.0040, 0.0056",\
                               "0.0036, 0.0044, 0.0061");
                    }
                }
                timing(){
                    timing_sense : non_unate;
                    related_pin : "clk1";
                    timing_type : rising_edge;
                    cell_fall(CELL_TABLE) {
                        index_1("0.01, 0.03, 0.09");
                        index_2("0.0004, 0.0009, 0.0025");
                        values("1.652, 1.681, 1.743",\
                               "1.667, 1.699, 1.764",\
                               "1.703, 1.738, 1.806");
                    }
                    fall_transition(CELL_TABLE) {
                        index_1("0.01, 0.03, 0.09");
                        index_2("0.0004, 0.0009, 0.0025");
                        values("0.036, 0.047, 0.076",\
                               "0.039, 0.051, 0.081",\
                               "0.045, 0.058, 0.090");
                    }
                    ocv_sigma_cell_fall(CELL_TABLE) {
                        sigma_type : early_and_late;
                        index_1("0.01, 0.03, 0.09");
                        index_2("0.0004, 0.0009, 0.0025");
                        values("0.0172, 0.0181, 0.0203",\
                               "0.0176, 0.0187, 0.0211",\
                               "0.0185, 0.0198, 0.0224");
                    }
                    ocv_sigma_fall_transition(CELL_TABLE) {
                        sigma_type : early_and_late;
                        index_1("0.01, 0.03, 0.09");
                        index_2("0.0004, 0.0009, 0.0025");
                        values("0.0027, 0.0032, 0.0047",\
                               "0.0029, 0.0035, 0.0051",\
                               "0.0032, 0.0039, 0.0057");
                    }
                }
            }
        }

        bus(addr1){
            bus_type : addr;
            direction : input;
            capacitance : 0.0052;
            pin(addr1[7:0]){
                timing(){
                    timing_type : setup_rising;
                    related_pin : "clk1";
                    rise_constraint(CONSTRAINT_TABLE) {
                        index_1("0.01, 0.03, 0.09");
                        index_2("0.01, 0.03, 0.09");
                        values("0.118, 0.124, 0.139",\
                               "0.121, 0.128, 0.144",\
                               "0.127, 0.135, 0.152");
                    }
                    fall_constraint(CONSTRAINT_TABLE) {
                        index_1("0.01, 0.03, 0.09");
                        index_2("0.01, 0.03, 0.09");
                        values("0.112, 0.119, 0.133",\
                               "0.115, 0.123, 0.138",\
                               "0.122, 0.130, 0.147");
                    }
                }
                timing(){
                    timing_type : hold_rising;
                    related_pin : "clk1";
                    rise_constraint(CONSTRAINT_TABLE) {
                        index_1("0.01, 0.03, 0.09");
                        index_2("0.01, 0.03, 0.09");
                        values("-0.041, -0.045, -0.053",\
                               "-0.038, -0.043, -0.050",\
                               "-0.033, -0.039, -0.046");
                    }
                    fall_constraint(CONSTRAINT_TABLE) {
                        index_1("0.01, 0.03, 0.09");
                        index_2("0.01, 0.03, 0.09");
                        values("-0.044, -0.048, -0.057",\
                               "-0.040, -0.046, -0.054",\
                               "-0.035, -0.042, -0.049");
                    }
                }
            }
        }

        pin(csb1){
            direction : input;
            capacitance : 0.0049;
            timing(){
                timing_type : setup_rising;
                related_pin : "clk1";
                rise_constraint(CONSTRAINT_TABLE) {
                    index_1("0.01, 0.03, 0.09");
                    index_2("0.01, 0.03, 0.09");
                    values("0.131, 0.137, 0.151",\
                           "0.134, 0.141, 0.156",\
                           "0.140, 0.148, 0.164");
                }
                fall_constraint(CONSTRAINT_TABLE) {
                    index_1("0.01, 0.03, 0.09");
                    index_2("0.01, 0.03, 0.09");
                    values("0.126, 0.132, 0.145",\
                           "0.129, 0.136, 0.150",\
                           "0.135, 0.143, 0.158");
                }
            }
            timing(){
                timing_type : hold_rising;
                related_pin : "clk1";
                rise_constraint(CONSTRAINT_TABLE) {
                    index_1("0.01, 0.03, 0.09");
                    index_2("0.01, 0.03, 0.09");
                    values("-0.036, -0.040, -0.047",\
                           "-0.033, -0.038, -0.045",\
                           "-0.029, -0.034, -0.042");
                }
                fall_constraint(CONSTRAINT_TABLE) {
                    index_1("0.01, 0.03, 0.09");
                    index_2("0.01, 0.03, 0.09");
                    values("-0.039, -0.043, -0.051",\
                           "-0.035, -0.041, -0.048",\
                           "-0.031, -0.037, -0.044");
                }
            }
        }

        pin(clk1){
            clock : true;
            direction : input;
            capacitance : 0.0071;
        }
    }
}
