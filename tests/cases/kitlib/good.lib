library ("nokit__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_max_transition : 1.5;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("ss_n40C_1v44") {
        voltage : 1.44;
        process : 1.0;
        temperature : -40.0;
    }
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.1, 1.0");
        index_2("0.01, 0.1");
    }
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 0.5;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    cell ("nokit__inv_1") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_rise ("del_2_3") {
                    index_1("0.1, 1.0");
                    index_2("0.01, 0.02, 0.04");
                    values("0.1, 0.2, 0.4", \
                        "0.3, 0.4, 0.6");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }
    cell ("nokit__xor2_1") {
        area : 10.0;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VGND";
        }
        pin ("A") {
            capacitance : 0.004;
            direction : "input";
            fall_capacitance : 0.003;
            max_transition : 1.5;
            rise_capacitance : 0.005;
        }
        pin ("B") {
            capacitance : 0.004;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            max_capacitance : 0.05;
            max_transition : 1.4;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", \
                        "0.13, 0.14");
                }
                cell_rise ("del_2_3") {
                    index_1("0.1, 1.0");
                    index_2("0.01, 0.02, 0.04");
                    values("0.21, 0.22, 0.23", \
                        "0.24, 0.25, 0.26");
                }
                related_pin : "A";
                rise_transition ("scalar") {
                    values("0.0");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "(!B)";
            }
            timing () {
                cell_rise ("del_2_3") {
                    index_1("0.1, 1.0");
                    index_2("0.01, 0.02, 0.04");
                    values("0.31, 0.32, 0.33", \
                        "0.34, 0.35, 0.36");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "(B)";
            }
            timing () {
                cell_rise ("del_2_3") {
                    index_1("0.1, 1.0");
                    index_2("0.01, 0.02, 0.04");
                    values("0.41, 0.42, 0.43", \
                        "0.44, 0.45, 0.46");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                when : "(!A)";
            }
            timing () {
                cell_rise ("del_2_3") {
                    index_1("0.2, 1.0");
                    index_2("0.01, 0.02, 0.04");
                    values("0.51, 0.52, 0.53", \
                        "0.54, 0.55, 0.56");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                when : "(A)";
            }
        }
    }
}
