/* edrom release library, written by make release at commit 60da040 on 2026-12-22 */
library ("edrom_tt") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    nom_process : 1;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    voltage_map ("VSS", 0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    lu_table_template ("edrom_10x10_53d71e6f") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.3753181, 0.629961, 1.057372, 1.77477, 2.978901, 5");
        index_2("0.0005, 0.00232079, 0.0107722, 0.02320797, 0.05, 0.1077216, 0.232079, 0.5000001, 1.07722, 5");
    }

    cell ("sky130_fd_sc_hd__buf_8") {
        area : 15.014400;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.006832942;
            rise_capacitance : 0.007135111;
            fall_capacitance : 0.006530772;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("edrom_10x10_53d71e6f") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.3753181, 0.629961, 1.057372, 1.77477, 2.978901, 5");
                    index_2("0.0005, 0.00232079, 0.0107722, 0.02320797, 0.05, 0.1077216, 0.232079, 0.5000001, 1.07722, 5");
                    values("0.06391132, 0.06686716, 0.07882531, 0.09416785, 0.1244327, 0.1868033, 0.3193508, 0.6040034, 1.216851, 5.381044", \
                        "0.07051142, 0.07346643, 0.08540746, 0.1007231, 0.1309939, 0.1933891, 0.3259575, 0.6106109, 1.223458, 5.387648", \
                        "0.08951535, 0.09242915, 0.1042029, 0.1193798, 0.1495966, 0.2121266, 0.3448521, 0.6295977, 1.242488, 5.406705", \
                        "0.1266283, 0.1297309, 0.1420132, 0.1574942, 0.1879407, 0.2505868, 0.3834721, 0.668418, 1.281429, 5.445684", \
                        "0.1496044, 0.1529919, 0.1659954, 0.1818898, 0.2125233, 0.275307, 0.4084076, 0.6934497, 1.306505, 5.47075", \
                        "0.172497, 0.176455, 0.1910117, 0.2078313, 0.2390124, 0.3017535, 0.4348744, 0.7200787, 1.333525, 5.49752", \
                        "0.1899047, 0.1945992, 0.211797, 0.2306544, 0.2632595, 0.3262599, 0.4590242, 0.7444047, 1.358435, 5.521907", \
                        "0.1919676, 0.1974999, 0.2181429, 0.2405318, 0.2766058, 0.340864, 0.4733523, 0.7582631, 1.371671, 5.53663", \
                        "0.161106, 0.1675786, 0.1922251, 0.2193428, 0.2619504, 0.3304196, 0.4631419, 0.7476909, 1.36099, 5.526795", \
                        "0.06623519, 0.07356743, 0.1028008, 0.1356668, 0.1876624, 0.266341, 0.4020157, 0.6865298, 1.300233, 5.468398");
                }
                cell_fall ("edrom_10x10_53d71e6f") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.3753181, 0.629961, 1.057372, 1.77477, 2.978901, 5");
                    index_2("0.0005, 0.00232079, 0.0107722, 0.02320797, 0.05, 0.1077216, 0.232079, 0.5000001, 1.07722, 5");
                    values("0.09427855, 0.09675958, 0.1060978, 0.116698, 0.1348341, 0.1669905, 0.2286516, 0.3563383, 0.6298509, 2.487218", \
                        "0.101794, 0.1042697, 0.1135811, 0.1241834, 0.142332, 0.1745039, 0.2361632, 0.3638479, 0.637358, 2.494723", \
                        "0.1245647, 0.127025, 0.136312, 0.1468671, 0.1650051, 0.1972015, 0.2588777, 0.386595, 0.6600989, 2.517461", \
                        "0.190257, 0.192758, 0.2020907, 0.2126873, 0.2308974, 0.2632214, 0.3250142, 0.4527773, 0.7264063, 2.583729", \
                        "0.247749, 0.2506253, 0.2612392, 0.2729123, 0.2922902, 0.3256278, 0.3878112, 0.5155902, 0.7891511, 2.646473", \
                        "0.3251056, 0.3284413, 0.3408563, 0.3543352, 0.3758964, 0.411134, 0.4748471, 0.6032468, 0.8766623, 2.733869", \
                        "0.4292027, 0.4330719, 0.4476807, 0.4636392, 0.488789, 0.5275315, 0.5934727, 0.7224946, 0.9963739, 2.853522", \
                        "0.571244, 0.5757405, 0.5928874, 0.611794, 0.6415227, 0.6862504, 0.7565284, 0.8868657, 1.16059, 3.01846", \
                        "0.7705437, 0.775677, 0.7955993, 0.8178409, 0.8532093, 0.905737, 0.9841196, 1.11785, 1.391043, 3.248284", \
                        "1.059215, 1.065213, 1.088184, 1.114472, 1.15608, 1.218548, 1.309487, 1.451299, 1.725253, 3.581301");
                }
                rise_transition ("edrom_10x10_53d71e6f") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.3753181, 0.629961, 1.057372, 1.77477, 2.978901, 5");
                    index_2("0.0005, 0.00232079, 0.0107722, 0.02320797, 0.05, 0.1077216, 0.232079, 0.5000001, 1.07722, 5");
                    values("0.02155606, 0.02432939, 0.03703037, 0.05571086, 0.09654795, 0.185807, 0.3792347, 0.7963478, 1.695037, 7.802431", \
                        "0.02154943, 0.02431014, 0.03704266, 0.05574575, 0.09659651, 0.1858171, 0.379242, 0.7963533, 1.695038, 7.802431", \
                        "0.02158595, 0.02435801, 0.03710516, 0.05579673, 0.09661129, 0.1859243, 0.3792958, 0.7963895, 1.695051, 7.802434", \
                        "0.02514524, 0.02771766, 0.03977015, 0.05782039, 0.09782129, 0.1864847, 0.3796541, 0.7966181, 1.695217, 7.802467", \
                        "0.02925922, 0.03165298, 0.04287473, 0.06010393, 0.09924825, 0.187307, 0.3801549, 0.7972794, 1.695512, 7.802535", \
                        "0.03574771, 0.03807641, 0.04851067, 0.06442721, 0.1017475, 0.1882562, 0.3807587, 0.7974835, 1.696177, 7.802736", \
                        "0.0444618, 0.04708293, 0.05766942, 0.07245897, 0.1068912, 0.1902523, 0.3813271, 0.798406, 1.696547, 7.803267", \
                        "0.05568959, 0.05886909, 0.07100625, 0.08566245, 0.1170672, 0.1952582, 0.382504, 0.7989795, 1.698066, 7.804529", \
                        "0.07023245, 0.07403475, 0.08866498, 0.1050913, 0.1354071, 0.2064312, 0.3861704, 0.7996406, 1.698729, 7.808305", \
                        "0.089624, 0.09411109, 0.1117864, 0.1317677, 0.1648073, 0.2299355, 0.397053, 0.8033341, 1.700545, 7.805975");
                }
                fall_transition ("edrom_10x10_53d71e6f") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.3753181, 0.629961, 1.057372, 1.77477, 2.978901, 5");
                    index_2("0.0005, 0.00232079, 0.0107722, 0.02320797, 0.05, 0.1077216, 0.232079, 0.5000001, 1.07722, 5");
                    values("0.02196157, 0.02340432, 0.0294512, 0.03766386, 0.05469709, 0.09092467, 0.1703812, 0.346405, 0.7304887, 3.345138", \
                        "0.02196377, 0.0234073, 0.02947065, 0.0376821, 0.05475733, 0.09096865, 0.1703919, 0.3464163, 0.7304911, 3.345138", \
                        "0.02194164, 0.02338741, 0.02947117, 0.03770012, 0.05477314, 0.09100713, 0.1704948, 0.3464967, 0.7305343, 3.345143", \
                        "0.02343854, 0.02479373, 0.0305466, 0.03849688, 0.05524855, 0.09125041, 0.1705701, 0.3467615, 0.7309745, 3.345196", \
                        "0.02889988, 0.03033339, 0.03604762, 0.04357204, 0.05937165, 0.09393157, 0.1716745, 0.3468322, 0.7308191, 3.345441", \
                        "0.0364774, 0.0380856, 0.04433071, 0.05185108, 0.06669401, 0.09966224, 0.1756017, 0.3484539, 0.7312045, 3.345904", \
                        "0.04644578, 0.04832941, 0.05549557, 0.06379464, 0.07858603, 0.1093385, 0.1814358, 0.3513599, 0.732502, 3.345995", \
                        "0.05914781, 0.06130497, 0.06972745, 0.07928085, 0.0953247, 0.1250673, 0.1922697, 0.3559328, 0.7341846, 3.347805", \
                        "0.0751339, 0.07759749, 0.08735089, 0.09854746, 0.1167892, 0.1477122, 0.2107214, 0.3649134, 0.7367249, 3.349375", \
                        "0.09579931, 0.09852221, 0.1097503, 0.1228509, 0.1440894, 0.1781982, 0.2400348, 0.3833321, 0.7425873, 3.351518");
                }
            }
        }
    }
}
