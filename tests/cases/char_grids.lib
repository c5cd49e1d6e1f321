/* kit Liberty cases for the grid and bench checks of the characteriser, derate 0.5 and unequal slew thresholds */
library ("char_grids") {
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
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.1, 1.0");
        index_2("0.1, 1.0");
    }
    lu_table_template ("del_2") {
        variable_1 : "input_net_transition";
        index_1("0.1, 1.0");
    }
    cell ("grid_buffer") {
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
        pin ("Y") {
            direction : "output";
            function : "A";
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
        }
    }
    cell ("grid_other_cell_fall") {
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
        pin ("Y") {
            direction : "output";
            function : "A";
            timing () {
                cell_fall ("del_2_2") {
                    index_1("0.1, 2.0");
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
        }
    }
    cell ("grid_other_rise_transition") {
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
        pin ("Y") {
            direction : "output";
            function : "A";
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
                    index_2("0.1, 2.0");
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("grid_other_fall_transition") {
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
        pin ("Y") {
            direction : "output";
            function : "A";
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                fall_transition ("del_2_2") {
                    index_2("0.2, 1.0");
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("grid_no_fall_transition") {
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
        pin ("Y") {
            direction : "output";
            function : "A";
            timing () {
                cell_fall ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                cell_rise ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                rise_transition ("del_2_2") {
                    values("0.11, 0.12", "0.21, 0.22");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("grid_untimed") {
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
        pin ("B") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(A&B)";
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
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
            }
        }
    }
    cell ("grid_one_slew") {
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
        pin ("Y") {
            direction : "output";
            function : "A";
            timing () {
                cell_fall ("del_2_2") {
                    index_1("0.1");
                    values("0.11, 0.12");
                }
                cell_rise ("del_2_2") {
                    index_1("0.1");
                    values("0.11, 0.12");
                }
                fall_transition ("del_2_2") {
                    index_1("0.1");
                    values("0.11, 0.12");
                }
                rise_transition ("del_2_2") {
                    index_1("0.1");
                    values("0.11, 0.12");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("grid_one_load") {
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
        pin ("Y") {
            direction : "output";
            function : "A";
            timing () {
                cell_fall ("del_2_2") {
                    index_2("0.1");
                    values("0.11", "0.21");
                }
                cell_rise ("del_2_2") {
                    index_2("0.1");
                    values("0.11", "0.21");
                }
                fall_transition ("del_2_2") {
                    index_2("0.1");
                    values("0.11", "0.21");
                }
                rise_transition ("del_2_2") {
                    index_2("0.1");
                    values("0.11", "0.21");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("grid_slews_only") {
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
        pin ("Y") {
            direction : "output";
            function : "A";
            timing () {
                cell_fall ("del_2") {
                    values("0.11, 0.12");
                }
                cell_rise ("del_2") {
                    values("0.11, 0.12");
                }
                fall_transition ("del_2") {
                    values("0.11, 0.12");
                }
                rise_transition ("del_2") {
                    values("0.11, 0.12");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("grid_wrong_sense") {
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
        pin ("Y") {
            direction : "output";
            function : "(!A)";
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
        }
    }
    cell ("grid_twice") {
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
        pin ("Y") {
            direction : "output";
            function : "A";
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
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("grid_bad_supply") {
        area : 5.0000000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "backup_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "A";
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
        }
    }
}
