/* generated: ebufn_4 at tt, written by edrom --build BUILD write --cells ebufn_4 after extract, reduce and characterise at commit 5235d98 */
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
    default_max_transition : 1.5;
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
    lu_table_template ("edrom_10x7_0331a481") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.0230506, 0.03499636, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.650743, 0.9879851, 1.5");
        index_2("0.008124033, 0.009002698, 0.01142547, 0.01810584, 0.03652582, 0.0873158, 0.2273605");
    }
    lu_table_template ("edrom_8x7_55ac5f00") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.9879851, 1.5");
        index_2("0.008124033, 0.009002698, 0.01142547, 0.01810584, 0.03652582, 0.0873158, 0.2273605");
    }

    cell ("sky130_fd_sc_hd__ebufn_4") {
        area : 16.265600;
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
            capacitance : 0.002378571;
            rise_capacitance : 0.002500617;
            fall_capacitance : 0.002256525;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.006745939;
            rise_capacitance : 0.006953444;
            fall_capacitance : 0.006538433;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Z") {
            direction : "output";
            capacitance : 0.007624033;
            rise_capacitance : 0.007774611;
            fall_capacitance : 0.007473456;
            function : "(A)";
            three_state : "(TE_B)";
            max_capacitance : 0.2273605;
            max_transition : 1.472633;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("edrom_8x7_55ac5f00") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.9879851, 1.5");
                    index_2("0.008124033, 0.009002698, 0.01142547, 0.01810584, 0.03652582, 0.0873158, 0.2273605");
                    values("0.09035617, 0.09532496, 0.1084487, 0.1430837, 0.2336033, 0.4726264, 1.123129", \
                        "0.09514433, 0.1001237, 0.1132408, 0.1478577, 0.2383969, 0.4774472, 1.127944", \
                        "0.1064018, 0.111362, 0.1244383, 0.1588771, 0.2493125, 0.4885145, 1.139144", \
                        "0.1322706, 0.1371206, 0.1498891, 0.1836432, 0.2736855, 0.5134469, 1.164688", \
                        "0.1760365, 0.1809432, 0.1936302, 0.2267079, 0.3157392, 0.5556787, 1.207744", \
                        "0.2309264, 0.236495, 0.2500502, 0.2830839, 0.3707119, 0.6099853, 1.262467", \
                        "0.2580528, 0.2643933, 0.2793618, 0.3133813, 0.4002217, 0.6386115, 1.291139", \
                        "0.2795046, 0.286761, 0.3038338, 0.3405397, 0.4270842, 0.6641104, 1.316369");
                }
                cell_fall ("edrom_8x7_55ac5f00") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.9879851, 1.5");
                    index_2("0.008124033, 0.009002698, 0.01142547, 0.01810584, 0.03652582, 0.0873158, 0.2273605");
                    values("0.1306436, 0.1341136, 0.1424251, 0.160456, 0.1980521, 0.2841625, 0.5100682", \
                        "0.1360196, 0.1394804, 0.147796, 0.1658396, 0.203458, 0.2895798, 0.5154869", \
                        "0.1491802, 0.1526323, 0.160912, 0.1789279, 0.2165462, 0.3026837, 0.5285945", \
                        "0.1807699, 0.184214, 0.19247, 0.2104341, 0.2480331, 0.3342228, 0.5601875", \
                        "0.2547556, 0.2581708, 0.2663783, 0.2842681, 0.3219278, 0.4083237, 0.6345018", \
                        "0.3932287, 0.3974037, 0.4073897, 0.4283313, 0.4692054, 0.5573625, 0.7833262", \
                        "0.4919288, 0.4966463, 0.5078786, 0.5316575, 0.5764322, 0.6669998, 0.8934795", \
                        "0.6176964, 0.6229591, 0.6356958, 0.6627856, 0.7132518, 0.8082288, 1.035105");
                }
                rise_transition ("edrom_8x7_55ac5f00") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.9879851, 1.5");
                    index_2("0.008124033, 0.009002698, 0.01142547, 0.01810584, 0.03652582, 0.0873158, 0.2273605");
                    values("0.03808656, 0.04383771, 0.05989859, 0.1043832, 0.2251232, 0.5530797, 1.454521", \
                        "0.0380967, 0.04385672, 0.05993477, 0.1044084, 0.2251277, 0.5530842, 1.454523", \
                        "0.03810752, 0.04383987, 0.05994766, 0.1044531, 0.2251825, 0.5531069, 1.454534", \
                        "0.03822189, 0.04396977, 0.05997922, 0.1044337, 0.225177, 0.5532672, 1.454588", \
                        "0.04181078, 0.04712855, 0.06226544, 0.1053536, 0.2253717, 0.5533695, 1.454885", \
                        "0.05148941, 0.05612645, 0.06941539, 0.1090459, 0.2264192, 0.5541345, 1.455851", \
                        "0.05957076, 0.06421777, 0.07681504, 0.1136095, 0.2277738, 0.5546454, 1.456326", \
                        "0.06980665, 0.07476526, 0.08760176, 0.1220129, 0.2304679, 0.5550424, 1.456639");
                }
                fall_transition ("edrom_8x7_55ac5f00") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.9879851, 1.5");
                    index_2("0.008124033, 0.009002698, 0.01142547, 0.01810584, 0.03652582, 0.0873158, 0.2273605");
                    values("0.03174516, 0.03377371, 0.03903385, 0.0528757, 0.09107192, 0.1996168, 0.5079612", \
                        "0.03176128, 0.03380243, 0.03908297, 0.05289498, 0.09110244, 0.1996317, 0.5079673", \
                        "0.03176711, 0.03380712, 0.03907273, 0.05291476, 0.09110145, 0.1997015, 0.5079708", \
                        "0.031771, 0.03380481, 0.03909248, 0.05296399, 0.09113321, 0.1997586, 0.5081618", \
                        "0.03261866, 0.03460582, 0.03982725, 0.05357476, 0.09149131, 0.1997426, 0.5082707", \
                        "0.04610874, 0.04821467, 0.05345704, 0.06601624, 0.1001002, 0.2034499, 0.5083786", \
                        "0.05623686, 0.05859682, 0.06436886, 0.07745804, 0.1098996, 0.2087574, 0.5101515", \
                        "0.06901595, 0.07162361, 0.07810177, 0.09243411, 0.1243404, 0.2174865, 0.5129798");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("edrom_8x7_55ac5f00") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.9879851, 1.5");
                    index_2("0.008124033, 0.009002698, 0.01142547, 0.01810584, 0.03652582, 0.0873158, 0.2273605");
                    values("0.05737663, 0.06220178, 0.07414295, 0.1057915, 0.1918804, 0.4276335, 1.076601", \
                        "0.0632019, 0.0679884, 0.07994459, 0.1116574, 0.1977619, 0.4335198, 1.082488", \
                        "0.07639873, 0.08120553, 0.09319806, 0.124952, 0.2110882, 0.446852, 1.095827", \
                        "0.1021108, 0.1076225, 0.1204495, 0.1524931, 0.2387352, 0.4745858, 1.123548", \
                        "0.1452522, 0.1523825, 0.1697356, 0.2083492, 0.2984724, 0.5347782, 1.184008", \
                        "0.2133595, 0.224125, 0.2507578, 0.3071255, 0.4231022, 0.6717291, 1.322151", \
                        "0.256294, 0.2701986, 0.3044097, 0.3770113, 0.5176228, 0.7947724, 1.447918", \
                        "0.3029174, 0.3212956, 0.3658438, 0.4612568, 0.638668, 0.9630124, 1.638303");
                }
                cell_fall ("edrom_8x7_55ac5f00") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.9879851, 1.5");
                    index_2("0.008124033, 0.009002698, 0.01142547, 0.01810584, 0.03652582, 0.0873158, 0.2273605");
                    values("0.09498026, 0.09793136, 0.1050923, 0.1213917, 0.1578101, 0.2440642, 0.4701632", \
                        "0.09990624, 0.1028503, 0.1100072, 0.1263119, 0.1627336, 0.2489889, 0.4750861", \
                        "0.1131544, 0.1160805, 0.1232106, 0.1394943, 0.1759102, 0.2621633, 0.488252", \
                        "0.1454718, 0.1483874, 0.1555013, 0.171767, 0.2081687, 0.2944167, 0.5205296", \
                        "0.2126355, 0.2157227, 0.2231487, 0.2398592, 0.2766782, 0.3632229, 0.589458", \
                        "0.3230038, 0.3267812, 0.3356164, 0.3543969, 0.3935581, 0.4821942, 0.7092365", \
                        "0.4011104, 0.4054155, 0.415444, 0.4363309, 0.4779489, 0.5684869, 0.7963425", \
                        "0.5012116, 0.5061478, 0.5176415, 0.5413846, 0.586821, 0.6805436, 0.9093577");
                }
                rise_transition ("edrom_8x7_55ac5f00") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.9879851, 1.5");
                    index_2("0.008124033, 0.009002698, 0.01142547, 0.01810584, 0.03652582, 0.0873158, 0.2273605");
                    values("0.04378499, 0.0487728, 0.06335894, 0.1053018, 0.22529, 0.5530987, 1.454521", \
                        "0.0437681, 0.04875966, 0.06334501, 0.1053352, 0.225313, 0.5531002, 1.454523", \
                        "0.04368201, 0.04871559, 0.06332525, 0.1053427, 0.2253502, 0.5531277, 1.454531", \
                        "0.04653665, 0.05130833, 0.06549376, 0.1062893, 0.2254444, 0.5532284, 1.454556", \
                        "0.06068665, 0.06568521, 0.08035566, 0.119113, 0.2298107, 0.5536494, 1.454639", \
                        "0.09616296, 0.1021263, 0.1192529, 0.1629707, 0.2676435, 0.5643823, 1.456198", \
                        "0.1286394, 0.1354679, 0.1549139, 0.2028948, 0.3121674, 0.5925524, 1.45642", \
                        "0.1759797, 0.1842263, 0.2065962, 0.260969, 0.3787534, 0.6557071, 1.472633");
                }
                fall_transition ("edrom_8x7_55ac5f00") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.9879851, 1.5");
                    index_2("0.008124033, 0.009002698, 0.01142547, 0.01810584, 0.03652582, 0.0873158, 0.2273605");
                    values("0.02297258, 0.02550098, 0.03209172, 0.0485863, 0.08980459, 0.1998439, 0.5080642", \
                        "0.02297988, 0.02552322, 0.03210696, 0.04861009, 0.08984746, 0.1998627, 0.5080702", \
                        "0.02298254, 0.02551954, 0.03212157, 0.0485983, 0.08990679, 0.1999021, 0.5080985", \
                        "0.02296988, 0.0255017, 0.03211455, 0.04862352, 0.08986412, 0.1999927, 0.508251", \
                        "0.02530081, 0.02763652, 0.03387828, 0.04978655, 0.09051453, 0.2001229, 0.5083545", \
                        "0.03327335, 0.03531856, 0.04095034, 0.05579022, 0.09484422, 0.202786, 0.5089257", \
                        "0.0399887, 0.0418812, 0.04730644, 0.06177877, 0.09955784, 0.2052457, 0.5098493", \
                        "0.04879564, 0.05061071, 0.05589456, 0.07017255, 0.1070905, 0.209568, 0.5109258");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("edrom_10x7_0331a481") {
                    index_1("0.01, 0.0230506, 0.03499636, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.650743, 0.9879851, 1.5");
                    index_2("0.008124033, 0.009002698, 0.01142547, 0.01810584, 0.03652582, 0.0873158, 0.2273605");
                    values("0.05462992, 0.05462992, 0.05462992, 0.05462992, 0.05462992, 0.05462992, 0.05462992", \
                        "0.05919218, 0.05919218, 0.05919218, 0.05919218, 0.05919218, 0.05919218, 0.05919218", \
                        "0.06353677, 0.06353677, 0.06353677, 0.06353677, 0.06353677, 0.06353677, 0.06353677", \
                        "0.07027336, 0.07027336, 0.07027336, 0.07027336, 0.07027336, 0.07027336, 0.07027336", \
                        "0.0917012, 0.0917012, 0.0917012, 0.0917012, 0.0917012, 0.0917012, 0.0917012", \
                        "0.104567, 0.104567, 0.104567, 0.104567, 0.104567, 0.104567, 0.104567", \
                        "0.11408, 0.11408, 0.11408, 0.11408, 0.11408, 0.11408, 0.11408", \
                        "0.1338893, 0.1338893, 0.1338893, 0.1338893, 0.1338893, 0.1338893, 0.1338893", \
                        "0.1394134, 0.1394134, 0.1394134, 0.1394134, 0.1394134, 0.1394134, 0.1394134", \
                        "0.1346734, 0.1346734, 0.1346734, 0.1346734, 0.1346734, 0.1346734, 0.1346734");
                }
                cell_fall ("edrom_10x7_0331a481") {
                    index_1("0.01, 0.0230506, 0.03499636, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.650743, 0.9879851, 1.5");
                    index_2("0.008124033, 0.009002698, 0.01142547, 0.01810584, 0.03652582, 0.0873158, 0.2273605");
                    values("0.03579418, 0.03579418, 0.03579418, 0.03579418, 0.03579418, 0.03579418, 0.03579418", \
                        "0.03686622, 0.03686622, 0.03686622, 0.03686622, 0.03686622, 0.03686622, 0.03686622", \
                        "0.03661046, 0.03661046, 0.03661046, 0.03661046, 0.03661046, 0.03661046, 0.03661046", \
                        "0.04207579, 0.04207579, 0.04207579, 0.04207579, 0.04207579, 0.04207579, 0.04207579", \
                        "0.03602576, 0.03602576, 0.03602576, 0.03602576, 0.03602576, 0.03602576, 0.03602576", \
                        "0.02902161, 0.02902161, 0.02902161, 0.02902161, 0.02902161, 0.02902161, 0.02902161", \
                        "0.01977738, 0.01977738, 0.01977738, 0.01977738, 0.01977738, 0.01977738, 0.01977738", \
                        "-0.0104954, -0.0104954, -0.0104954, -0.0104954, -0.0104954, -0.0104954, -0.0104954", \
                        "-0.0374581, -0.0374581, -0.0374581, -0.0374581, -0.0374581, -0.0374581, -0.0374581", \
                        "-0.0784177, -0.0784177, -0.0784177, -0.0784177, -0.0784177, -0.0784177, -0.0784177");
                }
                rise_transition ("scalar") {
                    values("0");
                }
                fall_transition ("scalar") {
                    values("0");
                }
            }
        }
    }
}
