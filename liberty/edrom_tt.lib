/* edrom sample library, written by make liberty at commit 87fe425 on 2026-12-22 */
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
            capacitance : 0.006641578;
            rise_capacitance : 0.006925944;
            fall_capacitance : 0.006357211;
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
                    values("0.05999666, 0.06292485, 0.07448105, 0.08907855, 0.1177278, 0.1766933, 0.301986, 0.5710508, 1.15034, 5.086514", \
                        "0.06663442, 0.06956305, 0.08110444, 0.09567428, 0.1243183, 0.1833079, 0.3086237, 0.5776952, 1.156983, 5.093154", \
                        "0.08577561, 0.08866447, 0.1000629, 0.1144891, 0.143051, 0.2021647, 0.3276327, 0.5967864, 1.176122, 5.112321", \
                        "0.1229452, 0.1260909, 0.1381326, 0.1529412, 0.1817624, 0.2409483, 0.3665738, 0.6358734, 1.215355, 5.151593", \
                        "0.1457288, 0.1492555, 0.1622367, 0.1775697, 0.2066571, 0.2659802, 0.3917345, 0.6611958, 1.240709, 5.176896", \
                        "0.1682615, 0.1724161, 0.1872749, 0.2037523, 0.2335455, 0.2928719, 0.4186117, 0.6882755, 1.267824, 5.204046", \
                        "0.1852826, 0.1902249, 0.2079226, 0.2267367, 0.2582698, 0.318017, 0.4434704, 0.7131249, 1.29343, 5.229134", \
                        "0.1870686, 0.1928943, 0.2140994, 0.2366237, 0.2720819, 0.3334556, 0.4586543, 0.7280323, 1.307811, 5.24419", \
                        "0.1560569, 0.1628304, 0.188124, 0.2154328, 0.2576713, 0.323972, 0.4497104, 0.7184577, 1.298073, 5.235639", \
                        "0.06126783, 0.06882295, 0.09863067, 0.1317594, 0.1833981, 0.2606742, 0.3901432, 0.6589732, 1.238908, 5.17712");
                }
                cell_fall ("edrom_10x10_53d71e6f") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.3753181, 0.629961, 1.057372, 1.77477, 2.978901, 5");
                    index_2("0.0005, 0.00232079, 0.0107722, 0.02320797, 0.05, 0.1077216, 0.232079, 0.5000001, 1.07722, 5");
                    values("0.08953055, 0.09208664, 0.1014606, 0.1118449, 0.1293593, 0.160147, 0.2189863, 0.3408234, 0.6018819, 2.374761", \
                        "0.09715576, 0.09969899, 0.1090441, 0.1194265, 0.1369519, 0.1677561, 0.2265957, 0.3484303, 0.6094841, 2.382363", \
                        "0.1201324, 0.1226718, 0.1319801, 0.1423214, 0.1598335, 0.1906615, 0.2495231, 0.3713845, 0.6324354, 2.405313", \
                        "0.1860311, 0.1886543, 0.1981014, 0.2085136, 0.2261165, 0.2570724, 0.3160517, 0.4379779, 0.6991254, 2.471973", \
                        "0.2431693, 0.2461986, 0.2570547, 0.2686767, 0.2875685, 0.3196406, 0.3790581, 0.5009645, 0.7621128, 2.534892", \
                        "0.320143, 0.3236214, 0.3363818, 0.3499141, 0.3712051, 0.4053584, 0.4663799, 0.5889483, 0.849861, 2.622543", \
                        "0.4238208, 0.4278963, 0.4429053, 0.459002, 0.4839861, 0.5219539, 0.5854658, 0.708704, 0.9700836, 2.742524", \
                        "0.565503, 0.5701886, 0.587769, 0.6069005, 0.6365373, 0.6806817, 0.7489836, 0.8738021, 1.134841, 2.907766", \
                        "0.7641696, 0.7696518, 0.7900908, 0.812549, 0.8478354, 0.8998961, 0.9767667, 1.105523, 1.366303, 3.138973", \
                        "1.051982, 1.058222, 1.081896, 1.108289, 1.150029, 1.212064, 1.301686, 1.439373, 1.70127, 3.472445");
                }
                rise_transition ("edrom_10x10_53d71e6f") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.3753181, 0.629961, 1.057372, 1.77477, 2.978901, 5");
                    index_2("0.0005, 0.00232079, 0.0107722, 0.02320797, 0.05, 0.1077216, 0.232079, 0.5000001, 1.07722, 5");
                    values("0.01861195, 0.02122142, 0.03315423, 0.0506459, 0.08895535, 0.1728174, 0.3546402, 0.7467319, 1.591512, 7.332552", \
                        "0.0186092, 0.02123826, 0.03317155, 0.05067752, 0.08900825, 0.1728257, 0.3546508, 0.7467359, 1.591514, 7.332553", \
                        "0.01865688, 0.0212771, 0.03323529, 0.05073807, 0.08901082, 0.1729857, 0.354726, 0.7467577, 1.591535, 7.332557", \
                        "0.02260541, 0.02500129, 0.03615177, 0.0529189, 0.09027399, 0.1734827, 0.3550718, 0.7471578, 1.591575, 7.332592", \
                        "0.02699082, 0.02919024, 0.03954433, 0.05544777, 0.09177412, 0.1742882, 0.3552207, 0.7473293, 1.591734, 7.332611", \
                        "0.03336893, 0.03570381, 0.0455438, 0.06021342, 0.09460961, 0.1752901, 0.3559023, 0.7477236, 1.593079, 7.332818", \
                        "0.04178152, 0.0444659, 0.05491005, 0.06862321, 0.100215, 0.177753, 0.3565669, 0.7481943, 1.594011, 7.333498", \
                        "0.05255314, 0.05582163, 0.06801196, 0.08213159, 0.1111007, 0.1831741, 0.358244, 0.749074, 1.594056, 7.333338", \
                        "0.06651507, 0.07037548, 0.08516235, 0.1014992, 0.1301327, 0.1953617, 0.3624246, 0.74979, 1.595013, 7.33888", \
                        "0.08527666, 0.08977487, 0.1077335, 0.12753, 0.1594404, 0.2199223, 0.3741106, 0.7536797, 1.597159, 7.342456");
                }
                fall_transition ("edrom_10x10_53d71e6f") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.3753181, 0.629961, 1.057372, 1.77477, 2.978901, 5");
                    index_2("0.0005, 0.00232079, 0.0107722, 0.02320797, 0.05, 0.1077216, 0.232079, 0.5000001, 1.07722, 5");
                    values("0.02015136, 0.02159233, 0.02745839, 0.03524968, 0.05126885, 0.08526325, 0.1599865, 0.3258708, 0.6879558, 3.152607", \
                        "0.02014947, 0.02159821, 0.02747887, 0.03525963, 0.05129447, 0.08533562, 0.1600215, 0.3258777, 0.6879613, 3.152609", \
                        "0.02012176, 0.02157268, 0.02747047, 0.03528696, 0.05132795, 0.08532161, 0.1600325, 0.3260011, 0.6879994, 3.152614", \
                        "0.0218784, 0.02322502, 0.02873673, 0.03620888, 0.05187773, 0.08561857, 0.16021, 0.3262185, 0.6883438, 3.152715", \
                        "0.02724006, 0.02870606, 0.03436334, 0.0415145, 0.05624784, 0.08852539, 0.1614516, 0.3262184, 0.6885263, 3.152684", \
                        "0.03459259, 0.03626456, 0.04257094, 0.04992947, 0.06395729, 0.09455161, 0.1654834, 0.3281352, 0.6886535, 3.153059", \
                        "0.04430324, 0.04621831, 0.05358628, 0.0617848, 0.07603832, 0.1046985, 0.1718201, 0.3309813, 0.6899151, 3.154385", \
                        "0.05669349, 0.05892536, 0.06751567, 0.07708224, 0.09277558, 0.1209355, 0.1833277, 0.3361265, 0.6916749, 3.155975", \
                        "0.07235583, 0.07486172, 0.08481757, 0.09604089, 0.1141118, 0.1439225, 0.2027475, 0.3458548, 0.69461, 3.154924", \
                        "0.09260747, 0.09540497, 0.1068505, 0.120015, 0.1411682, 0.1744111, 0.2327777, 0.3655058, 0.701023, 3.158601");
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
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.181284;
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
            capacitance : 0.00213185;
            rise_capacitance : 0.002147922;
            fall_capacitance : 0.002115777;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002196503;
            rise_capacitance : 0.002279461;
            fall_capacitance : 0.002113544;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            max_capacitance : 0.166636;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("edrom_10x10_ef085918") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.005625174, 0.00912787, 0.01481161, 0.0240345, 0.03900036, 0.0632852, 0.166636");
                    values("0.02917179, 0.03588539, 0.05264637, 0.06895625, 0.09507149, 0.1371401, 0.2051657, 0.3153769, 0.4940982, 1.254446", \
                        "0.03421994, 0.04089847, 0.05778763, 0.07427944, 0.1005957, 0.142852, 0.2110261, 0.3213454, 0.5001404, 1.260569", \
                        "0.04760587, 0.05399635, 0.07068126, 0.08722681, 0.1136368, 0.1561278, 0.2245178, 0.3350188, 0.5139618, 1.27455", \
                        "0.07363572, 0.08299645, 0.1024813, 0.1186843, 0.144972, 0.1874681, 0.2559915, 0.3667426, 0.545866, 1.306761", \
                        "0.09220792, 0.1040131, 0.1284505, 0.1478371, 0.1743653, 0.2168254, 0.2853235, 0.395997, 0.5752234, 1.336256", \
                        "0.115868, 0.1309222, 0.1617834, 0.1861057, 0.2183568, 0.2616016, 0.3301679, 0.4405874, 0.6199077, 1.381118", \
                        "0.1463026, 0.1652879, 0.2044847, 0.2353348, 0.2758394, 0.3284932, 0.3983953, 0.509213, 0.6881135, 1.44931", \
                        "0.1858486, 0.2095996, 0.2589633, 0.2981147, 0.3495187, 0.41578, 0.5005312, 0.6130607, 0.7923208, 1.553191", \
                        "0.2383172, 0.2675964, 0.3292699, 0.3786874, 0.4439032, 0.527901, 0.6343962, 0.7693843, 0.9503299, 1.711452", \
                        "0.3091345, 0.3447145, 0.4210198, 0.4824614, 0.5644182, 0.6709636, 0.8061396, 0.9762981, 1.189699, 1.952788");
                }
                cell_fall ("edrom_10x10_ef085918") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.005625174, 0.00912787, 0.01481161, 0.0240345, 0.03900036, 0.0632852, 0.166636");
                    values("0.02185409, 0.02641436, 0.03796851, 0.04933938, 0.06764666, 0.09723448, 0.145155, 0.2228519, 0.3488873, 0.8851752", \
                        "0.02583579, 0.03046073, 0.04217486, 0.05364203, 0.07202983, 0.1016875, 0.1496548, 0.227385, 0.3534426, 0.8897526", \
                        "0.034676, 0.04025046, 0.05225535, 0.06379316, 0.08229061, 0.1120483, 0.1600952, 0.237881, 0.3639766, 0.9003325", \
                        "0.04559735, 0.05412184, 0.07216901, 0.08677286, 0.1065027, 0.1362483, 0.1843464, 0.2621908, 0.3883355, 0.9247525", \
                        "0.05098349, 0.06164471, 0.08404072, 0.1021071, 0.1264202, 0.1587607, 0.2067581, 0.2845939, 0.4107234, 0.9471336", \
                        "0.05539659, 0.06861982, 0.09663202, 0.1190533, 0.1491325, 0.1889205, 0.2411343, 0.3187785, 0.4448088, 0.9811638", \
                        "0.05722128, 0.07381119, 0.1085623, 0.1364302, 0.1739673, 0.2233087, 0.2874224, 0.3711311, 0.496888, 1.033003", \
                        "0.05424384, 0.07473256, 0.1181568, 0.1531608, 0.199543, 0.2611002, 0.3405237, 0.4430448, 0.5765173, 1.111882", \
                        "0.04269337, 0.0681433, 0.1221126, 0.1656642, 0.2235777, 0.300069, 0.3986682, 0.5256824, 0.6883363, 1.232085", \
                        "0.01706133, 0.04846115, 0.1150293, 0.1687153, 0.2410615, 0.3359678, 0.4596973, 0.6168663, 0.8182613, 1.415851");
                }
                rise_transition ("edrom_10x10_ef085918") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.005625174, 0.00912787, 0.01481161, 0.0240345, 0.03900036, 0.0632852, 0.166636");
                    values("0.02408777, 0.03261582, 0.05513018, 0.07775531, 0.1144846, 0.1740846, 0.2707993, 0.4277399, 0.6824061, 1.766209", \
                        "0.02407783, 0.0326386, 0.05514563, 0.07777869, 0.1145063, 0.1740946, 0.2707993, 0.4277468, 0.6824107, 1.766211", \
                        "0.02633426, 0.03367063, 0.05520378, 0.07789817, 0.1146318, 0.1741813, 0.2708272, 0.4277783, 0.6824149, 1.766217", \
                        "0.04059717, 0.04672566, 0.06272838, 0.08175623, 0.1154242, 0.1744838, 0.2711526, 0.4278799, 0.6825143, 1.766227", \
                        "0.05182195, 0.05931201, 0.07556369, 0.09152506, 0.1216775, 0.1759745, 0.2716147, 0.4279362, 0.6825089, 1.766253", \
                        "0.06681198, 0.07619205, 0.09581399, 0.1120106, 0.1377602, 0.1857107, 0.2735489, 0.4284197, 0.6825391, 1.76637", \
                        "0.08619424, 0.09815445, 0.1224653, 0.1420526, 0.168556, 0.2099251, 0.2882837, 0.4322935, 0.6836828, 1.76679", \
                        "0.1107697, 0.1261629, 0.1570246, 0.1811246, 0.2133294, 0.2566049, 0.3242469, 0.4528837, 0.6880576, 1.767615", \
                        "0.1420098, 0.1617527, 0.2019421, 0.2330422, 0.2733109, 0.3264008, 0.3962488, 0.5059887, 0.7169437, 1.769739", \
                        "0.1824811, 0.2069997, 0.2585864, 0.2984185, 0.3501271, 0.4158344, 0.5022484, 0.6129739, 0.7951756, 1.774306");
                }
                fall_transition ("edrom_10x10_ef085918") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.005625174, 0.00912787, 0.01481161, 0.0240345, 0.03900036, 0.0632852, 0.166636");
                    values("0.01681748, 0.02250609, 0.03745163, 0.05240722, 0.07667324, 0.1160147, 0.1798369, 0.2833896, 0.4514143, 1.166472", \
                        "0.0167247, 0.02240337, 0.03743838, 0.05242914, 0.07670081, 0.1160254, 0.1798545, 0.2833989, 0.4514176, 1.166474", \
                        "0.02208292, 0.02623205, 0.03885683, 0.05275674, 0.07669752, 0.1160355, 0.1798898, 0.2834386, 0.4514516, 1.166481", \
                        "0.03401516, 0.03982647, 0.05283298, 0.06387395, 0.08328987, 0.1183001, 0.1799804, 0.2836754, 0.4515672, 1.166563", \
                        "0.04348016, 0.05044018, 0.06541997, 0.07814719, 0.09617569, 0.1270249, 0.1836092, 0.2834927, 0.4518944, 1.16667", \
                        "0.05622018, 0.06463553, 0.08251084, 0.09721101, 0.1178906, 0.1470126, 0.196861, 0.2888488, 0.4517913, 1.166947", \
                        "0.07288503, 0.08331739, 0.1050594, 0.1227808, 0.1470629, 0.1804486, 0.227417, 0.3088487, 0.4586538, 1.16693", \
                        "0.09476341, 0.1078473, 0.1348979, 0.156641, 0.1857909, 0.2246596, 0.2784629, 0.3542947, 0.4876089, 1.167466", \
                        "0.1240989, 0.14035, 0.1739572, 0.2010091, 0.236514, 0.2843743, 0.3476486, 0.4326481, 0.5548012, 1.177531", \
                        "0.1630731, 0.1834013, 0.2251364, 0.2587341, 0.3031199, 0.3617161, 0.4385102, 0.539375, 0.6749141, 1.234164");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("edrom_10x10_ef085918") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.005625174, 0.00912787, 0.01481161, 0.0240345, 0.03900036, 0.0632852, 0.166636");
                    values("0.03825552, 0.04468705, 0.06111821, 0.07731391, 0.1033612, 0.1453971, 0.2134035, 0.3235881, 0.5022527, 1.262281", \
                        "0.04356588, 0.05005188, 0.06661693, 0.08290555, 0.1090503, 0.1511746, 0.21925, 0.3294864, 0.5081843, 1.268248", \
                        "0.05691463, 0.06336477, 0.07993843, 0.09628715, 0.122532, 0.1647777, 0.2329631, 0.3432922, 0.5220626, 1.282206", \
                        "0.08741707, 0.09500305, 0.1119282, 0.1281619, 0.1543528, 0.1966224, 0.2649062, 0.3753661, 0.5542195, 1.314502", \
                        "0.1100919, 0.1195514, 0.14045, 0.1578736, 0.1839364, 0.2261038, 0.2943446, 0.4048281, 0.5837346, 1.344096", \
                        "0.1391174, 0.1510531, 0.1773174, 0.1991184, 0.2289554, 0.2712341, 0.3393291, 0.4497529, 0.6287057, 1.3891", \
                        "0.1762402, 0.1913459, 0.2245642, 0.2520585, 0.289471, 0.3392907, 0.4080086, 0.5182063, 0.6970753, 1.457497", \
                        "0.2239619, 0.2429766, 0.2850038, 0.3198423, 0.3671579, 0.429759, 0.5113574, 0.6226941, 0.8012463, 1.561616", \
                        "0.2860143, 0.3097062, 0.3625627, 0.4066219, 0.4665869, 0.5458301, 0.6484294, 0.7800989, 0.9600187, 1.719605", \
                        "0.3681277, 0.3973197, 0.4629428, 0.5182251, 0.5939186, 0.6943803, 0.8242878, 0.989854, 1.200207, 1.960082");
                }
                cell_fall ("edrom_10x10_ef085918") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.005625174, 0.00912787, 0.01481161, 0.0240345, 0.03900036, 0.0632852, 0.166636");
                    values("0.02652975, 0.03100963, 0.04245491, 0.0537788, 0.07205009, 0.101612, 0.1495152, 0.2272009, 0.3532289, 0.8895094", \
                        "0.03065014, 0.0352193, 0.04681022, 0.05820935, 0.07654596, 0.1061629, 0.1541025, 0.2318133, 0.3578575, 0.8941551", \
                        "0.03895596, 0.04406489, 0.05595643, 0.06747582, 0.08593721, 0.115655, 0.1636627, 0.2414303, 0.3675125, 0.9038475", \
                        "0.05139203, 0.05845538, 0.07398262, 0.08738789, 0.1069909, 0.13696, 0.1851891, 0.2631183, 0.3892969, 0.925739", \
                        "0.05840574, 0.0672245, 0.08619673, 0.1019529, 0.1241942, 0.1562332, 0.2047225, 0.2828316, 0.4091789, 0.945723", \
                        "0.06485696, 0.07604096, 0.0998393, 0.1192125, 0.1457051, 0.1821697, 0.2340619, 0.3125702, 0.439186, 0.9760347", \
                        "0.06921597, 0.08351799, 0.1137402, 0.1380932, 0.1708361, 0.2145026, 0.2736705, 0.3573228, 0.4844366, 1.021985", \
                        "0.06898012, 0.08733723, 0.1259345, 0.1568297, 0.1980557, 0.2521832, 0.3230195, 0.4183784, 0.5525876, 1.091427", \
                        "0.0603292, 0.08383772, 0.1331575, 0.1724988, 0.224759, 0.2928747, 0.3807299, 0.4945898, 0.647015, 1.196257", \
                        "0.0377165, 0.06756694, 0.1302345, 0.1802379, 0.2466087, 0.3327889, 0.4432374, 0.584069, 0.7654597, 1.353972");
                }
                rise_transition ("edrom_10x10_ef085918") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.005625174, 0.00912787, 0.01481161, 0.0240345, 0.03900036, 0.0632852, 0.166636");
                    values("0.0322494, 0.04077124, 0.06327108, 0.08589465, 0.1226329, 0.1822619, 0.2790146, 0.4359815, 0.690641, 1.774177", \
                        "0.03226337, 0.04076996, 0.0632886, 0.08592679, 0.1226561, 0.1822635, 0.2790225, 0.4359831, 0.6906438, 1.774178", \
                        "0.03271869, 0.04079672, 0.06330932, 0.08590455, 0.1227176, 0.1822983, 0.2790756, 0.4360175, 0.6906483, 1.77418", \
                        "0.04371304, 0.04984261, 0.06816968, 0.08830997, 0.1230968, 0.1823842, 0.2791355, 0.4360968, 0.6907491, 1.774189", \
                        "0.0551978, 0.06258284, 0.07870928, 0.09650631, 0.1278548, 0.1834812, 0.2792677, 0.4363336, 0.6909552, 1.774226", \
                        "0.07057933, 0.07940162, 0.09862026, 0.1146445, 0.1419125, 0.19183, 0.2812224, 0.4363334, 0.6912466, 1.774283", \
                        "0.09090211, 0.1020588, 0.1253642, 0.1446699, 0.1710792, 0.2138959, 0.2941883, 0.4393737, 0.6912798, 1.774726", \
                        "0.117106, 0.1312688, 0.1609631, 0.1842984, 0.2163495, 0.2595929, 0.3283088, 0.4584082, 0.6951353, 1.774963", \
                        "0.1502759, 0.1683479, 0.2066932, 0.2364851, 0.2762977, 0.3288067, 0.3981205, 0.5094465, 0.7235933, 1.775135", \
                        "0.1918122, 0.2154848, 0.2647838, 0.3034283, 0.3544886, 0.4199322, 0.5038718, 0.6155433, 0.7990088, 1.779373");
                }
                fall_transition ("edrom_10x10_ef085918") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2("0.0005, 0.00131655, 0.00346659, 0.005625174, 0.00912787, 0.01481161, 0.0240345, 0.03900036, 0.0632852, 0.166636");
                    values("0.01687744, 0.022534, 0.03745743, 0.05241096, 0.07667347, 0.1160145, 0.1798353, 0.2833896, 0.4514138, 1.166472", \
                        "0.01692157, 0.02255763, 0.03747089, 0.05243284, 0.07670957, 0.1160325, 0.1798517, 0.2834004, 0.4514216, 1.166474", \
                        "0.01940821, 0.02435141, 0.03820339, 0.052646, 0.07672982, 0.1160658, 0.1799211, 0.2834459, 0.4514435, 1.166489", \
                        "0.02858397, 0.03381642, 0.04672306, 0.05909138, 0.0805552, 0.117528, 0.1800493, 0.283678, 0.4516182, 1.166554", \
                        "0.03660248, 0.04235203, 0.05590864, 0.06871509, 0.08857954, 0.1227802, 0.1823591, 0.2837637, 0.4518407, 1.166654", \
                        "0.04776145, 0.05442214, 0.06957292, 0.08315763, 0.1038099, 0.1357333, 0.1905358, 0.2872945, 0.4518423, 1.166801", \
                        "0.06314411, 0.07108209, 0.08858144, 0.1038171, 0.1257818, 0.1591972, 0.2104663, 0.2995062, 0.4568804, 1.167502", \
                        "0.08429756, 0.09374198, 0.1145962, 0.1324342, 0.1575334, 0.1935809, 0.2464954, 0.3300262, 0.4748336, 1.166802", \
                        "0.1133018, 0.1246216, 0.1498006, 0.1709467, 0.2001317, 0.241557, 0.2987559, 0.3858468, 0.5194041, 1.175353", \
                        "0.1531711, 0.1665578, 0.1970854, 0.2226503, 0.2580556, 0.3063212, 0.3728406, 0.4649415, 0.6034102, 1.211378");
                }
            }
        }
    }
}
