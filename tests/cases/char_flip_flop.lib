/* kit Liberty cases for a scan flip-flop, Q = IQ clocked on CLK rising, derate 1 */
library ("char_flip_flop") {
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
    cell ("ff_switch") {
        area : 5.0000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0020000000;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "data";
        }
        pin ("SCD") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "scan_in";
        }
        pin ("SCE") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "scan_enable";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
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
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
        }
    }
    cell ("ff_inverted") {
        area : 5.0000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0020000000;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "data";
        }
        pin ("SCD") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "scan_in";
        }
        pin ("SCE") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "scan_enable";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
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
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
        }
    }
    cell ("ff_stuck") {
        area : 5.0000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0020000000;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "data";
        }
        pin ("SCD") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "scan_in";
        }
        pin ("SCE") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "scan_enable";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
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
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
        }
    }
    cell ("ff_offset_19") {
        area : 5.0000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0020000000;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "data";
        }
        pin ("SCD") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "scan_in";
        }
        pin ("SCE") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "scan_enable";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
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
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
        }
    }
    cell ("ff_offset_21") {
        area : 5.0000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0020000000;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "data";
        }
        pin ("SCD") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "scan_in";
        }
        pin ("SCE") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "scan_enable";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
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
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
        }
    }
    cell ("ff_garbled") {
        area : 5.0000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0020000000;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "data";
        }
        pin ("SCD") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "scan_in";
        }
        pin ("SCE") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "scan_enable";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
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
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
        }
    }
    cell ("ff_latch") {
        area : 5.0000000000;
        latch ("IQ","IQ_N") {
            enable : "CLK";
            data_in : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0020000000;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "data";
        }
        pin ("SCD") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "scan_in";
        }
        pin ("SCE") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "scan_enable";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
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
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
        }
    }
    cell ("ff_falling") {
        area : 5.0000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "!CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0020000000;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "data";
        }
        pin ("SCD") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "scan_in";
        }
        pin ("SCE") {
            capacitance : 0.0020000000;
            clock : "false";
            direction : "input";
            nextstate_type : "scan_enable";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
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
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
        }
    }
}
