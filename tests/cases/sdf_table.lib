library ("sdf_table") {
    /* hand-written library for the table interpolation of the SDF check; the same table
       is given over slew by load in cell_rise and over load by slew in cell_fall */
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
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    lu_table_template ("slew_by_load") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.1, 0.3, 0.7");
        index_2("0.01, 0.02, 0.06");
    }
    lu_table_template ("load_by_slew") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("0.01, 0.02, 0.06");
        index_2("0.1, 0.3, 0.7");
    }
    cell ("table_inv") {
        area : 3.0;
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
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("slew_by_load") {
                    values("1.0, 2.0, 4.0", \
                           "1.5, 3.0, 7.0", \
                           "2.5, 5.0, 12.0");
                }
                cell_fall ("load_by_slew") {
                    index_1("0.01, 0.02, 0.06");
                    index_2("0.1, 0.3, 0.7");
                    values("1.0, 1.5, 2.5", \
                           "2.0, 3.0, 5.0", \
                           "4.0, 7.0, 12.0");
                }
            }
        }
    }
}
