/* ---------------------------------------------------------------------------
   sky130_fd_sc_hd__nand3_1.lib
   Made-up three-input NAND with 2x2 tables for the datasheet
   --------------------------------------------------------------------------- */

library ("yoke_sheet_nand3_1") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, "pf");
  cell ("sky130_fd_sc_hd__nand3_1") {
    area : 5.0048;
    pin ("A") {
      direction : "input";
      capacitance : 0.0024;
      rise_capacitance : 0.0025;
      fall_capacitance : 0.0023;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0023;
      rise_capacitance : 0.0024;
      fall_capacitance : 0.0022;
    }
    pin ("C") {
      direction : "input";
      capacitance : 0.0022;
      rise_capacitance : 0.0023;
      fall_capacitance : 0.0021;
    }
    pin ("Y") {
      direction : "output";
      function : "!((A&B)&C)";
      max_capacitance : 0.14;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.14");
          values ("0.0210, 1.3100", \
                  "0.1600, 1.4900");
        }
        rise_transition ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.14");
          values ("0.0150, 2.0500", \
                  "0.2400, 2.1000");
        }
        cell_fall ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.14");
          values ("0.0190, 0.8800", \
                  "0.0900, 1.0400");
        }
        fall_transition ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.14");
          values ("0.0110, 1.2200", \
                  "0.1900, 1.2800");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.14");
          values ("0.0230, 1.3300", \
                  "0.1800, 1.5200");
        }
        rise_transition ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.14");
          values ("0.0160, 2.0600", \
                  "0.2500, 2.1100");
        }
        cell_fall ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.14");
          values ("0.0220, 0.9100", \
                  "0.1000, 1.0700");
        }
        fall_transition ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.14");
          values ("0.0120, 1.2300", \
                  "0.2000, 1.2900");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.14");
          values ("0.0250, 1.3500", \
                  "0.2000, 1.5500");
        }
        rise_transition ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.14");
          values ("0.0170, 2.0700", \
                  "0.2600, 2.1200");
        }
        cell_fall ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.14");
          values ("0.0250, 0.9400", \
                  "0.1100, 1.1000");
        }
        fall_transition ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.14");
          values ("0.0130, 1.2400", \
                  "0.2100, 1.3000");
        }
      }
    }
  }
}
