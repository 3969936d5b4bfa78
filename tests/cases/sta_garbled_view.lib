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
