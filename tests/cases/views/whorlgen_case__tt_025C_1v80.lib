/* test input for the views tests: xor2_1 at tt_025C_1v80 in the form of whorl char's Liberty, with invented values linear in slew and load */
library ("whorlgen_case__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_voltage : 1.80;
    nom_temperature : 25.0;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    voltage_map ("VPWR", 1.80);
    voltage_map ("VPB", 1.80);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    operating_conditions ("tt") {
        process : 1.0;
        voltage : 1.80;
        temperature : 25.0;
    }
    default_operating_conditions : "tt";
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
        cell_leakage_power : 0.08150;
        leakage_power () {
            when : "!A&!B";
            value : 0.08100;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.15200;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.04700;
        }
        leakage_power () {
            when : "A&B";
            value : 0.04600;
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
            capacitance : 0.00460;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00430;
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
                    values("0.00651, 0.00675, 0.00743", \
                           "0.00761, 0.00785, 0.00853", \
                           "0.01058, 0.01082, 0.01150");
                }
                fall_power ("energy_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.00805, 0.00769, 0.00667", \
                           "0.00895, 0.00859, 0.00757", \
                           "0.01138, 0.01102, 0.01000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.00721, 0.00745, 0.00813", \
                           "0.00831, 0.00855, 0.00923", \
                           "0.01128, 0.01152, 0.01220");
                }
                fall_power ("energy_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.00805, 0.00769, 0.00667", \
                           "0.00895, 0.00859, 0.00757", \
                           "0.01138, 0.01102, 0.01000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.01051, 0.01075, 0.01143", \
                           "0.01161, 0.01185, 0.01253", \
                           "0.01458, 0.01482, 0.01550");
                }
                fall_power ("energy_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.01105, 0.01069, 0.00967", \
                           "0.01195, 0.01159, 0.01057", \
                           "0.01438, 0.01402, 0.01300");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.01121, 0.01145, 0.01213", \
                           "0.01231, 0.01255, 0.01323", \
                           "0.01528, 0.01552, 0.01620");
                }
                fall_power ("energy_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.01105, 0.01069, 0.00967", \
                           "0.01195, 0.01159, 0.01057", \
                           "0.01438, 0.01402, 0.01300");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                when : "!B";
                cell_rise ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.06770, 0.12890, 0.30230", \
                           "0.08870, 0.14990, 0.32330", \
                           "0.14540, 0.20660, 0.38000");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.05550, 0.09870, 0.22110", \
                           "0.07250, 0.11570, 0.23810", \
                           "0.11840, 0.16160, 0.28400");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.06100, 0.17860, 0.51180", \
                           "0.06700, 0.18460, 0.51780", \
                           "0.08320, 0.20080, 0.53400");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.04090, 0.11410, 0.32150", \
                           "0.04590, 0.11910, 0.32650", \
                           "0.05940, 0.13260, 0.34000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                when : "B";
                cell_rise ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.08930, 0.15410, 0.33770", \
                           "0.10830, 0.17310, 0.35670", \
                           "0.15960, 0.22440, 0.40800");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.04910, 0.08990, 0.20550", \
                           "0.06410, 0.10490, 0.22050", \
                           "0.10460, 0.14540, 0.26100");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.06530, 0.18890, 0.53910", \
                           "0.07230, 0.19590, 0.54610", \
                           "0.09120, 0.21480, 0.56500");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.03880, 0.10960, 0.31020", \
                           "0.04280, 0.11360, 0.31420", \
                           "0.05360, 0.12440, 0.32500");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                when : "!A";
                cell_rise ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.06500, 0.12500, 0.29500", \
                           "0.08500, 0.14500, 0.31500", \
                           "0.13900, 0.19900, 0.36900");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.05280, 0.09480, 0.21380", \
                           "0.06880, 0.11080, 0.22980", \
                           "0.11200, 0.15400, 0.27300");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.05960, 0.17600, 0.50580", \
                           "0.06560, 0.18200, 0.51180", \
                           "0.08180, 0.19820, 0.52800");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.04050, 0.11250, 0.31650", \
                           "0.04550, 0.11750, 0.32150", \
                           "0.05900, 0.13100, 0.33500");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                when : "A";
                cell_rise ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.08460, 0.14820, 0.32840", \
                           "0.10260, 0.16620, 0.34640", \
                           "0.15120, 0.21480, 0.39500");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.04640, 0.08600, 0.19820", \
                           "0.06040, 0.10000, 0.21220", \
                           "0.09820, 0.13780, 0.25000");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.06350, 0.18470, 0.52810", \
                           "0.07050, 0.19170, 0.53510", \
                           "0.08940, 0.21060, 0.55400");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.03740, 0.10700, 0.30420", \
                           "0.04140, 0.11100, 0.30820", \
                           "0.05220, 0.12180, 0.31900");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.06770, 0.12890, 0.30230", \
                           "0.08870, 0.14990, 0.32330", \
                           "0.14540, 0.20660, 0.38000");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.05550, 0.09870, 0.22110", \
                           "0.07250, 0.11570, 0.23810", \
                           "0.11840, 0.16160, 0.28400");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.06100, 0.17860, 0.51180", \
                           "0.06700, 0.18460, 0.51780", \
                           "0.08320, 0.20080, 0.53400");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.04090, 0.11410, 0.32150", \
                           "0.04590, 0.11910, 0.32650", \
                           "0.05940, 0.13260, 0.34000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.08930, 0.15410, 0.33770", \
                           "0.10830, 0.17310, 0.35670", \
                           "0.15960, 0.22440, 0.40800");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.04910, 0.08990, 0.20550", \
                           "0.06410, 0.10490, 0.22050", \
                           "0.10460, 0.14540, 0.26100");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.06530, 0.18890, 0.53910", \
                           "0.07230, 0.19590, 0.54610", \
                           "0.09120, 0.21480, 0.56500");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.03880, 0.10960, 0.31020", \
                           "0.04280, 0.11360, 0.31420", \
                           "0.05360, 0.12440, 0.32500");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                cell_rise ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.06500, 0.12500, 0.29500", \
                           "0.08500, 0.14500, 0.31500", \
                           "0.13900, 0.19900, 0.36900");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.05280, 0.09480, 0.21380", \
                           "0.06880, 0.11080, 0.22980", \
                           "0.11200, 0.15400, 0.27300");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.05960, 0.17600, 0.50580", \
                           "0.06560, 0.18200, 0.51180", \
                           "0.08180, 0.19820, 0.52800");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.04050, 0.11250, 0.31650", \
                           "0.04550, 0.11750, 0.32150", \
                           "0.05900, 0.13100, 0.33500");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.08460, 0.14820, 0.32840", \
                           "0.10260, 0.16620, 0.34640", \
                           "0.15120, 0.21480, 0.39500");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.04640, 0.08600, 0.19820", \
                           "0.06040, 0.10000, 0.21220", \
                           "0.09820, 0.13780, 0.25000");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.06350, 0.18470, 0.52810", \
                           "0.07050, 0.19170, 0.53510", \
                           "0.08940, 0.21060, 0.55400");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.03000, 0.13000, 0.40000");
                    index_2("0.00400, 0.01600, 0.05000");
                    values("0.03740, 0.10700, 0.30420", \
                           "0.04140, 0.11100, 0.30820", \
                           "0.05220, 0.12180, 0.31900");
                }
            }
        }
    }
}
