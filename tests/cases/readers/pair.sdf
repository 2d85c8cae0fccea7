// ---------------------------------------------------------------------------
// pair.sdf
// Hand-written delays of the two inverters
// ---------------------------------------------------------------------------

(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "pair")
  (VENDOR "Yoke")
  (PROGRAM "hand-written")
  (VERSION "1")
  (DIVIDER /)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "pair")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT a u1/A (0.4:0.4:0.4) (0.3:0.3:0.3))
        (INTERCONNECT u1/Y u2/A (1.2:1.2:1.2) (1.1:1.1:1.1))
        (INTERCONNECT u2/Y y (0.5:0.5:0.5) (0.5:0.5:0.5))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u1)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (35.2:35.2:35.2) (24.8:24.8:24.8))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u2)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (41.0:41.0:41.0) (30.6:30.6:30.6))
      )
    )
  )
)
