/* edrom sample library, written by make liberty at commit 74edd68 on 2026-12-22 */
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
            capacitance : 0.006832944;
            rise_capacitance : 0.007135111;
            fall_capacitance : 0.006530778;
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
                    values("0.06390873, 0.06686585, 0.07882533, 0.09416725, 0.1244329, 0.1868032, 0.3193509, 0.6040031, 1.216851, 5.381044", \
                        "0.07051265, 0.07346903, 0.08540715, 0.1007183, 0.130993, 0.1933891, 0.3259558, 0.6106125, 1.223458, 5.387648", \
                        "0.08951524, 0.09242656, 0.1042124, 0.1193845, 0.1495968, 0.212129, 0.3448403, 0.6295891, 1.242487, 5.406706", \
                        "0.1266271, 0.1297286, 0.1420113, 0.1574917, 0.1879403, 0.2505857, 0.3834735, 0.6684788, 1.2814, 5.445689", \
                        "0.1495991, 0.1529898, 0.165994, 0.1818885, 0.2125165, 0.275311, 0.4084215, 0.6936355, 1.306478, 5.470748", \
                        "0.1725104, 0.1764552, 0.1910105, 0.2078305, 0.2390035, 0.3017432, 0.4348735, 0.7201837, 1.333407, 5.497535", \
                        "0.1899011, 0.1945922, 0.2117835, 0.230657, 0.2632627, 0.3262562, 0.4590253, 0.7443063, 1.358306, 5.521929", \
                        "0.1919517, 0.1975041, 0.2181378, 0.2405379, 0.2766121, 0.3408585, 0.4733298, 0.7581993, 1.371893, 5.536626", \
                        "0.1610545, 0.1675339, 0.1922342, 0.2193117, 0.2619536, 0.3304213, 0.4631434, 0.7475717, 1.361001, 5.526512", \
                        "0.06620027, 0.07358322, 0.1028161, 0.135669, 0.1876714, 0.2663447, 0.4020135, 0.6865546, 1.299956, 5.468742");
                }
                cell_fall ("edrom_10x10_53d71e6f") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.3753181, 0.629961, 1.057372, 1.77477, 2.978901, 5");
                    index_2("0.0005, 0.00232079, 0.0107722, 0.02320797, 0.05, 0.1077216, 0.232079, 0.5000001, 1.07722, 5");
                    values("0.09427728, 0.09675871, 0.1060952, 0.1166967, 0.1348333, 0.1669898, 0.2286512, 0.3563376, 0.6298505, 2.487217", \
                        "0.101794, 0.1042669, 0.1135882, 0.1241854, 0.1423319, 0.1745032, 0.2361633, 0.3638481, 0.6373574, 2.494723", \
                        "0.1245666, 0.1270262, 0.1362995, 0.1468647, 0.1650083, 0.1971986, 0.2588773, 0.3865916, 0.6600944, 2.517462", \
                        "0.1902563, 0.1927557, 0.2020891, 0.2126798, 0.230897, 0.2632248, 0.3250136, 0.4528099, 0.7263713, 2.583728", \
                        "0.247765, 0.250615, 0.2612428, 0.2729226, 0.2922896, 0.3256269, 0.3878103, 0.515591, 0.7891947, 2.646458", \
                        "0.3251157, 0.3284371, 0.3408378, 0.3543442, 0.3758842, 0.411135, 0.4748454, 0.6032457, 0.8766604, 2.733878", \
                        "0.4291682, 0.4330708, 0.4476792, 0.4636382, 0.4887972, 0.5275398, 0.5934656, 0.7224943, 0.9963948, 2.853331", \
                        "0.571264, 0.5757865, 0.5929029, 0.6118505, 0.6415125, 0.686248, 0.7565265, 0.8868603, 1.160584, 3.018274", \
                        "0.770537, 0.7756708, 0.7955833, 0.8178208, 0.8531008, 0.9057281, 0.9841075, 1.117846, 1.391048, 3.248012", \
                        "1.059242, 1.065223, 1.088292, 1.114435, 1.156031, 1.218503, 1.309507, 1.451293, 1.72522, 3.581173");
                }
                rise_transition ("edrom_10x10_53d71e6f") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.3753181, 0.629961, 1.057372, 1.77477, 2.978901, 5");
                    index_2("0.0005, 0.00232079, 0.0107722, 0.02320797, 0.05, 0.1077216, 0.232079, 0.5000001, 1.07722, 5");
                    values("0.02154234, 0.02433643, 0.03702061, 0.05570813, 0.09655209, 0.185807, 0.3792345, 0.7963477, 1.695038, 7.802431", \
                        "0.02156042, 0.02432092, 0.03702985, 0.05574112, 0.09657326, 0.1858286, 0.3792442, 0.7963495, 1.69504, 7.802431", \
                        "0.02158479, 0.0243561, 0.03711769, 0.05580006, 0.0966267, 0.1859579, 0.3793278, 0.7963912, 1.695058, 7.802435", \
                        "0.02514454, 0.02771508, 0.03977037, 0.05782122, 0.09784368, 0.1864346, 0.3794647, 0.7965604, 1.695177, 7.802448", \
                        "0.02926851, 0.03166291, 0.04287798, 0.0601047, 0.0992353, 0.1872791, 0.3801529, 0.7966969, 1.695557, 7.802463", \
                        "0.0357155, 0.03808373, 0.04851136, 0.06442839, 0.1017461, 0.1883072, 0.3807406, 0.7976823, 1.696529, 7.802683", \
                        "0.04442895, 0.0470628, 0.05770637, 0.07240285, 0.1068819, 0.1903516, 0.3813291, 0.7976543, 1.696727, 7.803257", \
                        "0.05574384, 0.05888128, 0.0709815, 0.08560364, 0.1171604, 0.19524, 0.3825334, 0.7989775, 1.696559, 7.804629", \
                        "0.07028212, 0.0741077, 0.08865811, 0.1051496, 0.1354596, 0.2064414, 0.3862074, 0.7999759, 1.698787, 7.807283", \
                        "0.08963299, 0.09410779, 0.1117738, 0.1317647, 0.1647816, 0.2300668, 0.3970761, 0.8035277, 1.700417, 7.805587");
                }
                fall_transition ("edrom_10x10_53d71e6f") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.3753181, 0.629961, 1.057372, 1.77477, 2.978901, 5");
                    index_2("0.0005, 0.00232079, 0.0107722, 0.02320797, 0.05, 0.1077216, 0.232079, 0.5000001, 1.07722, 5");
                    values("0.02196302, 0.023406, 0.02944906, 0.03766735, 0.05470446, 0.09092465, 0.17038, 0.3464055, 0.7304888, 3.345138", \
                        "0.02196012, 0.02340965, 0.02946489, 0.03770011, 0.05475905, 0.09095528, 0.170394, 0.3464126, 0.7304914, 3.345138", \
                        "0.02194475, 0.02339053, 0.02947481, 0.03770016, 0.05473645, 0.09100337, 0.1704887, 0.3465277, 0.7305295, 3.345143", \
                        "0.02343918, 0.02478745, 0.03054408, 0.03849839, 0.05526966, 0.0912384, 0.1705705, 0.346614, 0.7308334, 3.345182", \
                        "0.02890535, 0.03034613, 0.03604036, 0.04356712, 0.05937227, 0.09394569, 0.1716793, 0.3468002, 0.7310646, 3.345264", \
                        "0.03647696, 0.03808558, 0.04433389, 0.05184191, 0.06672618, 0.09964051, 0.1756563, 0.3484624, 0.7312061, 3.345832", \
                        "0.04644208, 0.04831424, 0.05549611, 0.06378988, 0.07858415, 0.1093323, 0.1814888, 0.3513628, 0.7325107, 3.347335", \
                        "0.05917638, 0.06130379, 0.06973203, 0.07927869, 0.09529798, 0.1250402, 0.1922664, 0.3558487, 0.7342048, 3.347026", \
                        "0.07513894, 0.07759722, 0.08735769, 0.0985442, 0.1168048, 0.1476938, 0.2106913, 0.3649233, 0.7366836, 3.350261", \
                        "0.09576951, 0.09851584, 0.1097408, 0.122839, 0.1441574, 0.17825, 0.2399794, 0.3832436, 0.7422631, 3.351783");
                }
            }
        }
    }
}
