/* edrom sample library at tt, written by make liberty at commit 0811dec on 2026-12-23 */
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
    lu_table_template ("edrom_10x10_15fe4b3e") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
        index_2("0.0005, 0.00133517, 0.002181816, 0.00356533, 0.005826161, 0.00952062, 0.01555778, 0.0254232, 0.0678883, 0.181284");
    }
    lu_table_template ("edrom_10x10_53d71e6f") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.3753181, 0.629961, 1.057372, 1.77477, 2.978901, 5");
        index_2("0.0005, 0.00232079, 0.0107722, 0.02320797, 0.05, 0.1077216, 0.232079, 0.5000001, 1.07722, 5");
    }
    lu_table_template ("edrom_10x10_ef085918") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
        index_2("0.0005, 0.00131655, 0.00346659, 0.005625174, 0.00912787, 0.01481161, 0.0240345, 0.03900036, 0.0632852, 0.166636");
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
            capacitance : 0.006936381;
            rise_capacitance : 0.007282111;
            fall_capacitance : 0.00659065;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 5;
            max_transition : 7.341981;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("edrom_10x10_53d71e6f") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.3753181, 0.629961, 1.057372, 1.77477, 2.978901, 5");
                    index_2("0.0005, 0.00232079, 0.0107722, 0.02320797, 0.05, 0.1077216, 0.232079, 0.5000001, 1.07722, 5");
                    values("0.06142044, 0.0644155, 0.07619934, 0.09101766, 0.1199251, 0.1790854, 0.3044802, 0.5735922, 1.152902, 5.089091", \
                        "0.0680165, 0.07101226, 0.08278736, 0.09756842, 0.1264682, 0.1856574, 0.311081, 0.580198, 1.159506, 5.095691", \
                        "0.08711497, 0.09006597, 0.1016639, 0.1162804, 0.1450855, 0.2043979, 0.3299876, 0.5992217, 1.178593, 5.114813", \
                        "0.1245105, 0.127681, 0.1398325, 0.1547818, 0.1838151, 0.2432104, 0.3689582, 0.6384833, 1.217903, 5.154192", \
                        "0.1475664, 0.1511072, 0.1641056, 0.1795016, 0.2087335, 0.2682676, 0.3942188, 0.6638402, 1.243328, 5.179546", \
                        "0.1705126, 0.1746706, 0.1895034, 0.2059482, 0.2357739, 0.2952324, 0.4211001, 0.6909473, 1.270716, 5.206761", \
                        "0.1881316, 0.193054, 0.2106865, 0.2294461, 0.2608693, 0.3205668, 0.4460855, 0.715884, 1.296129, 5.231812", \
                        "0.1908494, 0.1965663, 0.2176558, 0.2400736, 0.2753611, 0.3364808, 0.4615377, 0.7307373, 1.310703, 5.247263", \
                        "0.1612409, 0.167776, 0.1927826, 0.2199803, 0.262037, 0.3279042, 0.4531369, 0.7216452, 1.301139, 5.23906", \
                        "0.06867148, 0.07595445, 0.1050083, 0.1378977, 0.1892386, 0.2660959, 0.3946738, 0.6627437, 1.242531, 5.178767");
                }
                cell_fall ("edrom_10x10_53d71e6f") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.3753181, 0.629961, 1.057372, 1.77477, 2.978901, 5");
                    index_2("0.0005, 0.00232079, 0.0107722, 0.02320797, 0.05, 0.1077216, 0.232079, 0.5000001, 1.07722, 5");
                    values("0.09203797, 0.0946045, 0.1040344, 0.1144885, 0.1321039, 0.1630145, 0.2219845, 0.3439211, 0.6050301, 2.377943", \
                        "0.09951245, 0.1020618, 0.1114528, 0.1218975, 0.139524, 0.1704513, 0.2294243, 0.3513571, 0.6124627, 2.385375", \
                        "0.1223047, 0.1248413, 0.1341912, 0.1445863, 0.1621924, 0.1931382, 0.2521332, 0.3740972, 0.6351951, 2.408109", \
                        "0.1883024, 0.1908967, 0.2003051, 0.2107241, 0.228386, 0.2594587, 0.3185625, 0.4405875, 0.7018152, 2.474688", \
                        "0.2459012, 0.2488558, 0.2596346, 0.2712265, 0.2900996, 0.3222161, 0.3817094, 0.5037103, 0.7648228, 2.537723", \
                        "0.3235504, 0.3269668, 0.3395291, 0.353004, 0.3741916, 0.4082624, 0.4693013, 0.5919223, 0.8528234, 2.62552", \
                        "0.4282342, 0.4322069, 0.4469318, 0.4628619, 0.4876402, 0.5254636, 0.588789, 0.7119786, 0.9733345, 2.745435", \
                        "0.571284, 0.5758238, 0.5930187, 0.6118346, 0.6412091, 0.6850717, 0.7530262, 0.8775478, 1.13851, 2.911021", \
                        "0.7718549, 0.7770308, 0.7968832, 0.8189859, 0.8537953, 0.9054694, 0.9819456, 1.110082, 1.370396, 3.142854", \
                        "1.06226, 1.068129, 1.09093, 1.116824, 1.157903, 1.219385, 1.308268, 1.445222, 1.706184, 3.477043");
                }
                rise_transition ("edrom_10x10_53d71e6f") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.3753181, 0.629961, 1.057372, 1.77477, 2.978901, 5");
                    index_2("0.0005, 0.00232079, 0.0107722, 0.02320797, 0.05, 0.1077216, 0.232079, 0.5000001, 1.07722, 5");
                    values("0.01928025, 0.02191073, 0.03384666, 0.05135626, 0.08968589, 0.1735414, 0.3553447, 0.7474255, 1.5922, 7.333236", \
                        "0.01927982, 0.02191466, 0.0338399, 0.05139207, 0.08973757, 0.173554, 0.3553574, 0.7474303, 1.592201, 7.333237", \
                        "0.01929985, 0.02193423, 0.03391182, 0.05143807, 0.08977424, 0.1737114, 0.3554454, 0.7474728, 1.592211, 7.333241", \
                        "0.023397, 0.02574926, 0.03690553, 0.05372334, 0.09112651, 0.1742662, 0.3556047, 0.7476482, 1.592349, 7.333276", \
                        "0.02805391, 0.0302077, 0.0404381, 0.05632708, 0.09274815, 0.1751203, 0.3561724, 0.7476798, 1.592393, 7.333257", \
                        "0.03495886, 0.03719052, 0.04676889, 0.06127002, 0.09564147, 0.1764352, 0.3569775, 0.7484846, 1.59253, 7.333471", \
                        "0.04411597, 0.04666451, 0.05677572, 0.07019302, 0.1015583, 0.1788834, 0.357659, 0.7490363, 1.594733, 7.333547", \
                        "0.05598155, 0.0590698, 0.07082715, 0.08459553, 0.1130609, 0.1846292, 0.3595157, 0.7501164, 1.59546, 7.333938", \
                        "0.07160592, 0.07520032, 0.08942349, 0.1052694, 0.1332003, 0.1975111, 0.3640618, 0.7512861, 1.596158, 7.337931", \
                        "0.09296208, 0.09699344, 0.1140672, 0.1332281, 0.1645018, 0.2237512, 0.3763141, 0.7554076, 1.596965, 7.341981");
                }
                fall_transition ("edrom_10x10_53d71e6f") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.3753181, 0.629961, 1.057372, 1.77477, 2.978901, 5");
                    index_2("0.0005, 0.00232079, 0.0107722, 0.02320797, 0.05, 0.1077216, 0.232079, 0.5000001, 1.07722, 5");
                    values("0.02156238, 0.02295559, 0.02869828, 0.03638915, 0.05239178, 0.08641974, 0.1611918, 0.327074, 0.6891279, 3.153755", \
                        "0.02155532, 0.02294644, 0.02870402, 0.03640729, 0.05241985, 0.08648886, 0.1612252, 0.3270796, 0.6891305, 3.153755", \
                        "0.02153631, 0.02293588, 0.0286993, 0.03643785, 0.05243741, 0.0864939, 0.1612932, 0.3271714, 0.6891739, 3.153763", \
                        "0.02324995, 0.02454156, 0.02991624, 0.03731654, 0.05300942, 0.08677215, 0.1613219, 0.3274141, 0.6893553, 3.153868", \
                        "0.02917444, 0.03053933, 0.03597403, 0.04294349, 0.05756669, 0.0897529, 0.1626062, 0.3273723, 0.6897775, 3.154072", \
                        "0.0373328, 0.03888149, 0.04486567, 0.05193767, 0.06566904, 0.09604289, 0.1670011, 0.3292435, 0.6898638, 3.154077", \
                        "0.04826021, 0.05000649, 0.05685857, 0.06473572, 0.07855309, 0.1067784, 0.1735784, 0.3326438, 0.6916064, 3.154511", \
                        "0.06236296, 0.06434493, 0.07223989, 0.08132852, 0.09650855, 0.1239969, 0.1856207, 0.3379979, 0.693386, 3.15695", \
                        "0.08036562, 0.08256486, 0.09153928, 0.1021174, 0.1195251, 0.1484678, 0.2062161, 0.348558, 0.6967366, 3.156412", \
                        "0.1039265, 0.1062719, 0.1162989, 0.128585, 0.1487636, 0.1810665, 0.2381986, 0.3691968, 0.7034301, 3.159225");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.753600;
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
            capacitance : 0.002170758;
            rise_capacitance : 0.002257094;
            fall_capacitance : 0.002084422;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.181284;
            max_transition : 1.919068;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("edrom_10x10_15fe4b3e") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00133517, 0.002181816, 0.00356533, 0.005826161, 0.00952062, 0.01555778, 0.0254232, 0.0678883, 0.181284");
                    values("0.02544029, 0.03223836, 0.03890189, 0.04953452, 0.06658915, 0.09412619, 0.138828, 0.2116435, 0.5245255, 1.359604", \
                        "0.03075573, 0.03744408, 0.04407279, 0.0547407, 0.07190079, 0.09959848, 0.1444671, 0.2174252, 0.5304809, 1.365636", \
                        "0.04452261, 0.05093454, 0.05740768, 0.06793906, 0.08507701, 0.1127912, 0.1577933, 0.2309137, 0.5442695, 1.379583", \
                        "0.06880336, 0.07906387, 0.08783132, 0.09998444, 0.1169705, 0.1444898, 0.1894834, 0.262602, 0.5762148, 1.411789", \
                        "0.08622499, 0.09924725, 0.1102859, 0.1255744, 0.1461496, 0.1741086, 0.2190405, 0.2919576, 0.6055904, 1.441304", \
                        "0.1084916, 0.1250653, 0.1391021, 0.1584088, 0.1842472, 0.2182831, 0.264, 0.3369157, 0.6504532, 1.486158", \
                        "0.1372992, 0.1580434, 0.1758782, 0.2004107, 0.2331731, 0.2759929, 0.3313832, 0.4055645, 0.7187835, 1.55439", \
                        "0.1749482, 0.2008799, 0.2231129, 0.2541522, 0.2957705, 0.3500242, 0.4197746, 0.5086483, 0.823421, 1.658215", \
                        "0.2255045, 0.2572277, 0.2849459, 0.323639, 0.3760958, 0.4448579, 0.5331604, 0.6449962, 0.9820848, 1.816386", \
                        "0.2945526, 0.3329384, 0.3667607, 0.4143072, 0.4795469, 0.5662244, 0.6781332, 0.8199444, 1.222748, 2.057734");
                }
                cell_fall ("edrom_10x10_15fe4b3e") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00133517, 0.002181816, 0.00356533, 0.005826161, 0.00952062, 0.01555778, 0.0254232, 0.0678883, 0.181284");
                    values("0.01428225, 0.01726248, 0.02017123, 0.02482591, 0.03232643, 0.04447934, 0.06426364, 0.09653508, 0.2353182, 0.6058221", \
                        "0.01888375, 0.02191265, 0.02485498, 0.02956492, 0.03711813, 0.04931833, 0.0691434, 0.1014411, 0.2402531, 0.6107662", \
                        "0.0255702, 0.03049095, 0.03463403, 0.0404514, 0.04837883, 0.06061391, 0.08049436, 0.1128022, 0.2516597, 0.6221875", \
                        "0.03304861, 0.04081269, 0.04740585, 0.05663479, 0.06898455, 0.085466, 0.1069295, 0.1392468, 0.2780356, 0.6485588", \
                        "0.03615335, 0.04591997, 0.05426695, 0.06584631, 0.0814601, 0.1021102, 0.1289036, 0.163607, 0.3022942, 0.6727408", \
                        "0.03771968, 0.05006572, 0.06062071, 0.07523898, 0.09489709, 0.1207487, 0.1542766, 0.1973914, 0.3393045, 0.7094896", \
                        "0.03619337, 0.05177283, 0.06506837, 0.08366229, 0.1083973, 0.14113, 0.1830715, 0.2369839, 0.3956009, 0.7655691", \
                        "0.02899813, 0.0486297, 0.06542291, 0.0886991, 0.1200298, 0.1610923, 0.2143709, 0.281959, 0.4772741, 0.8509795", \
                        "0.01227305, 0.03684872, 0.05791073, 0.08722263, 0.126711, 0.1786231, 0.2454799, 0.3310698, 0.5760827, 0.9809763", \
                        "-0.0203383, 0.01039054, 0.03678123, 0.0735852, 0.1231872, 0.1884903, 0.2732135, 0.3803883, 0.6873341, 1.176119");
                }
                rise_transition ("edrom_10x10_15fe4b3e") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00133517, 0.002181816, 0.00356533, 0.005826161, 0.00952062, 0.01555778, 0.0254232, 0.0678883, 0.181284");
                    values("0.0204367, 0.02916864, 0.03802976, 0.05252574, 0.07622678, 0.1149706, 0.1782824, 0.2817455, 0.7270994, 1.916338", \
                        "0.02042159, 0.0291765, 0.03802864, 0.05257969, 0.07626084, 0.1149823, 0.17829, 0.2817469, 0.7270995, 1.91634", \
                        "0.02371149, 0.03088063, 0.03878297, 0.05258066, 0.07626273, 0.1150963, 0.1783695, 0.2817604, 0.7271042, 1.916346", \
                        "0.03767342, 0.04465587, 0.05046203, 0.06097832, 0.08047469, 0.1159815, 0.1784914, 0.2820499, 0.7271973, 1.916378", \
                        "0.04827683, 0.05662177, 0.06384374, 0.07415946, 0.09072669, 0.1224004, 0.1801752, 0.2819797, 0.7271627, 1.916441", \
                        "0.06212445, 0.07262085, 0.08156935, 0.09400181, 0.111313, 0.138083, 0.1892746, 0.2840898, 0.7275965, 1.916549", \
                        "0.07985026, 0.0932698, 0.1046645, 0.120044, 0.1407309, 0.169107, 0.2128922, 0.2978871, 0.7278583, 1.916569", \
                        "0.1023914, 0.1197522, 0.1342477, 0.1538958, 0.179764, 0.2140944, 0.2602159, 0.3324715, 0.7301507, 1.916817", \
                        "0.1310925, 0.1529863, 0.1714558, 0.197086, 0.2307718, 0.2736958, 0.3294419, 0.4021389, 0.7562896, 1.918248", \
                        "0.1685033, 0.1954369, 0.2191558, 0.2518613, 0.2949503, 0.3504599, 0.4194296, 0.5098874, 0.8296099, 1.919068");
                }
                fall_transition ("edrom_10x10_15fe4b3e") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00133517, 0.002181816, 0.00356533, 0.005826161, 0.00952062, 0.01555778, 0.0254232, 0.0678883, 0.181284");
                    values("0.008389241, 0.01200393, 0.01565304, 0.02163045, 0.03136492, 0.0472895, 0.07329642, 0.1158, 0.2987466, 0.7872713", \
                        "0.009631488, 0.01263965, 0.01592348, 0.02162393, 0.03138752, 0.04731047, 0.07331067, 0.1158233, 0.2987523, 0.7872759", \
                        "0.01567744, 0.0188669, 0.02168894, 0.02591698, 0.03376123, 0.04807928, 0.07333217, 0.1158643, 0.2988147, 0.7872954", \
                        "0.02652181, 0.03126285, 0.03532543, 0.04107881, 0.04912909, 0.06027941, 0.08040606, 0.1182024, 0.2989602, 0.7873188", \
                        "0.0348017, 0.04067685, 0.04567124, 0.05281517, 0.06249716, 0.07546177, 0.09366073, 0.1266122, 0.2990095, 0.7875362", \
                        "0.04586938, 0.05318726, 0.05955945, 0.068239, 0.08014224, 0.09599796, 0.1173579, 0.1466621, 0.3029722, 0.7875971", \
                        "0.06053741, 0.06990605, 0.07770684, 0.08862245, 0.1032764, 0.1226621, 0.1484212, 0.1824778, 0.3202557, 0.7877062", \
                        "0.08042895, 0.09213233, 0.1020598, 0.1155865, 0.1338735, 0.158049, 0.1897961, 0.2307347, 0.3639171, 0.7932245", \
                        "0.1070745, 0.1219926, 0.1344959, 0.1516203, 0.1744172, 0.2045742, 0.2439815, 0.2940175, 0.4468758, 0.8261102", \
                        "0.1435487, 0.1622559, 0.1779094, 0.199624, 0.2285, 0.2664609, 0.3153254, 0.3785556, 0.563004, 0.9159039");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.753600;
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
            capacitance : 0.00213189;
            rise_capacitance : 0.002147989;
            fall_capacitance : 0.002115791;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00219663;
            rise_capacitance : 0.002279617;
            fall_capacitance : 0.002113644;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            max_capacitance : 0.166636;
            max_transition : 1.779575;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("edrom_10x10_ef085918") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.005625174, 0.00912787, 0.01481161, 0.0240345, 0.03900036, 0.0632852, 0.166636");
                    values("0.0291683, 0.03588556, 0.05264669, 0.06895662, 0.0950719, 0.1371405, 0.2051658, 0.315377, 0.4940981, 1.254446", \
                        "0.03421995, 0.04087739, 0.05779502, 0.07428014, 0.1005958, 0.1428505, 0.2110259, 0.3213451, 0.5001402, 1.260569", \
                        "0.04760299, 0.05399657, 0.07067609, 0.08718517, 0.1136651, 0.1561174, 0.2245065, 0.3350241, 0.5139614, 1.27455", \
                        "0.07363608, 0.08299291, 0.1024768, 0.1186778, 0.1450942, 0.1874976, 0.2560322, 0.3667454, 0.5458594, 1.30676", \
                        "0.0922036, 0.1040119, 0.1284511, 0.14783, 0.1743722, 0.2168506, 0.285323, 0.3959233, 0.5752199, 1.336252", \
                        "0.1158642, 0.1309264, 0.1617836, 0.1861039, 0.2183602, 0.2616059, 0.3301841, 0.4406054, 0.6198205, 1.381112", \
                        "0.1462797, 0.1652831, 0.2044802, 0.2353469, 0.2758354, 0.3284925, 0.3983936, 0.5091732, 0.6881553, 1.449217", \
                        "0.1858473, 0.2095519, 0.2589655, 0.2981015, 0.3495154, 0.4157786, 0.5005257, 0.6130358, 0.7924274, 1.553166", \
                        "0.2383036, 0.26761, 0.3292654, 0.3786837, 0.4439045, 0.5279025, 0.6343976, 0.7693838, 0.9505155, 1.711459", \
                        "0.3091117, 0.3446998, 0.4210237, 0.4824576, 0.5644066, 0.6709629, 0.8062652, 0.9762943, 1.189694, 1.952802");
                }
                cell_fall ("edrom_10x10_ef085918") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.005625174, 0.00912787, 0.01481161, 0.0240345, 0.03900036, 0.0632852, 0.166636");
                    values("0.02184207, 0.02640569, 0.03795915, 0.04932924, 0.06763685, 0.09722513, 0.1451458, 0.2228429, 0.3488782, 0.8851662", \
                        "0.02582778, 0.03044888, 0.04216577, 0.05363261, 0.07202148, 0.1016785, 0.1496455, 0.2273755, 0.3534336, 0.8897437", \
                        "0.03467202, 0.04023899, 0.05224954, 0.06377949, 0.08228212, 0.1120413, 0.1600802, 0.2378716, 0.3639676, 0.9003236", \
                        "0.04556869, 0.05411742, 0.07215738, 0.08674821, 0.1064975, 0.1362414, 0.1843368, 0.2622057, 0.3883255, 0.924744", \
                        "0.05102035, 0.06162673, 0.08403348, 0.1020908, 0.126413, 0.1587557, 0.2067549, 0.2845871, 0.4107148, 0.9471248", \
                        "0.05535193, 0.06859285, 0.09659133, 0.1189959, 0.1491474, 0.188917, 0.2411294, 0.3187721, 0.4448386, 0.9811647", \
                        "0.05718223, 0.07374836, 0.1085345, 0.1364088, 0.1739503, 0.2232963, 0.2874146, 0.3711273, 0.4968822, 1.032999", \
                        "0.05420406, 0.07468735, 0.1181251, 0.1530799, 0.1995043, 0.2610782, 0.3404752, 0.4430371, 0.5765093, 1.111879", \
                        "0.04263733, 0.06809366, 0.1220729, 0.1656126, 0.2235283, 0.3000861, 0.3986511, 0.5257985, 0.688329, 1.232073", \
                        "0.01699469, 0.04840281, 0.1150148, 0.1686737, 0.2410137, 0.3359367, 0.4596991, 0.6168523, 0.8182597, 1.415846");
                }
                rise_transition ("edrom_10x10_ef085918") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.005625174, 0.00912787, 0.01481161, 0.0240345, 0.03900036, 0.0632852, 0.166636");
                    values("0.0240809, 0.03260549, 0.05513208, 0.0777575, 0.1144854, 0.1740848, 0.2707997, 0.4277403, 0.6824069, 1.76621", \
                        "0.02407023, 0.03264477, 0.05516801, 0.07776829, 0.1145075, 0.1741007, 0.270801, 0.4277475, 0.6824112, 1.766211", \
                        "0.02633244, 0.03367022, 0.05518616, 0.07786977, 0.114548, 0.1741127, 0.2708542, 0.4277543, 0.6824149, 1.766217", \
                        "0.04059459, 0.0467364, 0.06272257, 0.08186012, 0.1155248, 0.1745466, 0.2710725, 0.4279048, 0.6824993, 1.766227", \
                        "0.05181014, 0.05931413, 0.07557184, 0.09156853, 0.1216846, 0.1760564, 0.271629, 0.4280643, 0.6825097, 1.766241", \
                        "0.06679244, 0.07623966, 0.09582277, 0.1119715, 0.1376416, 0.1857497, 0.2736893, 0.4281833, 0.6828092, 1.766336", \
                        "0.08623786, 0.0981508, 0.1224651, 0.1420502, 0.168524, 0.2098589, 0.2885237, 0.4323304, 0.6836527, 1.766417", \
                        "0.1107939, 0.1261972, 0.1570391, 0.1811718, 0.2132897, 0.2566354, 0.3245252, 0.4528935, 0.687607, 1.767652", \
                        "0.1420072, 0.1617517, 0.2019455, 0.2330428, 0.2733061, 0.326404, 0.3962571, 0.5060667, 0.7168648, 1.769734", \
                        "0.1824864, 0.2069998, 0.2585844, 0.2984176, 0.3499895, 0.4158296, 0.5020993, 0.6129546, 0.7952752, 1.773908");
                }
                fall_transition ("edrom_10x10_ef085918") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.005625174, 0.00912787, 0.01481161, 0.0240345, 0.03900036, 0.0632852, 0.166636");
                    values("0.016776, 0.02246383, 0.03740222, 0.05237731, 0.07663199, 0.1159747, 0.1797972, 0.28335, 0.4513747, 1.166432", \
                        "0.01667162, 0.02236213, 0.03739735, 0.05239518, 0.07665465, 0.1159803, 0.1798149, 0.2833526, 0.4513779, 1.166434", \
                        "0.02205668, 0.02621377, 0.03881104, 0.05270053, 0.07665723, 0.1160415, 0.1798937, 0.2834038, 0.451413, 1.166443", \
                        "0.03398749, 0.03980883, 0.05280797, 0.06385829, 0.083262, 0.1182809, 0.1799427, 0.2834367, 0.4515129, 1.166524", \
                        "0.04348219, 0.05040701, 0.0653488, 0.07810926, 0.0961456, 0.1270115, 0.1835147, 0.2834642, 0.4518535, 1.166633", \
                        "0.05615931, 0.06460283, 0.08243338, 0.09705234, 0.1178329, 0.1469628, 0.1968383, 0.2888976, 0.4515018, 1.166859", \
                        "0.07285429, 0.08327912, 0.105023, 0.1227527, 0.1470382, 0.1804221, 0.227388, 0.3088311, 0.4585968, 1.167031", \
                        "0.09469067, 0.1078022, 0.1348634, 0.1565589, 0.1856292, 0.224634, 0.2782906, 0.3542679, 0.4876078, 1.167485", \
                        "0.124044, 0.1402982, 0.1739161, 0.2009719, 0.2364344, 0.2843848, 0.3476209, 0.4328268, 0.5547718, 1.177476", \
                        "0.1630068, 0.1833434, 0.2250056, 0.2587, 0.3030115, 0.3616476, 0.4385043, 0.5393519, 0.6748992, 1.234123");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("edrom_10x10_ef085918") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.005625174, 0.00912787, 0.01481161, 0.0240345, 0.03900036, 0.0632852, 0.166636");
                    values("0.03812933, 0.0445613, 0.06099166, 0.07718613, 0.1032321, 0.1452664, 0.2132712, 0.3234547, 0.5021179, 1.262144", \
                        "0.04344017, 0.04992571, 0.0664895, 0.08277745, 0.1089214, 0.1510444, 0.2191187, 0.3293527, 0.5080492, 1.268112", \
                        "0.05679133, 0.06323914, 0.07981074, 0.09615918, 0.1224025, 0.1646469, 0.2328302, 0.3431565, 0.5219275, 1.28207", \
                        "0.0872611, 0.09485292, 0.1118024, 0.1280357, 0.1542234, 0.1964946, 0.2647748, 0.3751968, 0.5540946, 1.314365", \
                        "0.1098917, 0.1193727, 0.1403037, 0.1577476, 0.1838087, 0.2259733, 0.2942116, 0.4046981, 0.5836159, 1.343976", \
                        "0.1388613, 0.1508271, 0.1771314, 0.1989579, 0.2288198, 0.2711041, 0.3392043, 0.4496185, 0.6285397, 1.388977", \
                        "0.1759114, 0.1910513, 0.2243322, 0.2518544, 0.2893003, 0.3391505, 0.4078758, 0.5180739, 0.6969473, 1.457371", \
                        "0.2235385, 0.2425911, 0.2846982, 0.3195765, 0.3669406, 0.4295816, 0.5112144, 0.6225596, 0.8010672, 1.561472", \
                        "0.2854869, 0.3092276, 0.3621655, 0.4062871, 0.4663086, 0.5456031, 0.6482498, 0.779956, 0.9598845, 1.719469", \
                        "0.3674667, 0.3967221, 0.4624521, 0.5178006, 0.5935644, 0.6940909, 0.8240596, 0.9896742, 1.200062, 1.959973");
                }
                cell_fall ("edrom_10x10_ef085918") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.005625174, 0.00912787, 0.01481161, 0.0240345, 0.03900036, 0.0632852, 0.166636");
                    values("0.02645165, 0.03093236, 0.04237453, 0.05369822, 0.07196935, 0.1015308, 0.1494338, 0.2271193, 0.3531471, 0.8894276", \
                        "0.03057098, 0.03513926, 0.04673136, 0.05812538, 0.07646601, 0.1060809, 0.15402, 0.2317304, 0.3577757, 0.894073", \
                        "0.03885143, 0.04396513, 0.05586834, 0.06738754, 0.08585011, 0.1155736, 0.1635848, 0.2413445, 0.3674303, 0.9037668", \
                        "0.0512402, 0.05830459, 0.07385591, 0.08728079, 0.1068905, 0.1368676, 0.1850978, 0.2630236, 0.3892095, 0.9256581", \
                        "0.05822315, 0.06705569, 0.0860548, 0.1018282, 0.1240839, 0.1561298, 0.2046305, 0.2827609, 0.4090889, 0.9456304", \
                        "0.06463558, 0.07583848, 0.09966948, 0.1190601, 0.1455391, 0.1820457, 0.233967, 0.3124721, 0.4390906, 0.9759349", \
                        "0.06894839, 0.08327477, 0.1135378, 0.1379095, 0.1706862, 0.2143985, 0.2735626, 0.3572308, 0.4843456, 1.021886", \
                        "0.06866621, 0.08705061, 0.1256962, 0.1566152, 0.197872, 0.2520172, 0.3230066, 0.4182229, 0.5524946, 1.091356", \
                        "0.05995545, 0.08350045, 0.132876, 0.1722547, 0.2245543, 0.2926974, 0.3805925, 0.4944163, 0.6468505, 1.196198", \
                        "0.03728327, 0.06717641, 0.129906, 0.1799537, 0.2463599, 0.3325939, 0.4430658, 0.5839116, 0.7652922, 1.353911");
                }
                rise_transition ("edrom_10x10_ef085918") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.005625174, 0.00912787, 0.01481161, 0.0240345, 0.03900036, 0.0632852, 0.166636");
                    values("0.0321255, 0.04064275, 0.06314264, 0.08575941, 0.1225, 0.18213, 0.2788801, 0.4358462, 0.6905035, 1.774035", \
                        "0.03213426, 0.0406577, 0.06316806, 0.08579477, 0.1225182, 0.1821383, 0.2788841, 0.4358467, 0.6905066, 1.774035", \
                        "0.03260013, 0.04067556, 0.0631787, 0.08578234, 0.1225454, 0.182171, 0.2789428, 0.4358844, 0.690511, 1.774036", \
                        "0.0436497, 0.04988791, 0.06800083, 0.08816571, 0.1228955, 0.1822153, 0.2790289, 0.436016, 0.6906179, 1.774052", \
                        "0.0551323, 0.06249916, 0.07864028, 0.09640327, 0.1277172, 0.1833636, 0.2791256, 0.4361781, 0.690664, 1.774123", \
                        "0.0704867, 0.07937728, 0.09855429, 0.1145781, 0.1417593, 0.1914782, 0.2810924, 0.4362254, 0.6908635, 1.774263", \
                        "0.09081742, 0.1019983, 0.1253947, 0.1446046, 0.171017, 0.2138508, 0.2940758, 0.4392474, 0.6911196, 1.774606", \
                        "0.1169223, 0.1310801, 0.1608686, 0.1839829, 0.2162778, 0.2595316, 0.328304, 0.4583424, 0.6950051, 1.774788", \
                        "0.1500554, 0.1681657, 0.2065153, 0.2363802, 0.2761817, 0.3287321, 0.3980538, 0.5093673, 0.7235258, 1.774975", \
                        "0.1915104, 0.2152415, 0.264632, 0.3032803, 0.3543792, 0.4198275, 0.5037934, 0.6154719, 0.7990047, 1.779575");
                }
                fall_transition ("edrom_10x10_ef085918") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.005625174, 0.00912787, 0.01481161, 0.0240345, 0.03900036, 0.0632852, 0.166636");
                    values("0.01683812, 0.02250839, 0.03741985, 0.05237791, 0.07663348, 0.1159748, 0.1797959, 0.28335, 0.4513739, 1.166432", \
                        "0.01688942, 0.02251346, 0.03742274, 0.05237546, 0.07667279, 0.1159947, 0.1798149, 0.2833536, 0.4513819, 1.166435", \
                        "0.01938119, 0.02434127, 0.03816044, 0.05259952, 0.07667583, 0.1159947, 0.1799071, 0.2834145, 0.4513943, 1.166439", \
                        "0.02856489, 0.03381219, 0.04667698, 0.05903276, 0.08053965, 0.1174639, 0.1800084, 0.28363, 0.4515329, 1.166525", \
                        "0.03653065, 0.04235688, 0.05591318, 0.06867338, 0.08854949, 0.122703, 0.1823213, 0.2837143, 0.4516084, 1.166652", \
                        "0.04770349, 0.05437227, 0.06949808, 0.08298813, 0.1037732, 0.1355841, 0.1905177, 0.2871843, 0.4519409, 1.166845", \
                        "0.06306076, 0.07094863, 0.08851266, 0.1038064, 0.12584, 0.1593293, 0.2105893, 0.2997103, 0.4566991, 1.167511", \
                        "0.08413879, 0.09365115, 0.1146463, 0.1323819, 0.1575537, 0.193098, 0.2470572, 0.3300172, 0.4749953, 1.166783", \
                        "0.1131858, 0.1244452, 0.1496788, 0.1707959, 0.200345, 0.2413969, 0.2994742, 0.3853293, 0.5198749, 1.175264", \
                        "0.152907, 0.1664219, 0.1969521, 0.2225946, 0.2579099, 0.3066996, 0.3729334, 0.4648208, 0.604276, 1.210976");
                }
            }
        }
    }
}
