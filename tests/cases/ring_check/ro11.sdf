(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "ro11")
  (VENDOR "yoke")
  (PROGRAM "yoke sdf")
  (VERSION "0.1.0")
  (DIVIDER /)
  (VOLTAGE 1.8)
  (PROCESS "tt")
  (TEMPERATURE 25)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "ro11")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT en u_nand/B (0.063) (0.062))
        (INTERCONNECT en u_nand/C (0.068) (0.067))
        (INTERCONNECT u_nand/Y u_inv1/A (0.050) (0.049))
        (INTERCONNECT u_inv1/Y u_inv2/A (0.075) (0.073))
        (INTERCONNECT u_inv2/Y u_inv3/A (0.080) (0.079))
        (INTERCONNECT u_inv3/Y u_inv4/A (0.049) (0.048))
        (INTERCONNECT u_inv4/Y u_inv5/A (0.081) (0.080))
        (INTERCONNECT u_inv5/Y u_inv6/A (0.044) (0.043))
        (INTERCONNECT u_inv6/Y u_inv7/A (0.051) (0.051))
        (INTERCONNECT u_inv7/Y u_inv8/A (0.044) (0.043))
        (INTERCONNECT u_inv8/Y u_inv9/A (0.072) (0.072))
        (INTERCONNECT u_inv9/Y u_inv10/A (0.051) (0.050))
        (INTERCONNECT u_inv10/Y u_nand/A (0.047) (0.046))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv1)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (36.451) (27.592))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv2)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (29.181) (24.138))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv3)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (26.689) (22.782))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv4)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (27.954) (22.993))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv5)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (25.571) (22.234))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv6)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (26.472) (21.910))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv7)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (25.124) (21.611))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv8)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (26.457) (21.960))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv9)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (26.558) (22.500))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv10)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (25.987) (22.025))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__nand3_1")
    (INSTANCE u_nand)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (29.360) (40.655))
        (IOPATH B Y (38.169) (46.777))
        (IOPATH C Y (42.227) (49.609))
      )
    )
  )
)
