/* Kit reader edge rate case. The least input slew sits in the delay template. */
library ("kitlib_edge") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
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
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 10;
    slew_upper_threshold_pct_rise : 90;
    slew_lower_threshold_pct_fall : 30;
    slew_upper_threshold_pct_fall : 70;
    slew_derate_from_library : 0.6;
    lu_table_template ("delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("40, 400");
        index_2("1, 10");
    }
    cell ("edge_nand2") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay") {
                    index_1("41, 400");
                    values("1, 2", "3, 4");
                }
                cell_fall ("delay") {
                    values("1, 2", "3, 4");
                }
                rise_transition ("delay") {
                    values("1, 2", "3, 4");
                }
                fall_transition ("delay") {
                    values("1, 2", "3, 4");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay") {
                    values("1, 2", "3, 4");
                }
                cell_fall ("delay") {
                    values("1, 2", "3, 4");
                }
                rise_transition ("delay") {
                    values("1, 2", "3, 4");
                }
                fall_transition ("delay") {
                    index_1("42, 400");
                    values("1, 2", "3, 4");
                }
            }
        }
    }
}
