/* ---------------------------------------------------------------------------
   sky130_fd_sc_hd__xor2_1.lib
   Made-up exclusive-or with the arcs from A only
   --------------------------------------------------------------------------- */

library ("yoke_sheet_xor2_1") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, "pf");
  cell ("sky130_fd_sc_hd__xor2_1") {
    area : 8.76;
    pin ("A") {
      direction : "input";
      capacitance : 0.0040;
      rise_capacitance : 0.0040;
      fall_capacitance : 0.0040;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0035;
      rise_capacitance : 0.0035;
      fall_capacitance : 0.0035;
    }
    pin ("X") {
      direction : "output";
      function : "(A&!B) | (!A&B)";
      max_capacitance : 0.087;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.087");
          values ("0.0410, 1.0600", \
                  "0.2500, 1.2900");
        }
        rise_transition ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.087");
          values ("0.0300, 1.4200", \
                  "0.3100, 1.5000");
        }
        cell_fall ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.087");
          values ("0.0880, 0.6900", \
                  "0.3400, 0.8700");
        }
        fall_transition ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.087");
          values ("0.0250, 0.6500", \
                  "0.1900, 0.7200");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.087");
          values ("0.0790, 0.9100", \
                  "0.1370, 1.0400");
        }
        rise_transition ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.087");
          values ("0.0190, 1.1000", \
                  "0.0490, 1.1500");
        }
        cell_fall ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.087");
          values ("0.0770, 0.4600", \
                  "0.1300, 0.5800");
        }
        fall_transition ("sheet_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.087");
          values ("0.0137, 0.4700", \
                  "0.0420, 0.5300");
        }
      }
    }
  }
}
