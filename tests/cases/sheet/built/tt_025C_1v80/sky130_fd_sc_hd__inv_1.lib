/* ---------------------------------------------------------------------------
   sky130_fd_sc_hd__inv_1.lib
   Made-up inverter with 2x2 tables for the datasheet
   --------------------------------------------------------------------------- */

library ("yoke_sheet_inv_1") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, "pf");
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.75;
    pin ("A") {
      direction : "input";
      capacitance : 0.0023;
      rise_capacitance : 0.0024;
      fall_capacitance : 0.0022;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.18");
          values ("0.0150, 1.2100", \
                  "0.1400, 1.3800");
        }
        rise_transition ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.18");
          values ("0.0120, 1.9000", \
                  "0.2300, 1.9500");
        }
        cell_fall ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.18");
          values ("0.0110, 0.5900", \
                  "0.0600, 0.7100");
        }
        fall_transition ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.18");
          values ("0.0060, 0.8700", \
                  "0.1700, 0.9300");
        }
      }
    }
  }
}
