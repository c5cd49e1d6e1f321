/* kit Liberty cases for three-state outputs: a buffer whose Z is off while TE_B is high, derate 1 */
library ("char_three_state") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    default_max_transition : 1.0000000000;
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
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.1, 1.0");
        index_2("1.5, 3.0");
    }
    power_lut_template ("power_2_2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("ts_buffer") {
        area : 5.0000000000;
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
        }
        pin ("TE_B") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 1.0000000000;
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.5, 2.0");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                rise_power ("power_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.5, 2.0");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                related_pin : "A";
            }
            three_state : "(TE_B)";
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
    cell ("ts_graded") {
        area : 5.0000000000;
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
        }
        pin ("TE_B") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 1.0000000000;
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.5, 2.0");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                rise_power ("power_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.5, 2.0");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                related_pin : "A";
            }
            three_state : "(TE_B)";
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
    cell ("ts_floor_09") {
        area : 5.0000000000;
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
        }
        pin ("TE_B") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 1.0000000000;
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.5, 2.0");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                rise_power ("power_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.5, 2.0");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                related_pin : "A";
            }
            three_state : "(TE_B)";
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
    cell ("ts_floor_11") {
        area : 5.0000000000;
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
        }
        pin ("TE_B") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 1.0000000000;
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.5, 2.0");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                rise_power ("power_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.5, 2.0");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                related_pin : "A";
            }
            three_state : "(TE_B)";
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
    cell ("ts_stuck") {
        area : 5.0000000000;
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
        }
        pin ("TE_B") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 1.0000000000;
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.5, 2.0");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                rise_power ("power_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.5, 2.0");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                related_pin : "A";
            }
            three_state : "(TE_B)";
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
    cell ("ts_garbled") {
        area : 5.0000000000;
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
        }
        pin ("TE_B") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 1.0000000000;
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.5, 2.0");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                rise_power ("power_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.5, 2.0");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                related_pin : "A";
            }
            three_state : "(TE_B &)";
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
    cell ("ts_no_power") {
        area : 5.0000000000;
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
        }
        pin ("TE_B") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 1.0000000000;
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
    cell ("ts_two_loads") {
        area : 5.0000000000;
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
        }
        pin ("TE_B") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 1.0000000000;
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.5, 2.0");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                rise_power ("power_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.5, 2.5");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                related_pin : "A";
            }
            three_state : "(TE_B)";
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
    cell ("ts_unknown_power") {
        area : 5.0000000000;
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
        }
        pin ("TE_B") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Z") {
            capacitance : 1.0000000000;
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_2_2") {
                    index_1("0.1, 1.0");
                    index_2("0.5, 2.0");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                rise_power ("power_9_9") {
                    index_1("0.1, 1.0");
                    index_2("0.5, 2.0");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                related_pin : "A";
            }
            three_state : "(TE_B)";
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
}
