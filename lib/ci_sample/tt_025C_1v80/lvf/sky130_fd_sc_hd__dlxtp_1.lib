/* --------------------------------------------------------------------------
   Generated file, written by urvary. Edits are lost on the next run.
   library         urvary_sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80__lvf
   date            2026-12-21
   commit          f50012b06a8c
   configuration   860a56a2e9da53e7
   command         urvary nominal --corner tt_025C_1v80 sky130_fd_sc_hd__dlxtp_1
   sigma samples   100
   sigma seeds     from 1000
   sigma date      2026-12-21
   sigma commit    f50012b06a8c
   sigma command   urvary mc --corner tt_025C_1v80 --samples 100 --seed-base 1000 --arcs GATE --no-refine sky130_fd_sc_hd__dlxtp_1
   sigma arcs      GATE; other arcs nominal only
   -------------------------------------------------------------------------- */
library ("urvary_sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80__lvf") {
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
    lu_table_template ("delay_template_4x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3, 4, 5");
    }
    lu_table_template ("delay_template_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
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
    urvary_statistics_sha256 : "3b4445fce053d8a2fbdea99d906746913785aad41b981493452f53bb3e7de538";
    define (urvary_left_out, library, string);
    urvary_left_out : "Q/GATE/rising_edge/rise_transition";

    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        cell_footprint : "sky130_fd_sc_hd__dlxtp";
        latch ("IQ", "IQ_N") {
            enable : "GATE";
            data_in : "D";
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

        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.00204483333;
            rise_capacitance : 0.00204557778;
            fall_capacitance : 0.00204408889;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }

        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.00197998889;
            rise_capacitance : 0.00198113333;
            fall_capacitance : 0.00197884444;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }

        pin ("Q") {
            direction : "output";
            max_capacitance : 0.160227;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            /* rise_transition sigma of timing from GATE (rising_edge) left out: rise_transition: listed in signoff/pending, skewness of the LVF form at its most skewed point (1.5 ns, 0.5 fF) is -0.124 against +0.378 in the rerun, a difference of 0.503 against the bound of 0.500 (three spreads), printed chance 0.27 % (release run of 2026-12-21) */
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.0234143, 0.0612504, 0.160227");
                    values ("0.283471, 0.29072, 0.307787, 0.349789, 0.45754, 0.736804, 1.4655", \
                            "0.288228, 0.295476, 0.312531, 0.354544, 0.462289, 0.741554, 1.47025", \
                            "0.298868, 0.306117, 0.323179, 0.365186, 0.472934, 0.752198, 1.48089", \
                            "0.321759, 0.329009, 0.346074, 0.38808, 0.495828, 0.775092, 1.50379", \
                            "0.357987, 0.365248, 0.382293, 0.42431, 0.532056, 0.811322, 1.54002", \
                            "0.404764, 0.412035, 0.42909, 0.471097, 0.578842, 0.85811, 1.58681", \
                            "0.453427, 0.460688, 0.477743, 0.519759, 0.62749, 0.906763, 1.63547");
                }
                ocv_sigma_cell_rise ("delay_template_4x5") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.15, 0.25, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.08, 0.160227");
                    values ("0.00804234774, 0.00802250605, 0.00817058823, 0.0152885384, 0.0277948908", \
                            "0.0111460576, 0.011112059, 0.011215284, 0.0168658059, 0.028412168", \
                            "0.0155750282, 0.0155324622, 0.0156097983, 0.0200245013, 0.0303431283", \
                            "0.0734760662, 0.0734124968, 0.073439695, 0.0743039103, 0.0775289865");
                }
                ocv_sigma_cell_rise ("delay_template_4x5") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.15, 0.25, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.08, 0.160227");
                    values ("0.00888746774, 0.00900816773, 0.00911033945, 0.0165712854, 0.0294266241", \
                            "0.0132983906, 0.0134057125, 0.0134627338, 0.0194565304, 0.0313510514", \
                            "0.0181253608, 0.0182225786, 0.0182552873, 0.0230124912, 0.0336797171", \
                            "0.0813453795, 0.0814270245, 0.0814055536, 0.0826170547, 0.0861917199");
                }
                ocv_std_dev_cell_rise ("delay_template_4x5") {
                    index_1 ("0.01, 0.15, 0.25, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.08, 0.160227");
                    values ("0.00846490774, 0.00851533689, 0.00864046384, 0.0159299119, 0.0286107574", \
                            "0.0122222241, 0.0122588857, 0.0123390089, 0.0181611681, 0.0298816097", \
                            "0.0168501945, 0.0168775204, 0.0169325428, 0.0215184963, 0.0320114227", \
                            "0.0774107229, 0.0774197606, 0.0774226243, 0.0784604825, 0.0818603532");
                }
                ocv_mean_shift_cell_rise ("delay_template_4x5") {
                    index_1 ("0.01, 0.15, 0.25, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.08, 0.160227");
                    values ("0.00126768, 0.00147849252, 0.00140962684, 0.00192412046, 0.0024476", \
                            "0.00322849954, 0.00344048027, 0.0033711746, 0.00388608671, 0.00440832511", \
                            "0.00382549897, 0.00403517458, 0.00396823354, 0.00448198486, 0.00500488327", \
                            "0.01180397, 0.0120217915, 0.0119487879, 0.0124697167, 0.0129941");
                }
                ocv_skewness_cell_rise ("delay_template_4x5") {
                    index_1 ("0.01, 0.15, 0.25, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.08, 0.160227");
                    values ("-0.00467962958, -0.00109806411, 0.00614112168, -0.145486435, -0.19675433", \
                            "-0.0324368496, -0.0241978012, 0.0363026826, 0.077693953, -0.0887844855", \
                            "0.0471541596, 0.0538611954, 0.103914565, 0.21429526, 0.0241514464", \
                            "0.215830476, 0.217031872, 0.225279373, 0.286915462, 0.31969809");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.0234143, 0.0612504, 0.160227");
                    values ("0.0260211, 0.0334713, 0.0537296, 0.110126, 0.261232, 0.657701, 1.6957", \
                            "0.0259437, 0.0334787, 0.0536689, 0.110107, 0.261236, 0.657697, 1.6957", \
                            "0.0259701, 0.0334898, 0.0537077, 0.110111, 0.261234, 0.657699, 1.6957", \
                            "0.0259767, 0.0334912, 0.0537147, 0.110115, 0.261237, 0.657703, 1.6957", \
                            "0.0261493, 0.033353, 0.0536827, 0.11014, 0.261239, 0.657702, 1.6957", \
                            "0.0262038, 0.0333948, 0.0537189, 0.110151, 0.261238, 0.657709, 1.6957", \
                            "0.0261073, 0.0334886, 0.0536897, 0.110137, 0.261239, 0.657695, 1.6957");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.0234143, 0.0612504, 0.160227");
                    values ("0.259133, 0.264354, 0.275318, 0.297622, 0.346713, 0.46867, 0.786375", \
                            "0.263845, 0.269066, 0.28002, 0.302338, 0.351426, 0.473385, 0.791104", \
                            "0.274695, 0.279919, 0.290879, 0.313189, 0.362279, 0.484239, 0.801986", \
                            "0.298074, 0.303298, 0.314262, 0.336563, 0.385655, 0.507616, 0.825409", \
                            "0.333685, 0.338898, 0.349839, 0.372156, 0.421248, 0.543208, 0.861051", \
                            "0.378135, 0.383362, 0.394326, 0.416638, 0.465729, 0.587693, 0.905555", \
                            "0.418837, 0.424058, 0.435007, 0.457331, 0.506424, 0.628386, 0.946251");
                }
                ocv_sigma_cell_fall ("delay_template_4x5") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.15, 0.25, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.08, 0.160227");
                    values ("0.00562874615, 0.00559068749, 0.00590501044, 0.0119345798, 0.0217931937", \
                            "0.00935264173, 0.0092882891, 0.00947759401, 0.013780729, 0.0222274292", \
                            "0.0142795202, 0.014201203, 0.0143326002, 0.0174451709, 0.0245547795", \
                            "0.0719979166, 0.0719060335, 0.0719357154, 0.0723332879, 0.0740076643");
                }
                ocv_sigma_cell_fall ("delay_template_4x5") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.15, 0.25, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.08, 0.160227");
                    values ("0.00647725948, 0.00666153589, 0.00704103853, 0.0139152643, 0.0238807737", \
                            "0.011623865, 0.0117833883, 0.0120417302, 0.0173328705, 0.0266914401", \
                            "0.0169356153, 0.0170896895, 0.0172890758, 0.0214013984, 0.0296547856", \
                            "0.0799884433, 0.0801273027, 0.0802223667, 0.0816199927, 0.0846376109");
                }
                ocv_std_dev_cell_fall ("delay_template_4x5") {
                    index_1 ("0.01, 0.15, 0.25, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.08, 0.160227");
                    values ("0.00605300282, 0.00612611169, 0.00647302448, 0.0129249221, 0.0228369837", \
                            "0.0104882534, 0.0105358387, 0.0107596621, 0.0155567997, 0.0244594346", \
                            "0.0156075677, 0.0156454462, 0.015810838, 0.0194232847, 0.0271047826", \
                            "0.0759931799, 0.0760166681, 0.0760790411, 0.0769766403, 0.0793226376");
                }
                ocv_mean_shift_cell_fall ("delay_template_4x5") {
                    index_1 ("0.01, 0.15, 0.25, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.08, 0.160227");
                    values ("0.00127277, 0.0016062726, 0.00170404213, 0.00297102675, 0.00313137", \
                            "0.00340683492, 0.00374264874, 0.00384620434, 0.00532821232, 0.00669601632", \
                            "0.00398414261, 0.00433272986, 0.0044347135, 0.00593434124, 0.00765000925", \
                            "0.01198579, 0.0123319039, 0.012429977, 0.0139300572, 0.01594492");
                }
                ocv_skewness_cell_fall ("delay_template_4x5") {
                    index_1 ("0.01, 0.15, 0.25, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.08, 0.160227");
                    values ("0.0529721267, 0.034621292, -0.0491437701, 0.0943611771, 0.288841531", \
                            "0.12418418, 0.121244493, 0.101198373, 0.0509834347, 0.191765206", \
                            "0.143238606, 0.142515383, 0.1377987, 0.0731501307, 0.133149406", \
                            "0.216511919, 0.216707718, 0.217850656, 0.218891974, 0.204208697");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.0234143, 0.0612504, 0.160227");
                    values ("0.0183359, 0.0218417, 0.0304442, 0.0519619, 0.109262, 0.266467, 0.684174", \
                            "0.0182083, 0.0218724, 0.030523, 0.0519429, 0.109264, 0.266479, 0.684175", \
                            "0.0183263, 0.021866, 0.0304807, 0.051954, 0.109266, 0.266472, 0.684175", \
                            "0.0183356, 0.0218275, 0.0304236, 0.0519654, 0.109259, 0.266466, 0.684176", \
                            "0.0181344, 0.0218131, 0.0305067, 0.05191, 0.109238, 0.266485, 0.684177", \
                            "0.0183399, 0.0218763, 0.030487, 0.051958, 0.109267, 0.266469, 0.684183", \
                            "0.0181157, 0.0218382, 0.0305417, 0.0519403, 0.109255, 0.266485, 0.68418");
                }
                ocv_sigma_fall_transition ("delay_template_4x5") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.15, 0.25, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.08, 0.160227");
                    values ("0.000314395993, 0.000395902117, 0.00167816574, 0.0134154685, 0.026563014", \
                            "0.000287139551, 0.000417219677, 0.0016637091, 0.0134172125, 0.0265633976", \
                            "0.000257137064, 0.000398265518, 0.00166014729, 0.0134194889, 0.0265635265", \
                            "0.000225669976, 0.000418665339, 0.00166479761, 0.0134205536, 0.0265635621");
                }
                ocv_sigma_fall_transition ("delay_template_4x5") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.15, 0.25, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.08, 0.160227");
                    values ("0.000243913993, 0.000488950412, 0.00182166988, 0.0151286954, 0.030174994", \
                            "0.000257590381, 0.00051304047, 0.00181480883, 0.0151287373, 0.0301747695", \
                            "0.000295376719, 0.000494724856, 0.00182793358, 0.0151250645, 0.0301748212", \
                            "0.000331823309, 0.000495736177, 0.0018279689, 0.0151235627, 0.0301738688");
                }
                ocv_std_dev_fall_transition ("delay_template_4x5") {
                    index_1 ("0.01, 0.15, 0.25, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.08, 0.160227");
                    values ("0.000279154993, 0.000442426265, 0.00174991781, 0.014272082, 0.028369004", \
                            "0.000272364966, 0.000465130074, 0.00173925896, 0.0142729749, 0.0283690835", \
                            "0.000276256892, 0.000446495187, 0.00174404044, 0.0142722767, 0.0283691738", \
                            "0.000278746643, 0.000457200758, 0.00174638325, 0.0142720581, 0.0283687154");
                }
                ocv_mean_shift_fall_transition ("delay_template_4x5") {
                    index_1 ("0.01, 0.15, 0.25, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.08, 0.160227");
                    values ("-0.000105723, 0.000139572442, 0.000215256215, 0.00256984044, 0.00541797", \
                            "-4.43237561e-05, 0.000143731189, 0.000226649594, 0.0025672873, 0.00541705779", \
                            "5.73594824e-05, 0.000144689006, 0.000251679429, 0.00255836351, 0.00541694215", \
                            "0.00015923, 0.000115606257, 0.000244756945, 0.00255451365, 0.00541546");
                }
                ocv_skewness_fall_transition ("delay_template_4x5") {
                    index_1 ("0.01, 0.15, 0.25, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.08, 0.160227");
                    values ("0.0911137524, 0.374223357, 0.544130868, 0.470482193, 0.468984166", \
                            "-0.0406321329, 0.367079043, 0.539712727, 0.470469051, 0.46879711", \
                            "-0.0329985039, 0.59171783, 0.52411204, 0.470804244, 0.468875281", \
                            "0.170519076, 0.35458863, 0.53746656, 0.470645133, 0.468868449");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.0234143, 0.0612504, 0.160227");
                    values ("0.310383, 0.317649, 0.334692, 0.376691, 0.484432, 0.763703, 1.49241", \
                            "0.314875, 0.322135, 0.339192, 0.381182, 0.488926, 0.768196, 1.4969", \
                            "0.325175, 0.332438, 0.349492, 0.391481, 0.499227, 0.778496, 1.5072", \
                            "0.343996, 0.351263, 0.368306, 0.410304, 0.518046, 0.797315, 1.52602", \
                            "0.368366, 0.37562, 0.392656, 0.43467, 0.542403, 0.821675, 1.55038", \
                            "0.392991, 0.400242, 0.417306, 0.459298, 0.56704, 0.846309, 1.57502", \
                            "0.400853, 0.408115, 0.425171, 0.467161, 0.574906, 0.854174, 1.58289");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.0234143, 0.0612504, 0.160227");
                    values ("0.026208, 0.03339, 0.0537057, 0.110147, 0.26123, 0.657703, 1.6957", \
                            "0.0261235, 0.0334461, 0.0537445, 0.110138, 0.261227, 0.657704, 1.6957", \
                            "0.0261638, 0.0334221, 0.0537449, 0.110142, 0.261225, 0.657703, 1.6957", \
                            "0.0262151, 0.033397, 0.0537126, 0.110147, 0.261233, 0.657707, 1.69571", \
                            "0.0261349, 0.0334201, 0.0536722, 0.110134, 0.261241, 0.6577, 1.6957", \
                            "0.0260826, 0.0334879, 0.0537428, 0.110132, 0.261231, 0.657714, 1.69571", \
                            "0.0261664, 0.0334325, 0.0537495, 0.110143, 0.26123, 0.657712, 1.69571");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.0234143, 0.0612504, 0.160227");
                    values ("0.210577, 0.215798, 0.226757, 0.249119, 0.29831, 0.420345, 0.738007", \
                            "0.215518, 0.220726, 0.231699, 0.254036, 0.303221, 0.425263, 0.742938", \
                            "0.228564, 0.23375, 0.244679, 0.267022, 0.31619, 0.43824, 0.755948", \
                            "0.260447, 0.265617, 0.276522, 0.298841, 0.347992, 0.470043, 0.787823", \
                            "0.32307, 0.328233, 0.339126, 0.361427, 0.410562, 0.532613, 0.850509", \
                            "0.425166, 0.430332, 0.441212, 0.463517, 0.512645, 0.634684, 0.952661", \
                            "0.592441, 0.597615, 0.608515, 0.630825, 0.679959, 0.801989, 1.11997");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.0234143, 0.0612504, 0.160227");
                    values ("0.0179183, 0.0214386, 0.03021, 0.0518579, 0.1092, 0.266478, 0.684181", \
                            "0.0179952, 0.0215562, 0.0302253, 0.0518831, 0.109224, 0.266473, 0.684183", \
                            "0.0177977, 0.0216171, 0.0303704, 0.0518556, 0.109233, 0.266477, 0.684177", \
                            "0.0178536, 0.0215369, 0.0303385, 0.0518146, 0.109208, 0.26648, 0.68418", \
                            "0.0179043, 0.021514, 0.0302841, 0.0518426, 0.109194, 0.266481, 0.68418", \
                            "0.0179442, 0.0215009, 0.0303956, 0.0518782, 0.109195, 0.266483, 0.684186", \
                            "0.0180058, 0.0215744, 0.0303154, 0.0519217, 0.109231, 0.266484, 0.684184");
                }
            }
        }
    }
}
