# ---------------------------------------------------------------------------
# sky130_fd_sc_hd.lef
# Macro sizes for the area reader's cases
# ---------------------------------------------------------------------------
VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO sky130_fd_sc_hd__inv_12
  CLASS CORE ;
  SIZE 5.520 BY 2.720 ;
END sky130_fd_sc_hd__inv_12
MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
  END A
END sky130_fd_sc_hd__inv_1
MACRO sky130_fd_sc_hd__inv_2
  CLASS CORE ;
  SIZE 1.840 BY 2.720 ;
END sky130_fd_sc_hd__inv_2
MACRO case_thin
  SIZE 0.001 BY 2.720 ;
END case_thin
MACRO case_flat
  SIZE 0.000 BY 2.720 ;
END case_flat
MACRO case_nosize
  CLASS CORE ;
END case_nosize
MACRO case_garbled
  SIZE 1.380 2.720 ;
END case_garbled
END LIBRARY
