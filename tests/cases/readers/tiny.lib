/* ---------------------------------------------------------------------------
   tiny.lib
   Made-up three-cell library for the readers check
   --------------------------------------------------------------------------- */

library ("yoke_tiny") {
    technology ("cmos");
    delay_model                    : "table_lookup";
    time_unit                      : "1ns";
    voltage_unit                   : "1V";
    current_unit                   : "1mA";
    pulling_resistance_unit        : "1kohm";
    leakage_power_unit             : "1nW";
    capacitive_load_unit (1.0, "pf");
    default_max_transition         : 1.5;
    default_fanout_load            : 1.0;
    default_input_pin_cap          : 0.0;
    default_output_pin_cap         : 0.0;
    default_inout_pin_cap          : 0.0;
    default_cell_leakage_power     : 0.0;
    default_leakage_power_density  : 0.0;
    input_threshold_pct_rise       : 50.0;
    input_threshold_pct_fall       : 50.0;
    output_threshold_pct_rise      : 50.0;
    output_threshold_pct_fall      : 50.0;
    slew_lower_threshold_pct_rise  : 20.0;
    slew_lower_threshold_pct_fall  : 20.0;
    slew_upper_threshold_pct_rise  : 80.0;
    slew_upper_threshold_pct_fall  : 80.0;
    slew_derate_from_library       : 1.0;
    nom_process                    : 1.0;
    nom_temperature                : 25.0;
    nom_voltage                    : 1.8;
    default_operating_conditions   : "tt_025C_1v80";

    operating_conditions ("tt_025C_1v80") {
        process     : 1.0;
        temperature : 25.0;
        voltage     : 1.8;
        tree_type   : "balanced_tree";
    }

    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB",  1.8);
    voltage_map ("VNB",  0.0);

    /* Tables are 3x3 because ABC takes each pin's load slope between the
       first and the second-last load. In a 2x2 table these coincide, and
       ABC aborts on the undefined slope. */
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pg_pin ("VPWR") {
            pg_type      : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type      : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type      : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type      : "pwell";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction          : "input";
            capacitance        : 0.00232;
            rise_capacitance   : 0.00244;
            fall_capacitance   : 0.00220;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction          : "output";
            function           : "!A";
            max_capacitance    : 0.080;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin   : "A";
                timing_sense  : "negative_unate";
                timing_type   : "combinational";
                cell_rise ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0360, 0.0904, 0.2536", \
                            "0.0860, 0.1454, 0.3237", \
                            "0.2272, 0.3008, 0.5218");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0280, 0.0663, 0.1812", \
                            "0.0696, 0.1112, 0.2358", \
                            "0.1873, 0.2380, 0.3902");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0360, 0.1463, 0.4771", \
                            "0.1060, 0.2022, 0.4910", \
                            "0.3038, 0.3604, 0.5301");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0290, 0.1060, 0.3370", \
                            "0.0903, 0.1549, 0.3488", \
                            "0.2634, 0.2931, 0.3823");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        pg_pin ("VPWR") {
            pg_type      : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type      : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type      : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type      : "pwell";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction          : "input";
            capacitance        : 0.00236;
            rise_capacitance   : 0.00248;
            fall_capacitance   : 0.00224;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction          : "input";
            capacitance        : 0.00241;
            rise_capacitance   : 0.00253;
            fall_capacitance   : 0.00229;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction          : "output";
            function           : "!(A&B)";
            max_capacitance    : 0.080;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin   : "A";
                timing_sense  : "negative_unate";
                timing_type   : "combinational";
                cell_rise ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0430, 0.0974, 0.2606", \
                            "0.0930, 0.1524, 0.3307", \
                            "0.2342, 0.3078, 0.5288");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0350, 0.0733, 0.1882", \
                            "0.0766, 0.1182, 0.2428", \
                            "0.1943, 0.2450, 0.3972");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0383, 0.1499, 0.4847", \
                            "0.1088, 0.2062, 0.4985", \
                            "0.3079, 0.3653, 0.5375");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0313, 0.1096, 0.3446", \
                            "0.0930, 0.1589, 0.3564", \
                            "0.2675, 0.2981, 0.3896");
                }
            }
            timing () {
                related_pin   : "B";
                timing_sense  : "negative_unate";
                timing_type   : "combinational";
                cell_rise ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0540, 0.1084, 0.2716", \
                            "0.1040, 0.1634, 0.3417", \
                            "0.2452, 0.3188, 0.5398");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0460, 0.0843, 0.1992", \
                            "0.0876, 0.1292, 0.2538", \
                            "0.2053, 0.2560, 0.4082");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0420, 0.1557, 0.4967", \
                            "0.1132, 0.2125, 0.5104", \
                            "0.3143, 0.3730, 0.5491");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0350, 0.1154, 0.3565", \
                            "0.0975, 0.1651, 0.3682", \
                            "0.2740, 0.3058, 0.4012");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nand3_1") {
        area : 5.0048;
        pg_pin ("VPWR") {
            pg_type      : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type      : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type      : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type      : "pwell";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction          : "input";
            capacitance        : 0.00231;
            rise_capacitance   : 0.00243;
            fall_capacitance   : 0.00219;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction          : "input";
            capacitance        : 0.00245;
            rise_capacitance   : 0.00257;
            fall_capacitance   : 0.00233;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction          : "input";
            capacitance        : 0.00249;
            rise_capacitance   : 0.00261;
            fall_capacitance   : 0.00237;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction          : "output";
            function           : "!(A&B&C)";
            max_capacitance    : 0.080;
            related_power_pin  : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin   : "A";
                timing_sense  : "negative_unate";
                timing_type   : "combinational";
                cell_rise ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0520, 0.1064, 0.2696", \
                            "0.1020, 0.1614, 0.3397", \
                            "0.2432, 0.3168, 0.5378");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0440, 0.0823, 0.1972", \
                            "0.0856, 0.1272, 0.2518", \
                            "0.2033, 0.2540, 0.4062");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0413, 0.1546, 0.4945", \
                            "0.1124, 0.2113, 0.5082", \
                            "0.3132, 0.3716, 0.5469");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0343, 0.1143, 0.3544", \
                            "0.0966, 0.1640, 0.3661", \
                            "0.2728, 0.3044, 0.3991");
                }
            }
            timing () {
                related_pin   : "B";
                timing_sense  : "negative_unate";
                timing_type   : "combinational";
                cell_rise ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0630, 0.1174, 0.2806", \
                            "0.1130, 0.1724, 0.3507", \
                            "0.2542, 0.3278, 0.5488");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0550, 0.0933, 0.2082", \
                            "0.0966, 0.1382, 0.2628", \
                            "0.2143, 0.2650, 0.4172");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0450, 0.1604, 0.5064", \
                            "0.1168, 0.2176, 0.5201", \
                            "0.3196, 0.3793, 0.5585");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0380, 0.1201, 0.3663", \
                            "0.1011, 0.1703, 0.3779", \
                            "0.2792, 0.3121, 0.4107");
                }
            }
            timing () {
                related_pin   : "C";
                timing_sense  : "negative_unate";
                timing_type   : "combinational";
                cell_rise ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0740, 0.1284, 0.2916", \
                            "0.1240, 0.1834, 0.3617", \
                            "0.2652, 0.3388, 0.5598");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0660, 0.1043, 0.2192", \
                            "0.1076, 0.1492, 0.2738", \
                            "0.2253, 0.2760, 0.4282");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0487, 0.1661, 0.5184", \
                            "0.1212, 0.2239, 0.5319", \
                            "0.3261, 0.3871, 0.5701");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.02, 0.25, 0.90");
                    index_2 ("0.001, 0.012, 0.045");
                    values ("0.0417, 0.1258, 0.3782", \
                            "0.1055, 0.1765, 0.3898", \
                            "0.2857, 0.3198, 0.4223");
                }
            }
        }
    }
}
