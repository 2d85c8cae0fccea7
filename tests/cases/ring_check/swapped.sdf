(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "ro11")
  (VENDOR "yoke")
  (PROGRAM "written by hand, rise and fall swapped")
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
        (INTERCONNECT en u_nand/B (0.100) (0.200))
        (INTERCONNECT en u_nand/C (0.100) (0.200))
        (INTERCONNECT u_nand/Y u_inv1/A (0.250) (0.500))
        (INTERCONNECT u_inv1/Y u_inv2/A (0.250) (0.500))
        (INTERCONNECT u_inv2/Y u_inv3/A (0.250) (0.500))
        (INTERCONNECT u_inv3/Y u_inv4/A (0.250) (0.500))
        (INTERCONNECT u_inv4/Y u_inv5/A (0.250) (0.500))
        (INTERCONNECT u_inv5/Y u_inv6/A (0.250) (0.500))
        (INTERCONNECT u_inv6/Y u_inv7/A (0.250) (0.500))
        (INTERCONNECT u_inv7/Y u_inv8/A (0.250) (0.500))
        (INTERCONNECT u_inv8/Y u_inv9/A (0.250) (0.500))
        (INTERCONNECT u_inv9/Y u_inv10/A (0.250) (0.500))
        (INTERCONNECT u_inv10/Y u_nand/A (0.250) (0.500))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__nand3_1")
    (INSTANCE u_nand)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (50.000) (20.000))
        (IOPATH B Y (45.000) (30.000))
        (IOPATH C Y (47.000) (32.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv1)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (12.000) (36.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv2)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (15.000) (25.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv3)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (15.000) (25.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv4)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (15.000) (25.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv5)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (15.000) (25.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv6)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (15.000) (25.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv7)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (15.000) (25.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv8)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (15.000) (25.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv9)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (15.000) (25.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv10)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (15.000) (25.000))
      )
    )
  )
)
