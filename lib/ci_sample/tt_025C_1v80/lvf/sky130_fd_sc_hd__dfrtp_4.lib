/* --------------------------------------------------------------------------
   Generated file, written by urvary. Edits are lost on the next run.
   library         urvary_sky130_fd_sc_hd__dfrtp_4__tt_025C_1v80__lvf
   date            2026-12-22
   commit          404e34bdbec0
   configuration   dcc738e06f6e17f0
   command         urvary nominal --corner tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4
   sigma samples   100
   sigma seeds     from 1000
   sigma date      2026-12-22
   sigma commit    87c10602cb44-modified
   sigma command   urvary mc --corner tt_025C_1v80 --samples 100 --seed-base 1000 --arcs CLK sky130_fd_sc_hd__dfrtp_4
   sigma arcs      CLK; other arcs nominal only
   -------------------------------------------------------------------------- */
library ("urvary_sky130_fd_sc_hd__dfrtp_4__tt_025C_1v80__lvf") {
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
    lu_table_template ("delay_template_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("delay_template_7x9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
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
    urvary_statistics_sha256 : "7b70a80ef2c7e3c489aead3eb4e8de4c07045672c6d844521a060d434ef83454";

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
                ocv_sigma_cell_rise ("delay_template_7x7") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.0149205443, 0.0150325012, 0.0153937382, 0.01566607, 0.0165648295, 0.0164460593, 0.0179680588", \
                            "0.0149765564, 0.0150880293, 0.0154477531, 0.0157187321, 0.0166133803, 0.0164912846, 0.0180008492", \
                            "0.0151245082, 0.0152347571, 0.0155906513, 0.0158583092, 0.016742847, 0.0166130966, 0.0180923602", \
                            "0.0156871973, 0.0157931105, 0.0161354407, 0.0163913417, 0.0172402117, 0.0170884717, 0.0184705088", \
                            "0.0193883668, 0.0194711603, 0.0197404781, 0.0199356904, 0.0205962271, 0.0203709887, 0.0212989774", \
                            "0.032463274, 0.0325058632, 0.032645993, 0.0327336004, 0.0330447166, 0.0327318226, 0.0328215656", \
                            "0.0687095197, 0.0687196722, 0.0687541232, 0.0687530486, 0.0687657153, 0.0684025986, 0.0677778414");
                }
                ocv_sigma_cell_rise ("delay_template_7x7") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.017241391, 0.0173755435, 0.0178081182, 0.0181696981, 0.0193553028, 0.0195886232, 0.0222422588", \
                            "0.0172679653, 0.0174017047, 0.0178329938, 0.0181933655, 0.0193753236, 0.0196051241, 0.0222457002", \
                            "0.0173480616, 0.0174807403, 0.0179087247, 0.0182661084, 0.019439027, 0.0196607248, 0.0222695602", \
                            "0.0176818573, 0.0178101544, 0.0182244274, 0.0185707281, 0.0197101451, 0.0199106554, 0.0224248421", \
                            "0.0206388268, 0.0207444092, 0.0210869714, 0.0213716692, 0.0223198138, 0.0224453892, 0.0245009107", \
                            "0.0323411306, 0.0324063168, 0.0326190741, 0.0327961553, 0.0333948426, 0.0334330281, 0.0346511577", \
                            "0.0654234464, 0.0654557534, 0.0655614099, 0.0656497826, 0.0659499353, 0.0659385105, 0.0664441081");
                }
                ocv_std_dev_cell_rise ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.0160809677, 0.0162040223, 0.0166009282, 0.016917884, 0.0179600661, 0.0180173412, 0.0201051588", \
                            "0.0161222608, 0.016244867, 0.0166403735, 0.0169560488, 0.017994352, 0.0180482044, 0.0201232747", \
                            "0.0162362849, 0.0163577487, 0.016749688, 0.0170622088, 0.018090937, 0.0181369107, 0.0201809602", \
                            "0.0166845273, 0.0168016324, 0.017179934, 0.0174810349, 0.0184751784, 0.0184995635, 0.0204476754", \
                            "0.0200135968, 0.0201077847, 0.0204137248, 0.0206536798, 0.0214580204, 0.021408189, 0.0228999441", \
                            "0.0324022023, 0.03245609, 0.0326325335, 0.0327648778, 0.0332197796, 0.0330824253, 0.0337363617", \
                            "0.0670664831, 0.0670877128, 0.0671577666, 0.0672014156, 0.0673578253, 0.0671705545, 0.0671109747");
                }
                ocv_mean_shift_cell_rise ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.00348127, 0.00351456351, 0.00362157, 0.00375544212, 0.00418571, 0.00471384581, 0.0064113", \
                            "0.00343711335, 0.00347051312, 0.00357786114, 0.0037119501, 0.0041429149, 0.0046707592, 0.00636727648", \
                            "0.00333533, 0.00336897472, 0.00347711, 0.00361169878, 0.00404427, 0.00457144236, 0.0062658", \
                            "0.00299199, 0.0030255659, 0.00313348, 0.00326907969, 0.0037049, 0.00423327548, 0.0059315", \
                            "0.00187569, 0.0019098734, 0.00201974, 0.00215396808, 0.00258538, 0.00311160078, 0.0048029", \
                            "-0.000183215085, -0.000149319605, -4.03783766e-05, 9.38324678e-05, 0.000525189007, 0.00105180828, 0.00274438825", \
                            "-0.00492911, -0.00489587819, -0.00478907, -0.00465489888, -0.00422367, -0.00369613219, -0.0020006");
                }
                ocv_skewness_cell_rise ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.450874911, 0.452643921, 0.458105722, 0.463093874, 0.47660676, 0.515740131, 0.422240494", \
                            "0.452218638, 0.453921889, 0.459186208, 0.463792815, 0.476250462, 0.511743895, 0.410326844", \
                            "0.455734314, 0.457273735, 0.462045239, 0.465756283, 0.475726918, 0.502813597, 0.383201963", \
                            "0.46659866, 0.467703555, 0.4711687, 0.472494038, 0.475823961, 0.480619011, 0.31266717", \
                            "0.5011355, 0.501062074, 0.500861059, 0.496607784, 0.483277259, 0.432738876, 0.150209031", \
                            "0.483969703, 0.484223689, 0.484966939, 0.482328938, 0.47285263, 0.420988398, 0.188858099", \
                            "0.390753362, 0.391352818, 0.393247657, 0.39363056, 0.394384761, 0.374092847, 0.290839043");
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
                ocv_sigma_rise_transition ("delay_template_7x7") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.00161281256, 0.00163204137, 0.00169898791, 0.00162378093, 0.00173060008, 0.00422703715, 0.0138182791", \
                            "0.0016120681, 0.00163190928, 0.00170082341, 0.00162533917, 0.0017310736, 0.00422717285, 0.0138184316", \
                            "0.00161037631, 0.00163162026, 0.00170509629, 0.00162895788, 0.00173218209, 0.00422748652, 0.0138187834", \
                            "0.00161084295, 0.00163149196, 0.00170304487, 0.0016273997, 0.00173193655, 0.00422731897, 0.0138186027", \
                            "0.00161193778, 0.00163121087, 0.0016983586, 0.00162383411, 0.00173140666, 0.00422693388, 0.0138181867", \
                            "0.00161024813, 0.00162976418, 0.00169762084, 0.00162268664, 0.00172985529, 0.00422655254, 0.0138179026", \
                            "0.00160638131, 0.00162644899, 0.0016959612, 0.00162006613, 0.00172631869, 0.00422567483, 0.0138172482");
                }
                ocv_sigma_rise_transition ("delay_template_7x7") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.00191794189, 0.00195219099, 0.00206741324, 0.00201894114, 0.00221168675, 0.00502815715, 0.0160337458", \
                            "0.0019181828, 0.00195189182, 0.0020653777, 0.00201748855, 0.00221191418, 0.00502827469, 0.0160339184", \
                            "0.00191876231, 0.00195121769, 0.00206072763, 0.00201416714, 0.00221245543, 0.00502854652, 0.0160343167", \
                            "0.00191777482, 0.00195081052, 0.00206217466, 0.00201530162, 0.00221231275, 0.00502802799, 0.0160342369", \
                            "0.00191551778, 0.00194988662, 0.0020655526, 0.00201794286, 0.00221201999, 0.00502683388, 0.0160340533", \
                            "0.00191387291, 0.00194803237, 0.00206295345, 0.00201553271, 0.00221113024, 0.00502729973, 0.0160341323", \
                            "0.00191010931, 0.00194377773, 0.0020570032, 0.00201000167, 0.00220911869, 0.00502837483, 0.0160343149");
                }
                ocv_std_dev_rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.00176537723, 0.00179211618, 0.00188320057, 0.00182136104, 0.00197114341, 0.00462759715, 0.0149260125", \
                            "0.00176512545, 0.00179190055, 0.00188310056, 0.00182141386, 0.00197149389, 0.00462772377, 0.014926175", \
                            "0.00176456931, 0.00179141898, 0.00188291196, 0.00182156251, 0.00197231876, 0.00462801652, 0.0149265501", \
                            "0.00176430888, 0.00179115124, 0.00188260977, 0.00182135066, 0.00197212465, 0.00462767348, 0.0149264198", \
                            "0.00176372778, 0.00179054875, 0.0018819556, 0.00182088848, 0.00197171333, 0.00462688388, 0.01492612", \
                            "0.00176206052, 0.00178889827, 0.00188028715, 0.00181910968, 0.00197049276, 0.00462692614, 0.0149260175", \
                            "0.00175824531, 0.00178511336, 0.0018764822, 0.0018150339, 0.00196771869, 0.00462702483, 0.0149257815");
                }
                ocv_mean_shift_rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.000457694, 0.00048022443, 0.000552638, 0.000592740311, 0.00072163, 0.00120168, 0.0033232", \
                            "0.000459172041, 0.000479973817, 0.000546831433, 0.000588224064, 0.000721260868, 0.00120165277, 0.00332323026", \
                            "0.000462579, 0.00047939614, 0.000533447, 0.000577813883, 0.00072041, 0.00120159, 0.0033233", \
                            "0.000460397814, 0.00047897784, 0.000538694674, 0.000581852886, 0.000720564308, 0.00120106354, 0.00332345128", \
                            "0.00045537, 0.000478013623, 0.000550791, 0.000591163124, 0.00072092, 0.00119985, 0.0033238", \
                            "0.00045543717, 0.000477402285, 0.000547998916, 0.000589269114, 0.000721912418, 0.00120112078, 0.00332434462", \
                            "0.000455592, 0.000475993116, 0.000541563, 0.00058490331, 0.0007242, 0.00120405, 0.0033256");
                }
                ocv_skewness_rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.589493211, 0.574716313, 0.530169085, 0.571661724, 0.347229616, 0.0614210101, 0.0941852479", \
                            "0.587824264, 0.57385164, 0.531646404, 0.572881779, 0.346545234, 0.0613818326, 0.0942544678", \
                            "0.583928744, 0.571826501, 0.535008346, 0.575660479, 0.344954855, 0.061291332, 0.0944140661", \
                            "0.585025016, 0.572229134, 0.533335189, 0.574224103, 0.344631488, 0.0611918757, 0.094389366", \
                            "0.587537827, 0.573146144, 0.529424567, 0.570880597, 0.343829385, 0.0609623927, 0.0943323548", \
                            "0.588269694, 0.573947198, 0.530497796, 0.572138799, 0.344448647, 0.0610202866, 0.0943261675", \
                            "0.589942466, 0.575783745, 0.532914266, 0.575010813, 0.34583399, 0.0611535733, 0.094311855");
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
                ocv_sigma_cell_fall ("delay_template_7x7") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.011509154, 0.0115973222, 0.0118839024, 0.0122124597, 0.0132960372, 0.0148388442, 0.0187902985", \
                            "0.0116394298, 0.0117265651, 0.0120098859, 0.0123354585, 0.0134102925, 0.0149442993, 0.0188838076", \
                            "0.0119639482, 0.0120486322, 0.0123242066, 0.0126426085, 0.013696323, 0.0152081707, 0.0191161665", \
                            "0.0130593969, 0.013137618, 0.013392737, 0.0136865519, 0.014666825, 0.0161071484, 0.0199076141", \
                            "0.0185516201, 0.0186068329, 0.0187880853, 0.0189947084, 0.0197027966, 0.0208413569, 0.0240832481", \
                            "0.0343933318, 0.0344224025, 0.0345183324, 0.0346201561, 0.0349796487, 0.0356733435, 0.0378973742", \
                            "0.0709955929, 0.0710092147, 0.0710542674, 0.0710897324, 0.0712206994, 0.0716009268, 0.0729918051");
                }
                ocv_sigma_cell_fall ("delay_template_7x7") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.0108334073, 0.0109159831, 0.011184589, 0.0115507494, 0.0127551838, 0.0142789442, 0.0179892385", \
                            "0.0109346468, 0.0110165142, 0.0112829038, 0.0116459918, 0.0128414013, 0.0143565288, 0.0180576466", \
                            "0.0111922348, 0.011272399, 0.0115334466, 0.011889162, 0.013062803, 0.0145561574, 0.0182321465", \
                            "0.0120613502, 0.012134251, 0.0123722703, 0.0127044793, 0.0138081517, 0.0152329684, 0.0188086141", \
                            "0.0168336401, 0.0168832731, 0.017046592, 0.0172917689, 0.0181237699, 0.0192438636, 0.0222692481", \
                            "0.0312389718, 0.0312622096, 0.0313393924, 0.0314796006, 0.0319624621, 0.0326395302, 0.0346467075", \
                            "0.0649061129, 0.0649130333, 0.0649365474, 0.0650109917, 0.0652672394, 0.0656301202, 0.0668044051");
                }
                ocv_std_dev_cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.0111712806, 0.0112566526, 0.0115342457, 0.0118816045, 0.0130256105, 0.0145588942, 0.0183897685", \
                            "0.0112870383, 0.0113715397, 0.0116463949, 0.0119907251, 0.0131258469, 0.014650414, 0.0184707271", \
                            "0.0115780915, 0.0116605156, 0.0119288266, 0.0122658853, 0.013379563, 0.0148821641, 0.0186741565", \
                            "0.0125603736, 0.0126359345, 0.0128825037, 0.0131955156, 0.0142374884, 0.0156700584, 0.0193581141", \
                            "0.0176926301, 0.017745053, 0.0179173387, 0.0181432387, 0.0189132832, 0.0200426103, 0.0231762481", \
                            "0.0328161518, 0.032842306, 0.0329288624, 0.0330498783, 0.0334710554, 0.0341564369, 0.0362720409", \
                            "0.0679508529, 0.067961124, 0.0679954074, 0.0680503621, 0.0682439694, 0.0686155235, 0.0698981051");
                }
                ocv_mean_shift_cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("-0.00101362, -0.00102200864, -0.00104897, -0.000992565447, -0.00081128, -0.00083985, -0.00120159", \
                            "-0.00105717455, -0.00106507638, -0.00109047314, -0.00103419998, -0.000853336838, -0.000881655708, -0.00123924146", \
                            "-0.00115757, -0.00116434973, -0.00118614, -0.00113016971, -0.00095028, -0.00097802, -0.00132603", \
                            "-0.00149707, -0.00150505048, -0.0015307, -0.00147310893, -0.00128801, -0.00131127, -0.0016485", \
                            "-0.00257697, -0.00258533965, -0.00261224, -0.00255440926, -0.00236854, -0.00239624, -0.002721", \
                            "-0.00473154, -0.00474028934, -0.00476841, -0.00471083317, -0.00452578, -0.00455072, -0.004876", \
                            "-0.00913422, -0.00914427213, -0.00917658, -0.00911811091, -0.00893019, -0.00895621, -0.0092811");
                }
                ocv_skewness_cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.291973195, 0.288922419, 0.279747084, 0.281712676, 0.286732073, 0.270994775, 0.158848568", \
                            "0.289430099, 0.28623704, 0.276624355, 0.27837946, 0.283025345, 0.266099944, 0.151724566", \
                            "0.282338831, 0.278860309, 0.268361469, 0.269641195, 0.273434756, 0.2539881, 0.135132228", \
                            "0.253619851, 0.249837025, 0.238332809, 0.238495564, 0.240298758, 0.21623619, 0.0899769359", \
                            "0.17525572, 0.171523831, 0.159836038, 0.154921837, 0.142830547, 0.106837988, -0.0236796939", \
                            "0.185769248, 0.183269492, 0.175239736, 0.168432504, 0.147640015, 0.109824312, 0.000905164274", \
                            "0.234305511, 0.233131764, 0.229341126, 0.225406182, 0.212800881, 0.19184151, 0.136375525");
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
                ocv_sigma_fall_transition ("delay_template_7x7") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.00179975695, 0.00181499966, 0.00187966699, 0.00204818036, 0.00235999522, 0.00430310968, 0.0136412941", \
                            "0.00180036675, 0.00181568256, 0.00188065765, 0.0020476975, 0.00236033451, 0.00430324035, 0.0136417887", \
                            "0.00180177693, 0.00181725975, 0.00188295016, 0.00204660336, 0.00236114153, 0.00430354967, 0.0136429292", \
                            "0.00180243875, 0.00181787148, 0.00188351506, 0.00204553877, 0.00236159323, 0.00430370383, 0.0136436837", \
                            "0.00180397055, 0.00181928645, 0.00188482603, 0.00204310958, 0.00236267019, 0.00430407149, 0.013645424", \
                            "0.0018054553, 0.00182060889, 0.00188588468, 0.0020433697, 0.00236228023, 0.00430357106, 0.0136451633", \
                            "0.00180889195, 0.00182366711, 0.00188833836, 0.00204400717, 0.00236142117, 0.00430243052, 0.0136445627");
                }
                ocv_sigma_fall_transition ("delay_template_7x7") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.00173488228, 0.00177786674, 0.00193169699, 0.00220585302, 0.00246350189, 0.00427483176, 0.0131894541", \
                            "0.001734963, 0.00177776575, 0.00193108485, 0.00220572679, 0.0024637968, 0.00427483094, 0.0131895372", \
                            "0.00173515359, 0.00177753606, 0.00192968283, 0.00220545469, 0.00246450153, 0.00427483716, 0.0131897292", \
                            "0.00173569842, 0.00177815371, 0.00193064873, 0.00220767535, 0.00246539094, 0.00427528208, 0.0131903022", \
                            "0.00173696055, 0.00177958235, 0.00193288403, 0.00221281891, 0.00246747685, 0.00427631997, 0.013191624", \
                            "0.00173712046, 0.00177966281, 0.00193296701, 0.00221308045, 0.00246754478, 0.00427620466, 0.0131915146", \
                            "0.00173750328, 0.00177985819, 0.0019331717, 0.00221372117, 0.00246774117, 0.00427595186, 0.0131912627");
                }
                ocv_std_dev_fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.00176731961, 0.0017964332, 0.00190568199, 0.00212701669, 0.00241174855, 0.00428897072, 0.0134153741", \
                            "0.00176766487, 0.00179672416, 0.00190587125, 0.00212671215, 0.00241206565, 0.00428903565, 0.0134156629", \
                            "0.00176846526, 0.00179739791, 0.00190631649, 0.00212602902, 0.00241282153, 0.00428919341, 0.0134163292", \
                            "0.00176906858, 0.00179801259, 0.00190708189, 0.00212660706, 0.00241349208, 0.00428949295, 0.013416993", \
                            "0.00177046555, 0.0017994344, 0.00190885503, 0.00212796424, 0.00241507352, 0.00429019573, 0.013418524", \
                            "0.00177128788, 0.00180013585, 0.00190942584, 0.00212822507, 0.00241491251, 0.00428988786, 0.013418339", \
                            "0.00177319761, 0.00180176265, 0.00191075503, 0.00212886417, 0.00241458117, 0.00428919119, 0.0134179127");
                }
                ocv_mean_shift_fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("-9.7312e-05, -5.56993797e-05, 7.8045e-05, 0.000236509, 0.00015526, -4.24168809e-05, -0.00067776", \
                            "-9.81056337e-05, -5.68752042e-05, 7.56408012e-05, 0.000237043939, 0.000155193435, -4.2614121e-05, -0.000678377237", \
                            "-9.9935e-05, -5.95855398e-05, 7.0099e-05, 0.000238277, 0.00015504, -4.30687696e-05, -0.0006798", \
                            "-0.000100110487, -5.95766468e-05, 7.07004977e-05, 0.000243204864, 0.000155696564, -4.26326279e-05, -0.000680072308", \
                            "-0.000100515, -5.95561475e-05, 7.2087e-05, 0.000254564, 0.00015721, -4.16272851e-05, -0.0006807", \
                            "-0.000102502257, -6.14191195e-05, 7.06234854e-05, 0.000254566118, 0.000157896826, -4.10495942e-05, -0.000680473075", \
                            "-0.000107083, -6.57133772e-05, 6.725e-05, 0.000254571, 0.00015948, -3.97179834e-05, -0.00067995");
                }
                ocv_skewness_fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.172465392, 0.175416215, 0.184034878, 0.205611926, 0.217676641, 0.142935686, 0.342307398", \
                            "0.17227605, 0.17531705, 0.184360397, 0.206231982, 0.218054834, 0.143089955, 0.342378226", \
                            "0.171835065, 0.175084681, 0.185106973, 0.207648492, 0.218903613, 0.143443709, 0.342541444", \
                            "0.172013466, 0.175305946, 0.185474942, 0.207172908, 0.219198203, 0.143925302, 0.342565025", \
                            "0.172416557, 0.175809446, 0.186315875, 0.206079053, 0.219875182, 0.145036577, 0.342619256", \
                            "0.172213235, 0.175693729, 0.186536028, 0.205803909, 0.219660265, 0.144457348, 0.342615765", \
                            "0.171743338, 0.175425518, 0.187037145, 0.205156324, 0.219153206, 0.143122316, 0.342607665");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_template_7x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0349777, 0.0533548, 0.1124194, 0.171484, 0.551157");
                    values ("0.274821, 0.280472, 0.295427, 0.328886, 0.366442, 0.395465, 0.459638, 0.511438, 0.818017", \
                            "0.280549, 0.2862, 0.301159, 0.334632, 0.372198, 0.40123, 0.465422, 0.517227, 0.82381", \
                            "0.293819, 0.299462, 0.314419, 0.347906, 0.385468, 0.414507, 0.47874, 0.530552, 0.837144", \
                            "0.325326, 0.330967, 0.345925, 0.37941, 0.416951, 0.446004, 0.510267, 0.562083, 0.868692", \
                            "0.400153, 0.405796, 0.42075, 0.454212, 0.491729, 0.520756, 0.585011, 0.636836, 0.943481", \
                            "0.575649, 0.581256, 0.596124, 0.629445, 0.666876, 0.695832, 0.759965, 0.811775, 1.11849", \
                            "0.912984, 0.919901, 0.938351, 0.979351, 1.02428, 1.05715, 1.12345, 1.17542, 1.48149");
                }
                fall_transition ("delay_template_7x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0349777, 0.0533548, 0.1124194, 0.171484, 0.551157");
                    values ("0.0552239, 0.0583653, 0.0667043, 0.0866452, 0.109171, 0.124004, 0.167252, 0.216013, 0.596814", \
                            "0.0552303, 0.0583793, 0.0667177, 0.0866539, 0.109188, 0.124028, 0.167272, 0.216025, 0.596814", \
                            "0.0553055, 0.0583891, 0.0667507, 0.0866658, 0.109256, 0.124061, 0.167332, 0.216038, 0.596822", \
                            "0.0553247, 0.0583891, 0.0667551, 0.0866958, 0.109304, 0.124096, 0.167385, 0.216095, 0.596823", \
                            "0.0553014, 0.0584043, 0.0667654, 0.0866892, 0.109334, 0.124182, 0.167436, 0.216095, 0.596825", \
                            "0.0559314, 0.0589359, 0.067187, 0.0871184, 0.109614, 0.124327, 0.167432, 0.216085, 0.596817", \
                            "0.0832278, 0.0862925, 0.0948794, 0.115657, 0.135587, 0.145646, 0.178206, 0.221837, 0.597444");
                }
            }
        }
    }
}
