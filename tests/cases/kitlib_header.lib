/* Kit reader header case. Every checked field sits just inside its limit. */
library ("kitlib_header") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1mV";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit(1, "ff");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    default_operating_conditions : "typical";
    operating_conditions ("typical") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
    input_threshold_pct_rise : 0;
    input_threshold_pct_fall : 100;
    output_threshold_pct_rise : 100;
    output_threshold_pct_fall : 0;
    slew_lower_threshold_pct_rise : 0;
    slew_upper_threshold_pct_rise : 100;
    slew_lower_threshold_pct_fall : 49.9;
    slew_upper_threshold_pct_fall : 50;
    slew_derate_from_library : 1;
    lu_table_template ("delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("10, 10.001");
        index_2("1, 2, 4");
    }
    lu_table_template ("check") {
        variable_1 : "related_pin_transition";
        index_1("10, 20");
    }
    lu_table_template ("waveform") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("10, 20");
        index_2("0, 1");
    }
    normalized_driver_waveform ("waveform") {
        driver_waveform_name : "ramp";
        values("0, 12.5", "0, 25");
    }
    cell ("header_latch") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "G";
                timing_type : "setup_falling";
                rise_constraint ("check") {
                    values("3, 4");
                }
            }
        }
        pin ("G") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                cell_rise ("delay") {
                    index_1("20, 20.001");
                    values("5, 6, 7", "8, 9, 10");
                }
                cell_fall ("delay") {
                    values("5, 6, 7", "8, 9, 10");
                }
            }
            timing () {
                related_pin : "G";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("delay") {
                    values("5, 6, 7", "8, 9, 10");
                }
            }
        }
    }
}
