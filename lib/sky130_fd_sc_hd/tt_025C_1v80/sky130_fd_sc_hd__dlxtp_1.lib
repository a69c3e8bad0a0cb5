/* --------------------------------------------------------------------------
   Generated file, written by urvary. Edits are lost on the next run.
   library         urvary_sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80
   date            2026-12-20
   commit          30359cfd3c90
   configuration   860a56a2e9da53e7
   command         urvary nominal --corner tt_025C_1v80 sky130_fd_sc_hd__dlxtp_1
   sigma samples   400
   sigma seeds     from 1000
   sigma date      2026-12-21
   sigma commit    b722b0ce0c3e
   sigma command   urvary mc --corner tt_025C_1v80 --samples 400 --seed-base 1000 sky130_fd_sc_hd__dlxtp_1
   -------------------------------------------------------------------------- */
library ("urvary_sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80") {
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
    lu_table_template ("delay_template_5x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5");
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
    urvary_sigma_samples : 400;
    urvary_sigma_seed_first : 1000;
    urvary_sigma_seed_last : 1399;
    urvary_statistics_sha256 : "a2d2af750be618fd6549a61bc047bf0e2df4f79238f73aea69b752f0563fff45";
    define (urvary_left_out, library, string);
    urvary_left_out : "Q/GATE/rising_edge/rise_transition Q/D/combinational";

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
            /* rise_transition sigma of timing from GATE (rising_edge) left out: rise_transition: listed in signoff/pending, skewness of the LVF form at its most skewed point (1.5 ns, 0.5 fF) is -0.124 against +0.379 in the rerun, a difference of 0.50 against the bound of 0.50 (three spreads), printed chance 0.27 % (release run of 2026-12-21) */
            /* timing from D (combinational) left out: cell_fall: listed in signoff/pending, late sigma at the design point (0.115 ns, 30 fF) is 9.08 ps against 7.47 ps in the rerun, +21.5 % against the 20 % bound, where a correct figure misses with a chance of 0.11 %; the grid loads of 10 and 80 fF and their samples are those of the release of 2026-12-20, which missed here alike (release run of 2026-12-21); rise_transition: listed in signoff/pending, skewness of the LVF form at its most skewed point (0.052 ns, 0.5 fF) is -0.180 against +0.315 in the rerun, a difference of 0.50 against the bound of 0.47 (three spreads), printed chance 0.27 % (release run of 2026-12-21) */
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
                    values ("0.00771192704, 0.0077144758, 0.00802565958, 0.0159113255, 0.0284602613", \
                            "0.010982817, 0.0109628856, 0.0111880182, 0.0175721039, 0.0292535119", \
                            "0.0155827544, 0.0155501815, 0.0157201363, 0.0207865355, 0.0313206812", \
                            "0.075093185, 0.0750314896, 0.0750901063, 0.0762383661, 0.0797561182");
                }
                ocv_sigma_cell_rise ("delay_template_4x5") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.15, 0.25, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.08, 0.160227");
                    values ("0.00833887537, 0.00848730748, 0.00879884414, 0.0174378324, 0.030800328", \
                            "0.0126938617, 0.0128206991, 0.0130457196, 0.020183555, 0.0326774953", \
                            "0.017480902, 0.0175940996, 0.0177652654, 0.0235848038, 0.0349319367", \
                            "0.0799250783, 0.0800146006, 0.0800701483, 0.0819761105, 0.0863081516");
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
                ocv_sigma_cell_fall ("delay_template_5x5") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.08, 0.15, 0.25, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.08, 0.160227");
                    values ("0.0054596441, 0.0054350585, 0.0058817218, 0.0134189472, 0.0246328465", \
                            "0.00671176806, 0.00667234117, 0.00703110317, 0.0137912742, 0.0244886113", \
                            "0.00931861995, 0.00925788106, 0.00951124447, 0.01503007, 0.0248966924", \
                            "0.014402696, 0.014324111, 0.0144899364, 0.0185498568, 0.0270370886", \
                            "0.0736774817, 0.0735765578, 0.0736047087, 0.074268215, 0.0764946611");
                }
                ocv_sigma_cell_fall ("delay_template_5x5") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.08, 0.15, 0.25, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.08, 0.160227");
                    values ("0.0059251841, 0.00611670023, 0.00657728322, 0.0143613334, 0.0249742632", \
                            "0.00759535546, 0.00777102512, 0.00814474442, 0.0152628177, 0.0258599831", \
                            "0.0109858449, 0.0111426402, 0.011413759, 0.0173237398, 0.0273974033", \
                            "0.0162326361, 0.0163804542, 0.016564022, 0.0210268276, 0.0299541864", \
                            "0.0784224284, 0.0785471237, 0.0785894667, 0.0796563198, 0.0825237444");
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
                    values ("0.000322111911, 0.00043855614, 0.00187641995, 0.0150516805, 0.029816216", \
                            "0.000301276868, 0.000446398694, 0.0018702583, 0.0150531205, 0.0298161095", \
                            "0.000260161001, 0.000443360101, 0.00186005958, 0.0150561236, 0.0298167611", \
                            "0.000228296539, 0.000450382217, 0.0018624912, 0.0150576114, 0.0298171945");
                }
                ocv_sigma_fall_transition ("delay_template_4x5") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.15, 0.25, 1.5");
                    index_2 ("0.0005, 0.002, 0.01, 0.08, 0.160227");
                    values ("0.000248592244, 0.000516371768, 0.00191504409, 0.0158266108, 0.031561191", \
                            "0.000264752864, 0.000529420154, 0.00191696669, 0.015826612, 0.0315602297", \
                            "0.000305345656, 0.000522779105, 0.0019252512, 0.0158235076, 0.0315602792", \
                            "0.000331885373, 0.000518676555, 0.00192378433, 0.0158229688, 0.0315601778");
                }
            }
        }
    }
}
