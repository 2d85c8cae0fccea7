(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "ro11")
  (VENDOR "yoke")
  (PROGRAM "written by hand")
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
        (INTERCONNECT en u_nand/B (0.200) (0.100))
        (INTERCONNECT en u_nand/C (0.200) (0.100))
        (INTERCONNECT u_nand/Y u_inv1/A (0.500) (0.250))
        (INTERCONNECT u_inv1/Y u_inv2/A (0.500) (0.250))
        (INTERCONNECT u_inv2/Y u_inv3/A (0.500) (0.250))
        (INTERCONNECT u_inv3/Y u_inv4/A (0.500) (0.250))
        (INTERCONNECT u_inv4/Y u_inv5/A (0.500) (0.250))
        (INTERCONNECT u_inv5/Y u_inv6/A (0.500) (0.250))
        (INTERCONNECT u_inv6/Y u_inv7/A (0.500) (0.250))
        (INTERCONNECT u_inv7/Y u_inv8/A (0.500) (0.250))
        (INTERCONNECT u_inv8/Y u_inv9/A (0.500) (0.250))
        (INTERCONNECT u_inv9/Y u_inv10/A (0.500) (0.250))
        (INTERCONNECT u_inv10/Y u_nand/A (0.500) (0.250))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__nand3_1")
    (INSTANCE u_nand)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (20.000) (50.000))
        (IOPATH B Y (30.000) (45.000))
        (IOPATH C Y (32.000) (47.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv1)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (36.000) (12.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv2)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (25.000) (15.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv3)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (25.000) (15.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv4)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (25.000) (15.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv5)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (25.000) (15.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv6)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (25.000) (15.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv7)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (25.000) (15.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv8)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (25.000) (15.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv9)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (25.000) (15.000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE u_inv10)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (25.000) (15.000))
      )
    )
  )
)
