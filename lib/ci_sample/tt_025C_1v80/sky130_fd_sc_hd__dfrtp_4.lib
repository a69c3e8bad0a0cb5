/* --------------------------------------------------------------------------
   Generated file, written by urvary. Edits are lost on the next run.
   library         urvary_sky130_fd_sc_hd__dfrtp_4__tt_025C_1v80
   date            2026-12-21
   commit          f50012b06a8c
   configuration   dcc738e06f6e17f0
   command         urvary nominal --corner tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4
   sigma samples   100
   sigma seeds     from 1000
   sigma date      2026-12-21
   sigma commit    f50012b06a8c
   sigma command   urvary mc --corner tt_025C_1v80 --samples 100 --seed-base 1000 --arcs CLK --no-refine sky130_fd_sc_hd__dfrtp_4
   sigma arcs      CLK; other arcs nominal only
   -------------------------------------------------------------------------- */
library ("urvary_sky130_fd_sc_hd__dfrtp_4__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");

    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_fanout_load : 1;
    default_cell_leakage_power : 0;
    default_leakage_power_density : 0;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;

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

    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("delay_template_3x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4, 5");
    }
    lu_table_template ("delay_template_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("delay_template_9x9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }

    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
        index_2 ("0, 0.5, 1");
        values ("0, 0.0083333333, 0.016666667", \
                "0, 0.019208818, 0.038417635", \
                "0, 0.04427744, 0.088554881", \
                "0, 0.10206207, 0.20412415", \
                "0, 0.23525901, 0.47051801", \
                "0, 0.41666667, 0.83333333", \
                "0, 0.54228568, 1.0845714", \
                "0, 1.25, 2.5");
    }
    define (driver_model, library, string);
    driver_model : "ramp";

    define (urvary_sigma_samples, library, integer);
    define (urvary_sigma_seed_first, library, integer);
    define (urvary_sigma_seed_last, library, integer);
    define (urvary_statistics_sha256, library, string);
    urvary_sigma_samples : 100;
    urvary_sigma_seed_first : 1000;
    urvary_sigma_seed_last : 1099;
    urvary_statistics_sha256 : "eaef66d18025666532841398ea1982803cc3b16ce8b51793c36de8dcbc99de77";
    define (urvary_left_out, library, string);
    urvary_left_out : "Q/CLK/rising_edge/fall_transition";

    cell ("sky130_fd_sc_hd__dfrtp_4") {
        area : 28.7776;
        cell_footprint : "sky130_fd_sc_hd__dfrtp";
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }

        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.00207078333;
            rise_capacitance : 0.00207038333;
            fall_capacitance : 0.00207118333;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }

        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.00214810278;
            rise_capacitance : 0.00215300556;
            fall_capacitance : 0.0021432;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }

        pin ("RESET_B") {
            direction : "input";
            clock : "false";
            capacitance : 0.00374824167;
            rise_capacitance : 0.00374099444;
            fall_capacitance : 0.00375548889;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }

        pin ("Q") {
            direction : "output";
            max_capacitance : 0.551157;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            /* fall_transition sigma of timing from CLK (rising_edge) left out: fall_transition: listed in signoff/pending, early sigma at the rerun midpoint (0.01 ns, 172.4 fF), a half of the load interval that refinement split at 298.6 fF, is 5.14 ps against 3.93 ps in the 200-sample rerun, +30.6 % against the 1 ps bound, where a correct figure misses with a chance of 0.07 %; one refinement round leaves the halves of a split interval unrefined (release run of 2026-12-21) */
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.370702, 0.376168, 0.390739, 0.425038, 0.505658, 0.728454, 1.42841", \
                            "0.375504, 0.380975, 0.395544, 0.42985, 0.510472, 0.733267, 1.43323", \
                            "0.386597, 0.392064, 0.406634, 0.440934, 0.521554, 0.74435, 1.44431", \
                            "0.411909, 0.417376, 0.431948, 0.466258, 0.546881, 0.769672, 1.46963", \
                            "0.458258, 0.463723, 0.478296, 0.512601, 0.59322, 0.816016, 1.51598", \
                            "0.521559, 0.527025, 0.541606, 0.57591, 0.656534, 0.879327, 1.57929", \
                            "0.594503, 0.599973, 0.614554, 0.648875, 0.729502, 0.952291, 1.65226");
                }
                ocv_sigma_cell_rise ("delay_template_3x5") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.15, 1.5");
                    index_2 ("0.0005, 0.002148, 0.0074965, 0.0461345, 0.551157");
                    values ("0.0149185282, 0.0150351567, 0.0151923481, 0.0160800648, 0.0179680588", \
                            "0.0155934629, 0.0156940502, 0.0158170466, 0.0166255779, 0.0182626661", \
                            "0.0687080305, 0.0686430249, 0.0684053265, 0.0683527437, 0.0677778414");
                }
                ocv_sigma_cell_rise ("delay_template_3x5") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.15, 1.5");
                    index_2 ("0.0005, 0.002148, 0.0074965, 0.0461345, 0.551157");
                    values ("0.0172313815, 0.0175548009, 0.0183541734, 0.0196849126, 0.0222422588", \
                            "0.0184497445, 0.0187565602, 0.0195201502, 0.0207662381, 0.0230711529", \
                            "0.0654234772, 0.0655654822, 0.0659683083, 0.0663522482, 0.0664441081");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.0404941, 0.0443252, 0.0548789, 0.0839607, 0.172374, 0.472029, 1.46524", \
                            "0.0405712, 0.0442325, 0.05478, 0.0839058, 0.172372, 0.472026, 1.46524", \
                            "0.0404997, 0.044324, 0.0548774, 0.08396, 0.172375, 0.472029, 1.46524", \
                            "0.0405728, 0.0442279, 0.0548618, 0.0839471, 0.172369, 0.472025, 1.46524", \
                            "0.0404325, 0.0443454, 0.0549135, 0.083982, 0.172377, 0.472031, 1.46524", \
                            "0.0404313, 0.0442712, 0.0549124, 0.0839866, 0.172385, 0.47203, 1.46524", \
                            "0.0406052, 0.0443186, 0.0549336, 0.0840009, 0.172396, 0.472032, 1.46524");
                }
                ocv_sigma_rise_transition ("delay_template_3x5") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.15, 1.5");
                    index_2 ("0.0005, 0.002148, 0.0074965, 0.0461345, 0.551157");
                    values ("0.0015946293, 0.00163005106, 0.00159853282, 0.00174641067, 0.0138182791", \
                            "0.00161256988, 0.00160505957, 0.00159488399, 0.00174370147, 0.0138184332", \
                            "0.00159484008, 0.00160028979, 0.00159788177, 0.00174276238, 0.0138172482");
                }
                ocv_sigma_rise_transition ("delay_template_3x5") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.15, 1.5");
                    index_2 ("0.0005, 0.002148, 0.0074965, 0.0461345, 0.551157");
                    values ("0.00192096663, 0.00201099183, 0.00220557616, 0.00209709216, 0.0160337458", \
                            "0.00190518486, 0.00203062088, 0.0022109099, 0.00209952409, 0.0160342332", \
                            "0.00188666608, 0.0020165356, 0.00220211994, 0.00209480029, 0.0160343149");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.464711, 0.470164, 0.484533, 0.51645, 0.57911, 0.706615, 1.02596", \
                            "0.469593, 0.475043, 0.489415, 0.521338, 0.583997, 0.711502, 1.03085", \
                            "0.480669, 0.486123, 0.500495, 0.532415, 0.595078, 0.722582, 1.04193", \
                            "0.505706, 0.511157, 0.52554, 0.557453, 0.620128, 0.747629, 1.06699", \
                            "0.550672, 0.556125, 0.570509, 0.602443, 0.665107, 0.792615, 1.11199", \
                            "0.611377, 0.616832, 0.631221, 0.66315, 0.72583, 0.853338, 1.17271", \
                            "0.679803, 0.685257, 0.699653, 0.731596, 0.794279, 0.921792, 1.24117");
                }
                ocv_sigma_cell_fall ("delay_template_3x5") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.15, 1.5");
                    index_2 ("0.0005, 0.002148, 0.0074965, 0.0461345, 0.551157");
                    values ("0.0115033707, 0.0115749265, 0.0115762909, 0.0124606873, 0.0191902985", \
                            "0.0132824697, 0.0133288956, 0.0132769138, 0.0139992808, 0.0200447822", \
                            "0.070994772, 0.0709362894, 0.070633023, 0.0705013012, 0.0729918051");
                }
                ocv_sigma_cell_fall ("delay_template_3x5") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.15, 1.5");
                    index_2 ("0.0005, 0.002148, 0.0074965, 0.0461345, 0.551157");
                    values ("0.010824104, 0.0110498996, 0.0117523901, 0.0133006408, 0.0175892385", \
                            "0.0131535383, 0.0133560978, 0.014001476, 0.0153896335, 0.0196023273", \
                            "0.064902892, 0.0650009457, 0.0653945684, 0.0659301003, 0.0668044051");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.0532526, 0.0561287, 0.0639353, 0.0819882, 0.123475, 0.237231, 0.613664", \
                            "0.0532326, 0.0561504, 0.0639594, 0.0819803, 0.123479, 0.237233, 0.613664", \
                            "0.0532626, 0.0561396, 0.0639462, 0.0819967, 0.123479, 0.237232, 0.613664", \
                            "0.0533001, 0.0561827, 0.0639542, 0.0820001, 0.123505, 0.237233, 0.613657", \
                            "0.0532596, 0.0561784, 0.0639885, 0.0820029, 0.123489, 0.237236, 0.613662", \
                            "0.0533209, 0.0562115, 0.063997, 0.0820301, 0.123509, 0.237231, 0.613658", \
                            "0.0533236, 0.0562304, 0.0640307, 0.0820478, 0.123503, 0.237239, 0.613666");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_template_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0349777, 0.0533548, 0.1124194, 0.171484, 0.551157");
                    values ("0.272565, 0.27848, 0.29401, 0.327817, 0.364451, 0.393603, 0.461548, 0.514431, 0.821709", \
                            "0.279195, 0.284967, 0.300185, 0.333648, 0.370227, 0.399401, 0.467151, 0.519984, 0.827255", \
                            "0.29337, 0.298997, 0.313884, 0.346997, 0.383515, 0.412725, 0.480151, 0.532919, 0.840195", \
                            "0.325241, 0.330815, 0.345582, 0.378545, 0.415127, 0.444386, 0.510908, 0.563491, 0.870796", \
                            "0.400387, 0.405977, 0.420742, 0.45372, 0.490776, 0.519415, 0.583282, 0.635359, 0.942683", \
                            "0.577713, 0.583196, 0.597842, 0.631708, 0.666384, 0.69046, 0.749782, 0.801056, 1.10852", \
                            "0.675382, 0.68135, 0.69743, 0.730446, 0.760678, 0.78317, 0.841187, 0.892208, 1.19976", \
                            "0.765679, 0.772098, 0.787777, 0.817043, 0.845744, 0.867867, 0.925672, 0.976656, 1.28428", \
                            "0.921131, 0.925937, 0.938306, 0.964485, 0.992597, 1.01477, 1.07309, 1.12447, 1.43271");
                }
                fall_transition ("delay_template_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0349777, 0.0533548, 0.1124194, 0.171484, 0.551157");
                    values ("0.054616, 0.0576558, 0.0659222, 0.0851305, 0.109057, 0.126057, 0.172598, 0.22096, 0.597155", \
                            "0.0546652, 0.057724, 0.0659652, 0.0851779, 0.109048, 0.125916, 0.172352, 0.220691, 0.59714", \
                            "0.0547787, 0.0578007, 0.0660371, 0.0852677, 0.109044, 0.125671, 0.171949, 0.220302, 0.597108", \
                            "0.0549611, 0.0579574, 0.0661592, 0.0855149, 0.108847, 0.124929, 0.170841, 0.219156, 0.597037", \
                            "0.0554291, 0.0584217, 0.0665208, 0.0863459, 0.107507, 0.122251, 0.166867, 0.215891, 0.596822", \
                            "0.0565717, 0.0596534, 0.0684402, 0.0848952, 0.098966, 0.111183, 0.1563, 0.209801, 0.596405", \
                            "0.0650062, 0.0676388, 0.0732958, 0.0820553, 0.0918764, 0.103663, 0.152715, 0.207844, 0.596259", \
                            "0.0698743, 0.0710599, 0.0737338, 0.0783033, 0.0877071, 0.101069, 0.151993, 0.207523, 0.596236", \
                            "0.0645066, 0.0644708, 0.0647138, 0.0707696, 0.0850602, 0.100495, 0.153166, 0.208982, 0.596775");
                }
            }
        }
    }
}
