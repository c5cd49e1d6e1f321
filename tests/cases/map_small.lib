library ("map_small") {
    /* hand-written library for the mapping tests; its tables are made up */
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
    cell ("small_buf") {
        area : 5.0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_2_3") {
                    values("0.020, 0.060, 0.100", \
                        "0.040, 0.120, 0.200");
                }
                cell_rise ("del_2_3") {
                    values("0.024, 0.072, 0.120", \
                        "0.048, 0.144, 0.240");
                }
                fall_transition ("del_2_3") {
                    values("0.016, 0.048, 0.080", \
                        "0.032, 0.096, 0.160");
                }
                rise_transition ("del_2_3") {
                    values("0.020, 0.060, 0.100", \
                        "0.040, 0.120, 0.200");
                }
            }
        }
    }
    cell ("small_inv") {
        area : 3.75;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_2_3") {
                    values("0.020, 0.060, 0.100", \
                        "0.040, 0.120, 0.200");
                }
                cell_rise ("del_2_3") {
                    values("0.024, 0.072, 0.120", \
                        "0.048, 0.144, 0.240");
                }
                fall_transition ("del_2_3") {
                    values("0.016, 0.048, 0.080", \
                        "0.032, 0.096, 0.160");
                }
                rise_transition ("del_2_3") {
                    values("0.020, 0.060, 0.100", \
                        "0.040, 0.120, 0.200");
                }
            }
        }
    }
    cell ("small_nand2") {
        area : 3.75;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            capacitance : 0.0020000000;
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_2_3") {
                    values("0.030, 0.090, 0.150", \
                        "0.060, 0.180, 0.300");
                }
                cell_rise ("del_2_3") {
                    values("0.036, 0.108, 0.180", \
                        "0.072, 0.216, 0.360");
                }
                fall_transition ("del_2_3") {
                    values("0.024, 0.072, 0.120", \
                        "0.048, 0.144, 0.240");
                }
                rise_transition ("del_2_3") {
                    values("0.030, 0.090, 0.150", \
                        "0.060, 0.180, 0.300");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_2_3") {
                    values("0.025, 0.075, 0.125", \
                        "0.050, 0.150, 0.250");
                }
                cell_rise ("del_2_3") {
                    values("0.030, 0.090, 0.150", \
                        "0.060, 0.180, 0.300");
                }
                fall_transition ("del_2_3") {
                    values("0.020, 0.060, 0.100", \
                        "0.040, 0.120, 0.200");
                }
                rise_transition ("del_2_3") {
                    values("0.025, 0.075, 0.125", \
                        "0.050, 0.150, 0.250");
                }
            }
        }
    }
    cell ("small_nor2") {
        area : 3.75;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            capacitance : 0.0020000000;
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) & (!B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_2_3") {
                    values("0.030, 0.090, 0.150", \
                        "0.060, 0.180, 0.300");
                }
                cell_rise ("del_2_3") {
                    values("0.036, 0.108, 0.180", \
                        "0.072, 0.216, 0.360");
                }
                fall_transition ("del_2_3") {
                    values("0.024, 0.072, 0.120", \
                        "0.048, 0.144, 0.240");
                }
                rise_transition ("del_2_3") {
                    values("0.030, 0.090, 0.150", \
                        "0.060, 0.180, 0.300");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_2_3") {
                    values("0.025, 0.075, 0.125", \
                        "0.050, 0.150, 0.250");
                }
                cell_rise ("del_2_3") {
                    values("0.030, 0.090, 0.150", \
                        "0.060, 0.180, 0.300");
                }
                fall_transition ("del_2_3") {
                    values("0.020, 0.060, 0.100", \
                        "0.040, 0.120, 0.200");
                }
                rise_transition ("del_2_3") {
                    values("0.025, 0.075, 0.125", \
                        "0.050, 0.150, 0.250");
                }
            }
        }
    }
}
