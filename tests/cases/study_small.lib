library ("study_small") {
    /* kit Liberty stand-in for the kit offset study, derate 0.5 and unequal slew thresholds */
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 10.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 90.000000000;
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.05, 0.5");
        index_2("0.001, 0.01, 0.1");
    }
    cell ("study_rc") {
        area : 5.0000000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                cell_fall ("del_2_3") {
                    values("0.71, 0.73, 0.79", \
                        "0.92, 0.95, 1.01");
                }
                cell_rise ("del_2_3") {
                    values("0.70, 0.72, 0.80", \
                        "0.91, 0.96, 1.02");
                }
                fall_transition ("del_2_3") {
                    values("2.81, 2.83, 3.05", \
                        "2.86, 2.90, 3.12");
                }
                rise_transition ("del_2_3") {
                    values("4.41, 4.45, 4.83", \
                        "4.47, 4.52, 4.90");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("study_rc_zero") {
        area : 5.0000000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                cell_fall ("del_2_3") {
                    values("0.71, 0.73, 0.79", \
                        "0.92, 0, 1.01");
                }
                cell_rise ("del_2_3") {
                    values("0.70, 0.72, 0.80", \
                        "0.91, 0.96, 1.02");
                }
                fall_transition ("del_2_3") {
                    values("2.81, 2.83, 3.05", \
                        "2.86, 2.90, 3.12");
                }
                rise_transition ("del_2_3") {
                    values("4.41, 4.45, 4.83", \
                        "4.47, 4.52, 4.90");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("study_rc_short_row") {
        area : 5.0000000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                cell_fall ("del_2_3") {
                    values("0.71, 0.73", \
                        "0.92, 0.95, 1.01");
                }
                cell_rise ("del_2_3") {
                    values("0.70, 0.72, 0.80", \
                        "0.91, 0.96, 1.02");
                }
                fall_transition ("del_2_3") {
                    values("2.81, 2.83, 3.05", \
                        "2.86, 2.90, 3.12");
                }
                rise_transition ("del_2_3") {
                    values("4.41, 4.45, 4.83", \
                        "4.47, 4.52, 4.90");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
