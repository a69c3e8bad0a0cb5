/* --------------------------------------------------------------------------
   Generated file, written by urvary. Edits are lost on the next run.
   library         urvary_sky130_fd_sc_hd__dfrtp_4__tt_025C_1v80
   date            2026-12-22
   commit          404e34bdbec0
   configuration   dcc738e06f6e17f0
   command         urvary nominal --corner tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4
   sigma samples   400
   sigma seeds     from 1000
   sigma date      2026-12-22
   sigma commit    d47465b7e8af
   sigma command   urvary mc --corner tt_025C_1v80 --samples 400 --seed-base 1000 sky130_fd_sc_hd__dfrtp_4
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
    urvary_sigma_samples : 400;
    urvary_sigma_seed_first : 1000;
    urvary_sigma_seed_last : 1399;
    urvary_statistics_sha256 : "7f778b606b3902e259f2c42eb63e525d3b1b1c7efac595b762a458f41badae10";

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
                    values ("0.0139846423, 0.0140867071, 0.0144167662, 0.0146984912, 0.0156364171, 0.0161161583, 0.0198637029", \
                            "0.0140739519, 0.0141752037, 0.0145027089, 0.0147826287, 0.0157150125, 0.0161962054, 0.0199393021", \
                            "0.0143030856, 0.0144023652, 0.0147236688, 0.0149992026, 0.0159180862, 0.0164018346, 0.0201308035", \
                            "0.0151468066, 0.0152398026, 0.0155413311, 0.0158014307, 0.0166727358, 0.0171560869, 0.0208129864", \
                            "0.0199600966, 0.0200272104, 0.0202463782, 0.0204398978, 0.0211005708, 0.0215417712, 0.0247382413", \
                            "0.0349212977, 0.0349541135, 0.035062318, 0.0351604374, 0.0355051061, 0.0358331049, 0.0380573874", \
                            "0.0740125026, 0.0740214708, 0.0740517089, 0.074079984, 0.0741861113, 0.074404664, 0.0757048061");
                }
                ocv_sigma_cell_rise ("delay_template_7x7") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.0154651923, 0.0155766044, 0.0159367062, 0.0162666393, 0.0173595071, 0.0180671946, 0.0225473696", \
                            "0.0155508514, 0.0156615493, 0.0160194145, 0.016347787, 0.0174358994, 0.0181448768, 0.0226200843", \
                            "0.0157715706, 0.0158805238, 0.0162329188, 0.0165574695, 0.0176338945, 0.0183450548, 0.0228049368", \
                            "0.01654319, 0.0166458473, 0.0169784277, 0.0172885014, 0.0183204241, 0.0190319355, 0.023422153", \
                            "0.0212641416, 0.0213413039, 0.0215927682, 0.0218352209, 0.0226531658, 0.023321192, 0.0272466913", \
                            "0.0363854932, 0.0364281721, 0.0365680769, 0.0367151097, 0.0372169873, 0.0377720668, 0.0407261976", \
                            "0.0758458543, 0.075864258, 0.0759248222, 0.0760019656, 0.0762651563, 0.0767113772, 0.0787432561");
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
                    values ("0.00151420923, 0.00153974506, 0.00162776058, 0.00163267128, 0.00202845643, 0.00505150285, 0.0161025628", \
                            "0.00151343389, 0.00153956871, 0.00162949, 0.00163403263, 0.00202864546, 0.00505156845, 0.0161027221", \
                            "0.0015116707, 0.00153917876, 0.00163352467, 0.0016371999, 0.00202910032, 0.00505172038, 0.0161030897", \
                            "0.00151208502, 0.00153912161, 0.00163193475, 0.0016359275, 0.00202877806, 0.00505170673, 0.0161030133", \
                            "0.00151306176, 0.00153900528, 0.00162831319, 0.00163302186, 0.00202806435, 0.00505167628, 0.0161028373", \
                            "0.00151136841, 0.00153751526, 0.00162744578, 0.00163202285, 0.00202702803, 0.00505125549, 0.0161026848", \
                            "0.00150749744, 0.00153410217, 0.00162549579, 0.00162974942, 0.00202466727, 0.00505028671, 0.0161023337");
                }
                ocv_sigma_rise_transition ("delay_template_7x7") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.0016559749, 0.00169332708, 0.00181932074, 0.00184510023, 0.00230795809, 0.00556174285, 0.0175496628", \
                            "0.00165616005, 0.00169309093, 0.00181771114, 0.00184387423, 0.00230797567, 0.00556184274, 0.0175497818", \
                            "0.00165661087, 0.00169256317, 0.00181404917, 0.0018410775, 0.00230803532, 0.00556207371, 0.0175500564", \
                            "0.00165558488, 0.00169217095, 0.00181567647, 0.00184230853, 0.00230792233, 0.00556180137, 0.0175500556", \
                            "0.0016532416, 0.00169128227, 0.00181947086, 0.00184517349, 0.00230769102, 0.00556117462, 0.017550054", \
                            "0.00165176529, 0.00168953733, 0.00181683162, 0.00184296324, 0.00230724521, 0.00556150671, 0.0175502394", \
                            "0.00164839461, 0.00168553663, 0.00181079746, 0.00183789783, 0.0023062456, 0.00556227338, 0.017550667");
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
                    values ("0.0110814649, 0.0111661773, 0.0114418343, 0.0117522182, 0.0127769445, 0.0143670066, 0.0187027663", \
                            "0.0112235772, 0.0113071884, 0.0115793572, 0.0118860903, 0.0129000736, 0.014476622, 0.0187886014", \
                            "0.0115796352, 0.0116606408, 0.0119245419, 0.0122226212, 0.0132109741, 0.0147543691, 0.0190070482", \
                            "0.0127936206, 0.0128679431, 0.0131105848, 0.0133801109, 0.0142825457, 0.0157226419, 0.0197868401", \
                            "0.018809628, 0.0188618349, 0.0190331805, 0.019211929, 0.0198276417, 0.0208895656, 0.0241392716", \
                            "0.0357614842, 0.0357909433, 0.0358878266, 0.0359705736, 0.0362643825, 0.0368489279, 0.0388455921", \
                            "0.0744604633, 0.0744771877, 0.074532045, 0.0745579958, 0.0746556617, 0.0749343678, 0.0760089673");
                }
                ocv_sigma_cell_fall ("delay_template_7x7") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.0111180883, 0.0111948834, 0.0114450943, 0.0117919295, 0.0129338112, 0.0145183049, 0.0185870146", \
                            "0.0112570851, 0.0113331322, 0.0115809899, 0.0119242008, 0.0130554244, 0.0146264559, 0.0186734498", \
                            "0.0116059619, 0.0116802174, 0.0119224236, 0.0122570416, 0.0133628308, 0.0149008274, 0.0188932799", \
                            "0.0127527806, 0.012819581, 0.0130380465, 0.0133451064, 0.0143681757, 0.0158056885, 0.0196145234", \
                            "0.0186961247, 0.0187405453, 0.0188868655, 0.0191032918, 0.0198401017, 0.0208963673, 0.0238969049", \
                            "0.0357649725, 0.0357863879, 0.0358574183, 0.0359773305, 0.0363905892, 0.0369717546, 0.0387181921", \
                            "0.0749059466, 0.0749137338, 0.0749398666, 0.0750034802, 0.0752221951, 0.0754964695, 0.076321534");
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
                    values ("0.00165470762, 0.0016693529, 0.00173262107, 0.00190058408, 0.00227335651, 0.00435822352, 0.0135864517", \
                            "0.00165513313, 0.00166989235, 0.00173360288, 0.00190054128, 0.00227335363, 0.00435819433, 0.013586967", \
                            "0.00165611836, 0.0016711388, 0.00173587448, 0.00190046293, 0.00227337241, 0.00435813496, 0.0135881555", \
                            "0.00165660154, 0.00167150197, 0.00173599136, 0.00189925048, 0.00227388788, 0.00435822283, 0.0135887402", \
                            "0.0016577227, 0.00167234449, 0.00173627145, 0.00189648624, 0.00227511828, 0.00435843891, 0.0135900892", \
                            "0.00165902195, 0.00167354242, 0.00173741596, 0.00189697074, 0.00227459363, 0.00435784414, 0.0135898185", \
                            "0.00166203109, 0.00167631376, 0.00174006918, 0.00189813738, 0.0022734259, 0.00435648631, 0.0135891951");
                }
                ocv_sigma_fall_transition ("delay_template_7x7") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.00164005995, 0.00167488621, 0.00180301673, 0.00207201425, 0.00240942651, 0.00433578404, 0.013054555", \
                            "0.00164014886, 0.00167473117, 0.00180215379, 0.00207196524, 0.00240962433, 0.00433583003, 0.0130547421", \
                            "0.00164035819, 0.00167437677, 0.00180017315, 0.0020718726, 0.00241010575, 0.00433594393, 0.0130551738", \
                            "0.00164079952, 0.00167483433, 0.00180082228, 0.00207358917, 0.00241052389, 0.00433593722, 0.0130556728", \
                            "0.0016418242, 0.00167589441, 0.00180232928, 0.00207757658, 0.00241152995, 0.00433593531, 0.0130568242", \
                            "0.0016420156, 0.00167600216, 0.00180244038, 0.00207774484, 0.00241148385, 0.00433573653, 0.0130566842", \
                            "0.00164247109, 0.00167626056, 0.00180271151, 0.00207818254, 0.00241141924, 0.00433529148, 0.0130563617");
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
                ocv_sigma_cell_fall ("delay_template_7x9") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0349777, 0.0533548, 0.1124194, 0.171484, 0.551157");
                    values ("0.00976526478, 0.00984520003, 0.0101027377, 0.0109362086, 0.0116957514, 0.0120714572, 0.0122987554, 0.0127857239, 0.017072762", \
                            "0.0098192376, 0.00989902766, 0.0101561009, 0.010988104, 0.0117512611, 0.0121275928, 0.0123540363, 0.0128395378, 0.0171125368", \
                            "0.00994542899, 0.0100248907, 0.0102809146, 0.0111096088, 0.0118813731, 0.0122590814, 0.0124835383, 0.0129656224, 0.0172060752", \
                            "0.010262493, 0.0103418359, 0.0105974802, 0.0114249953, 0.0121981527, 0.0125802038, 0.0127986795, 0.0132693556, 0.0174365843", \
                            "0.0110004933, 0.0110795654, 0.0113343434, 0.0121591554, 0.0129352476, 0.013326571, 0.0135322342, 0.0139783208, 0.0179831019", \
                            "0.0130753074, 0.0131492613, 0.0133875843, 0.0141595827, 0.0149127861, 0.0153080527, 0.0154914461, 0.0158879493, 0.0195367298", \
                            "0.0257133284, 0.0257382967, 0.0258196639, 0.0260925515, 0.0264008491, 0.0264910769, 0.0262460056, 0.0263006944, 0.028816051");
                }
                ocv_sigma_cell_fall ("delay_template_7x9") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0349777, 0.0533548, 0.1124194, 0.171484, 0.551157");
                    values ("0.00960931478, 0.0096920601, 0.00995862943, 0.0108211286, 0.0114953364, 0.0115441355, 0.0120092795, 0.0127340939, 0.0167266553", \
                            "0.00966309799, 0.00974592946, 0.0100127779, 0.0108761989, 0.011551651, 0.0116024229, 0.0120654042, 0.0127874433, 0.0167668607", \
                            "0.00978885232, 0.00987188866, 0.0101394016, 0.0110050221, 0.0116836181, 0.0117388714, 0.0121968508, 0.0129124574, 0.0168613919", \
                            "0.0101233128, 0.0102062412, 0.0104734092, 0.0113379624, 0.0120173362, 0.0120768815, 0.0125289931, 0.0132333052, 0.01711231", \
                            "0.0109014133, 0.0109840958, 0.0112504777, 0.0121125854, 0.0127934759, 0.012862176, 0.0133017367, 0.0139817208, 0.0177058719", \
                            "0.0130324891, 0.013111986, 0.0133681245, 0.0141973827, 0.0148466844, 0.0149147027, 0.0153380244, 0.015974456, 0.0193454132", \
                            "0.0259765634, 0.026006665, 0.0261045305, 0.0264304449, 0.0263361375, 0.0258284802, 0.0260831906, 0.026637661, 0.0288841844");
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
                ocv_sigma_fall_transition ("delay_template_7x9") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0349777, 0.0533548, 0.1124194, 0.171484, 0.551157");
                    values ("0.00184910269, 0.00187777363, 0.00197611005, 0.00230322643, 0.00315486043, 0.00428039784, 0.00492319523, 0.00448010173, 0.0137074078", \
                            "0.00184971495, 0.00187843635, 0.00197698525, 0.00230301131, 0.00315592183, 0.00427755161, 0.00492637881, 0.0044802424, 0.0137073822", \
                            "0.00185114787, 0.00187997766, 0.00197901727, 0.00230252274, 0.00315843427, 0.00427103323, 0.00493374893, 0.00448058951, 0.0137073235", \
                            "0.0018517151, 0.00188048247, 0.00197932172, 0.0023031917, 0.00315634395, 0.00426986974, 0.00493574729, 0.00448215206, 0.0137086636", \
                            "0.00185303796, 0.00188165639, 0.00198004081, 0.00230476355, 0.00315155628, 0.00426720956, 0.00494036813, 0.00448577197, 0.0137117536", \
                            "0.00124905268, 0.00131681849, 0.0015483453, 0.00204254723, 0.00311996043, 0.0043095087, 0.00497677126, 0.00449406924, 0.0137116361", \
                            "0.00126978688, 0.00123466569, 0.00114893966, 0.00182803009, 0.00583722874, 0.00801208247, 0.00787438879, 0.00554708957, 0.0136201745");
                }
                ocv_sigma_fall_transition ("delay_template_7x9") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0349777, 0.0533548, 0.1124194, 0.171484, 0.551157");
                    values ("0.00189718802, 0.00193616009, 0.00206760472, 0.00236026943, 0.00277020293, 0.00418530784, 0.00520142356, 0.00486011673, 0.0131541178", \
                            "0.00189808187, 0.00193662082, 0.00206672367, 0.00236036248, 0.00276434552, 0.00418396536, 0.00520068083, 0.00486298202, 0.013154483", \
                            "0.00190016387, 0.00193769652, 0.00206470743, 0.00236058424, 0.00275090977, 0.00418091323, 0.00519900059, 0.00486960951, 0.0131553252", \
                            "0.00190206112, 0.00193973036, 0.00206718051, 0.00235960105, 0.00274951449, 0.00417844619, 0.00520047098, 0.00487197184, 0.0131558231", \
                            "0.0019064498, 0.00194442881, 0.00207289848, 0.00235736455, 0.00274632894, 0.00417278123, 0.00520387479, 0.0048774353, 0.0131569719", \
                            "0.00141134518, 0.00148289422, 0.00172658047, 0.00213849739, 0.00273475276, 0.00424913536, 0.00525589959, 0.00487678424, 0.0131582327", \
                            "0.00123310188, 0.00123546508, 0.00127021516, 0.00160525676, 0.00493937207, 0.0077534258, 0.00845948879, 0.00637247457, 0.0130874795");
                }
            }
        }
    }
}
