/* ---------------------------------------------------------------------------
   inv_only.lib
   Inverter-only library that ABC cannot map onto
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
}
