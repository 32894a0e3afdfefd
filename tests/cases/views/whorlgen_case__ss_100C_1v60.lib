/* test input for the views tests: xor2_1 at ss_100C_1v60 in the form of whorl char's Liberty, with invented values linear in slew and load */
library ("whorlgen_case__ss_100C_1v60") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_voltage : 1.60;
    nom_temperature : 100.0;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    voltage_map ("VPWR", 1.60);
    voltage_map ("VPB", 1.60);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    operating_conditions ("ss") {
        process : 1.0;
        voltage : 1.60;
        temperature : 100.0;
    }
    default_operating_conditions : "ss";
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    power_lut_template ("energy_3x3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("xor2_1") {
        area : 12.7872;
        cell_footprint : "xor2";
        cell_leakage_power : 0.15485;
        leakage_power () {
            when : "!A&!B";
            value : 0.15390;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.28880;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.08930;
        }
        leakage_power () {
            when : "A&B";
            value : 0.08740;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : primary_ground;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : primary_power;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.00446;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00417;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : output;
            function : "(A&!B) | (!A&B)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_capacitance : 0.05;
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.01237, 0.01282, 0.01412", \
                           "0.01446, 0.01492, 0.01621", \
                           "0.02010, 0.02056, 0.02185");
                }
                fall_power ("energy_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.01529, 0.01461, 0.01267", \
                           "0.01701, 0.01632, 0.01438", \
                           "0.02162, 0.02094, 0.01900");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.01370, 0.01415, 0.01545", \
                           "0.01579, 0.01625, 0.01754", \
                           "0.02143, 0.02189, 0.02318");
                }
                fall_power ("energy_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.01529, 0.01461, 0.01267", \
                           "0.01701, 0.01632, 0.01438", \
                           "0.02162, 0.02094, 0.01900");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.01997, 0.02043, 0.02172", \
                           "0.02206, 0.02252, 0.02381", \
                           "0.02770, 0.02816, 0.02945");
                }
                fall_power ("energy_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.02099, 0.02031, 0.01837", \
                           "0.02270, 0.02202, 0.02008", \
                           "0.02732, 0.02664, 0.02470");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.02130, 0.02176, 0.02305", \
                           "0.02339, 0.02385, 0.02514", \
                           "0.02903, 0.02949, 0.03078");
                }
                fall_power ("energy_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.02099, 0.02031, 0.01837", \
                           "0.02270, 0.02202, 0.02008", \
                           "0.02732, 0.02664, 0.02470");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                when : "!B";
                cell_rise ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.12863, 0.24491, 0.57437", \
                           "0.16853, 0.28481, 0.61427", \
                           "0.27626, 0.39254, 0.72200");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.10545, 0.18753, 0.42009", \
                           "0.13775, 0.21983, 0.45239", \
                           "0.22496, 0.30704, 0.53960");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.11590, 0.33934, 0.97242", \
                           "0.12730, 0.35074, 0.98382", \
                           "0.15808, 0.38152, 1.01460");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.07771, 0.21679, 0.61085", \
                           "0.08721, 0.22629, 0.62035", \
                           "0.11286, 0.25194, 0.64600");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                when : "B";
                cell_rise ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.16967, 0.29279, 0.64163", \
                           "0.20577, 0.32889, 0.67773", \
                           "0.30324, 0.42636, 0.77520");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.09329, 0.17081, 0.39045", \
                           "0.12179, 0.19931, 0.41895", \
                           "0.19874, 0.27626, 0.49590");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.12407, 0.35891, 1.02429", \
                           "0.13737, 0.37221, 1.03759", \
                           "0.17328, 0.40812, 1.07350");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.07372, 0.20824, 0.58938", \
                           "0.08132, 0.21584, 0.59698", \
                           "0.10184, 0.23636, 0.61750");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                when : "!A";
                cell_rise ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.12350, 0.23750, 0.56050", \
                           "0.16150, 0.27550, 0.59850", \
                           "0.26410, 0.37810, 0.70110");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.10032, 0.18012, 0.40622", \
                           "0.13072, 0.21052, 0.43662", \
                           "0.21280, 0.29260, 0.51870");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.11324, 0.33440, 0.96102", \
                           "0.12464, 0.34580, 0.97242", \
                           "0.15542, 0.37658, 1.00320");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.07695, 0.21375, 0.60135", \
                           "0.08645, 0.22325, 0.61085", \
                           "0.11210, 0.24890, 0.63650");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                when : "A";
                cell_rise ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.16074, 0.28158, 0.62396", \
                           "0.19494, 0.31578, 0.65816", \
                           "0.28728, 0.40812, 0.75050");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.08816, 0.16340, 0.37658", \
                           "0.11476, 0.19000, 0.40318", \
                           "0.18658, 0.26182, 0.47500");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.12065, 0.35093, 1.00339", \
                           "0.13395, 0.36423, 1.01669", \
                           "0.16986, 0.40014, 1.05260");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.07106, 0.20330, 0.57798", \
                           "0.07866, 0.21090, 0.58558", \
                           "0.09918, 0.23142, 0.60610");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.12863, 0.24491, 0.57437", \
                           "0.16853, 0.28481, 0.61427", \
                           "0.27626, 0.39254, 0.72200");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.10545, 0.18753, 0.42009", \
                           "0.13775, 0.21983, 0.45239", \
                           "0.22496, 0.30704, 0.53960");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.11590, 0.33934, 0.97242", \
                           "0.12730, 0.35074, 0.98382", \
                           "0.15808, 0.38152, 1.01460");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.07771, 0.21679, 0.61085", \
                           "0.08721, 0.22629, 0.62035", \
                           "0.11286, 0.25194, 0.64600");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.16967, 0.29279, 0.64163", \
                           "0.20577, 0.32889, 0.67773", \
                           "0.30324, 0.42636, 0.77520");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.09329, 0.17081, 0.39045", \
                           "0.12179, 0.19931, 0.41895", \
                           "0.19874, 0.27626, 0.49590");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.12407, 0.35891, 1.02429", \
                           "0.13737, 0.37221, 1.03759", \
                           "0.17328, 0.40812, 1.07350");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.07372, 0.20824, 0.58938", \
                           "0.08132, 0.21584, 0.59698", \
                           "0.10184, 0.23636, 0.61750");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                cell_rise ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.12350, 0.23750, 0.56050", \
                           "0.16150, 0.27550, 0.59850", \
                           "0.26410, 0.37810, 0.70110");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.10032, 0.18012, 0.40622", \
                           "0.13072, 0.21052, 0.43662", \
                           "0.21280, 0.29260, 0.51870");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.11324, 0.33440, 0.96102", \
                           "0.12464, 0.34580, 0.97242", \
                           "0.15542, 0.37658, 1.00320");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.07695, 0.21375, 0.60135", \
                           "0.08645, 0.22325, 0.61085", \
                           "0.11210, 0.24890, 0.63650");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.16074, 0.28158, 0.62396", \
                           "0.19494, 0.31578, 0.65816", \
                           "0.28728, 0.40812, 0.75050");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.08816, 0.16340, 0.37658", \
                           "0.11476, 0.19000, 0.40318", \
                           "0.18658, 0.26182, 0.47500");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.12065, 0.35093, 1.00339", \
                           "0.13395, 0.36423, 1.01669", \
                           "0.16986, 0.40014, 1.05260");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.07106, 0.20330, 0.57798", \
                           "0.07866, 0.21090, 0.58558", \
                           "0.09918, 0.23142, 0.60610");
                }
            }
        }
    }
}
