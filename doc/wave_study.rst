.. ---------------------------------------------------------------------------
.. wave_study.rst
.. Causes of the threshold method's error, by measurement
.. ---------------------------------------------------------------------------

Threshold Method Error Study
============================

1 Design
--------

The threshold method of ``yoke wave`` steps along the voltage ladder and finds, at each threshold, the time and the dynamic capacitance Cd that balance the driver's charge over the step against the charge that the RC load absorbs (Sec. 5.3 of the architecture, "Driver Waveform Computation", slides 9 and 10). Before this study it missed inv_8's near-end delay into R=500, Cn=20f, Cf=480f at 20 ps by 8.4% (output fall) and 6.0% (output rise) in the sweep run of Sec. 2, outside the bound of 5% or 2 ps. This note measures where that error comes from and records what the product keeps.

The method now computes the step's charge as follows. The current of the driver's transistors is read on the table's waveform between the two levels of the step, at three points: at the last Cd (the step's start), at the load whose waveform passes the middle voltage at the middle time, and at the trial Cd (the step's end). The three currents are combined by Simpson's rule. The driver's own output capacitance Cown is part of every table's load, so each current is (C + Cown) times the table's slope, and the charge that Cown itself takes, Cown times the step's voltage, is subtracted, because Cown charges at the step's actual rate and not at the table's rate at Cd. The first threshold balances the whole charge from the rail with the far nodes free to follow the driving point.

Cown is fitted from the threshold model itself. Once the input has settled, the transistor current at a level no longer depends on the load, so dT/dV = (C + Cown)/I is a line in C whose intercept over slope is Cown. The fit takes the table at its fastest slew, the six lightest loads whose crossing of the level below comes later than four input slews, and the median over the levels from 5% to 50%. No new measurement is made, and no value is tuned.

2 Runs
------

Every figure below comes from the threshold models of one characterisation of the seven cells at tt_025C_1v80 (``yoke char cells/ --corner tt --vdd 1.8 --temp 25 -o build/``, code of this release) and from the study scripts in tests/study/, which build each variant from the parts of yoke/driver.py and keep no option in the product. The error of a figure is its difference from ngspice as a share of the bound, so 1.00 is the bound itself.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Run
     - Command and content
   * - sweep
     - ``python3 tests/study/wave_study.py build/tt_025C_1v80 --cells cells/ --measured``. inv_8 A and nand3_1 A (slowest side state) at 20 ps, both output edges, into pi loads with R, Cn and Cf varied one at a time about R=500, Cn=20f, Cf=480f (R from 100 to 2000 ohm, Cn from 5 to 100 fF, Cf from 120 to 2000 fF, 13 loads with the base load counted once per swept value).
   * - draws
     - ``python3 tests/study/wave_study.py build/tt_025C_1v80 --cells cells/ --draws 12``. Every arc of all seven cells, 12 loads each drawn as the wave check draws them (pi and ladder, R from 50 to 2000 ohm, total C up to four times max_capacitance, slew and side state drawn) with the study's own seed 7, both output edges, 456 edges in all.
   * - root scan
     - ``python3 tests/study/root_scan.py build/tt_025C_1v80 --cells cells/``. nand3_1 A into a lumped capacitor of 0.5 to 3 fF (40 values) at slews of 100 to 300 ps (30 values), both output edges, 2,400 points.
   * - wave check
     - ``python3 -m yoke.checks.wave build/tt_025C_1v80 --cells cells/``, the check of record in CI, with its own seed 11.

The candidates were first compared on exploratory draws of the study's seed with other per-arc seeds, and on the sweep. The draws run reported here were made after the product's form was fixed and were not used to choose it. The wave check's own draws were run with the former method and with an intermediate form (Cown and the middle current, without the balanced first step) while the study went on. The intermediate form missed on light loads behind small resistances there, which pointed at the first step, and the first step was then judged on the study's draws. So the wave check's loads were seen during the study and are not claimed as never tuned on.

3 Candidate causes
------------------

3.1 The step's charge
~~~~~~~~~~~~~~~~~~~~~

Three forms of the driver's charge over a step were tried with the rest of the former method unchanged. The table below gives the worst error over the sweep and the count of misses among the 13 loads.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Step's charge (sweep)
     - inv_8 fall
     - inv_8 rise
     - nand3_1 fall
     - nand3_1 rise
   * - former: mean of the end currents, central-difference slopes
     - 4.12 (8)
     - 8.48 (7)
     - 0.18 (0)
     - 0.20 (0)
   * - integral of the table's current at the trial Cd over the step
     - 4.38 (11)
     - 9.06 (4)
     - 0.39 (0)
     - 0.44 (0)
   * - Simpson's rule with the table's current at the middle
     - 3.40 (8)
     - 5.03 (7)
     - 0.11 (0)
     - 0.10 (0)

The middle current lowers most errors a little but does not close inv_8. The integral at the trial Cd ignores that the step starts on another table waveform and is rejected. Within the product form, the end currents are read on the step's own segment of the table rather than by central differences across two segments. This removed the last step without a root in the draws (Sec. 3.5), and on the table's own waveform at one Cd it gives exactly Cd times the step's voltage (tests/test_driver.py). A slope from the parabola through three levels was rejected, because it left steps without a root in the draws (inv_8 and a22oi_1, one each).

3.2 Density of the ladder below 60%
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ladder's density was tested in two ways on the former method. Sub-steps interpolated in V between the model's levels test the balance's discretisation, and tables measured afresh at exactly 20 ps, once on the model's 23 levels and once with a level every 1% up to 60%, test the table's own resolution and its interpolation in slew. The table below gives the worst error and misses over the sweep.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Ladder (sweep, former method)
     - inv_8 fall
     - inv_8 rise
     - nand3_1 fall
     - nand3_1 rise
   * - model's 23 levels
     - 4.12 (8)
     - 8.48 (7)
     - 0.18 (0)
     - 0.20 (0)
   * - 4 sub-steps per step below 60%
     - 4.12 (8)
     - 8.46 (6)
     - 0.19 (0)
     - 0.21 (0)
   * - 16 sub-steps per step below 60%
     - 4.12 (8)
     - 8.46 (3)
     - 0.19 (0)
     - 0.22 (0)
   * - measured at 20 ps, 23 levels
     - 4.79 (9)
     - 5.62 (4)
     - 0.18 (0)
     - 0.20 (0)
   * - measured at 20 ps, 1% levels to 60%
     - 4.78 (10)
     - 5.60 (4)
     - 0.19 (0)
     - 0.21 (0)

A denser ladder changes the inv_8 named case by less than 1% of its near delay (8.19% against 7.26% for the measured tables, output fall) and leaves most misses in place, as the second prototype of the architecture found. The candidate is rejected.

The figures of this section were measured while the threshold model was read with its earlier lookup. The study script now builds the sub-step and measured tables through the current lookup, monotone cubics of the first time and of the increments along slew and log load. Because that lookup splits an increment into equal parts, a sub-step table gives the model's own times at the model's levels, which was checked to within 1e-11 ps on the four tables of a nand2_1 threshold model at 20 ps. The sweep has not been run again with the current lookup.

3.3 Placement of the first step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first threshold was placed at Cd equal to the near-end capacitance Cn, at the total capacitance, at the axis's least load, and by balancing the whole charge from the rail with the far nodes free to move. The table below gives the worst error and misses over the sweep, with the former method otherwise.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - First step (sweep)
     - inv_8 fall
     - inv_8 rise
     - nand3_1 fall
     - nand3_1 rise
   * - former: Cd = Cn, far nodes at rest
     - 4.12 (8)
     - 8.48 (7)
     - 0.18 (0)
     - 0.20 (0)
   * - Cd = total capacitance
     - 7.62 (12)
     - 7.74 (10)
     - 0.51 (0)
     - 0.51 (0)
   * - Cd = least load of the axis
     - 4.25 (8)
     - 8.50 (7)
     - 0.64 (0)
     - 0.54 (0)
   * - balanced from the rail, far nodes free
     - 4.12 (8)
     - 8.48 (7)
     - 0.18 (0)
     - 0.20 (0)

Behind R of 100 ohm or more the balanced first step is the same as Cd = Cn, and the first step is not the cause of inv_8's miss. It matters behind small resistances once Cown is in the balance. With Cown and Simpson's rule but the former first step, the near-end delay into nearly lumped loads came out early (mux2i_1 at 1.01 of the bound in the draws), because the first Cd was the near capacitance alone and the table's steep slope at that Cd was carried into the next step. The balanced first step is kept (Sec. 3.5).

3.4 The driver's own output capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The charge balance matches the current at the driver's pin, while the table's waveform at Cd holds the transistor current that charges Cd and the driver's own capacitance together. Where Cd changes quickly, the actual rate dV/dt is lower than the table's rate at Cd, so Cown takes less than the table assumed and the pin gets more. The fitted Cown of the two cells is given below, at the levels 5%, 20%, 50%, 80% and 98% and as the median that the method uses.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Table (sweep's fit)
     - 5%
     - 20%
     - 50%
     - 80%
     - 98%
     - median 5 to 50%
   * - inv_8 A, output fall
     - 4.20 fF
     - 3.96 fF
     - 3.77 fF
     - 5.84 fF
     - 6.69 fF
     - 3.90 fF
   * - inv_8 A, output rise
     - 3.62 fF
     - 3.50 fF
     - 3.64 fF
     - 7.53 fF
     - 9.31 fF
     - 3.52 fF
   * - nand3_1 A, output fall
     - 1.17 fF
     - 1.09 fF
     - 1.03 fF
     - 1.96 fF
     - 2.44 fF
     - 1.06 fF
   * - nand3_1 A, output rise
     - 0.82 fF
     - 0.83 fF
     - 0.90 fF
     - 1.47 fF
     - 1.79 fF
     - 0.83 fF

The capacitance rises late in the transition, as the conducting transistor leaves saturation. The pin current of the ngspice run of inv_8 into R=500, Cn=20f, Cf=480f was computed from its near-end and far-end waveforms (Cn dV/dt plus the current through R) and compared with Cd times the table's slope, with and without the Cown correction, at the Cd whose table time matches ngspice at each level. The table below gives the output fall.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Level
     - Cd
     - ngspice pin current
     - Cd times table slope
     - with Cown correction
   * - 2%
     - 6.56 fF
     - 777.9 uA
     - 536.7 uA
     - 720.3 uA
   * - 5%
     - 11.15 fF
     - 973.5 uA
     - 850.6 uA
     - 995.3 uA
   * - 10%
     - 16.69 fF
     - 1227.7 uA
     - 1161.9 uA
     - 1265.5 uA
   * - 20%
     - 23.62 fF
     - 1706.7 uA
     - 1602.9 uA
     - 1675.0 uA
   * - 30%
     - 27.27 fF
     - 2020.1 uA
     - 1896.5 uA
     - 1981.6 uA
   * - 50%
     - 44.28 fF
     - 2021.3 uA
     - 1935.9 uA
     - 2046.0 uA

Up to 30%, where Cd is still close to Cn, the plain model is short by 5% to 31% of the pin current. The correction brings it to within 8% at 2% and within 4% above. Sweeping a constant Cown over the sweep confirms the size. The table below gives the worst error and misses for a constant Cown in the former method, and for the fitted forms.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Own capacitance (sweep)
     - inv_8 fall
     - inv_8 rise
     - nand3_1 fall
     - nand3_1 rise
   * - none (former method)
     - 4.12 (8)
     - 8.48 (7)
     - 0.18 (0)
     - 0.20 (0)
   * - 2 fF
     - 2.27 (1)
     - 4.69 (2)
     - 0.18 (0)
     - 0.18 (0)
   * - 4 fF
     - 0.85 (0)
     - 0.68 (0)
     - 0.19 (0)
     - 0.25 (0)
   * - 8 fF
     - 1.09 (1)
     - 5.91 (2)
     - 0.64 (0)
     - 0.53 (0)
   * - 16 fF
     - 3.30 (10)
     - 14.19 (8)
     - 1.03 (1)
     - 1.54 (2)
   * - fitted per level
     - 0.42 (0)
     - 4.24 (1)
     - 0.18 (0)
     - 0.18 (0)
   * - fitted, one per table
     - 0.91 (0)
     - 1.62 (1)
     - 0.18 (0)
     - 0.19 (0)
   * - product (one per table, Simpson, balanced first step)
     - 0.39 (0)
     - 0.73 (0)
     - 0.10 (0)
     - 0.05 (0)

The own capacitance is the cause of inv_8's miss, and its fitted value is close to the constant that works best. The remaining misses of the fitted forms alone are at R=2000 ohm on the rising output, where the near end stalls just below 80% while the far end charges, so its 80% crossing moves by tens of picoseconds for a few millivolts. The value fitted per level rises there and missed that near slew by 4.24 of the bound, so one value per table is kept. A constant added to both sides of the balance in the architecture's prototype closed one case and spoiled the other. Fitted per table from the cell's own model, it closes both here.

3.5 All seven cells
~~~~~~~~~~~~~~~~~~~

The draws run compares the candidates on every arc of the seven cells. The table below gives, per cell, the worst error over both output edges and the count of misses, where a method that finds no root at some step is a miss (shown as inf).

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Cell (draws)
     - edges
     - former
     - Simpson
     - Cown
     - Cown, Simpson
     - Cown, Simpson, balanced first
     - product
   * - inv_1
     - 24
     - 0.48 (0)
     - 0.39 (0)
     - 0.53 (0)
     - 0.48 (0)
     - 0.20 (0)
     - 0.24 (0)
   * - inv_8
     - 24
     - 1.46 (2)
     - 0.77 (0)
     - inf (1)
     - 0.37 (0)
     - 0.32 (0)
     - 0.35 (0)
   * - nand2_1
     - 48
     - 0.66 (0)
     - 0.36 (0)
     - 0.53 (0)
     - 0.53 (0)
     - 0.29 (0)
     - 0.30 (0)
   * - nand3_1
     - 72
     - 0.83 (0)
     - 0.79 (0)
     - 0.77 (0)
     - 0.79 (0)
     - 0.41 (0)
     - 0.41 (0)
   * - a22oi_1
     - 96
     - inf (1)
     - inf (1)
     - inf (1)
     - inf (1)
     - inf (1)
     - 0.59 (0)
   * - xor2_1
     - 96
     - 1.16 (1)
     - 1.12 (1)
     - 0.86 (0)
     - 0.85 (0)
     - 0.73 (0)
     - 0.73 (0)
   * - mux2i_1
     - 96
     - 0.98 (0)
     - 0.94 (0)
     - inf (1)
     - 1.01 (1)
     - 0.39 (0)
     - 0.39 (0)

The product differs from the column before it only in reading the end currents on the step's own segment of the table, which removes the last step without a root (a22oi_1, at the 99% step of a slow input into a light load). The same product form without Cown (Simpson, balanced first step, segment currents) missed once, on xor2_1 (1.12), and closed inv_8's draws but not its sweep (3.12 and 4.38 of the bound), so Cown is needed. The root scan found no root at some step for 432 of 2,400 points with the former method and for none with the product.

4 Named cases
-------------

The table below gives the product's and the Ceff baseline's errors against ngspice on the two named cases of the wave check, at 20 ps into R=500, Cn=20f, Cf=480f, from the sweep run. The Ceff errors are printed by the wave check beside the presentation's claim for its NAND2 case, about 20% in delay and 40% in slew ("Driver Waveform Computation", slide 13), and are not held to a bound.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Case (sweep)
     - near delay
     - near slew
     - far delay
     - far slew
   * - inv_8 fall, former method
     - +8.44%
     - +5.56%
     - +1.85%
     - +2.19%
   * - inv_8 fall, product
     - +1.08%
     - -0.53%
     - +0.10%
     - +0.73%
   * - inv_8 fall, Ceff
     - -9.76%
     - -88.42%
     - -29.92%
     - -30.17%
   * - inv_8 rise, former method
     - +5.99%
     - +2.54%
     - +2.24%
     - +1.89%
   * - inv_8 rise, product
     - +2.16%
     - +0.60%
     - +1.00%
     - +0.42%
   * - inv_8 rise, Ceff
     - -61.68%
     - -87.03%
     - -44.69%
     - -53.86%
   * - nand3_1 fall, product
     - -0.00%
     - -0.25%
     - +0.01%
     - +0.06%
   * - nand3_1 fall, Ceff
     - -0.69%
     - -8.37%
     - -0.64%
     - -8.16%
   * - nand3_1 rise, product
     - -0.05%
     - -0.10%
     - +0.01%
     - +0.11%
   * - nand3_1 rise, Ceff
     - -1.95%
     - -11.81%
     - -1.74%
     - -11.51%

The Ceff baseline is close to the presentation's claim on inv_8 into the shielded load and far better than it on nand3_1, whose weak drive sees most of the load.

5 Open points
-------------

The review of the changed method found two loads inside the wave check's range on which the method still misses, because inv_8's near end stalls just short of a threshold while the far end charges (doc/design_review.rst, R35). Into R=2000, Cn=50f, Cf=950f at 10 ps the rising near end crosses 80% at 240 ps against ngspice's 276 ps (near slew -14.43%), and into N=5, R=2000, C=3000f at 10 ps the falling near end crosses 50% at 18.11 ps against 27.82 ps (near delay -34.89%). Every other figure of both loads is within 3.4%. The sweep of Sec. 2 varies one of R, Cn and Cf at a time and did not meet them. Both loads are named cases of the wave check, and inv_8 A->Y is left out of what ``yoke wave`` serves at tt_025C_1v80 for both output edges.

The ngspice reference's own resolution was not studied. The product's near-end delay for inv_8's named fall, the same waveform in both runs, scored +1.08% against ngspice in the sweep run and +0.49% in the wave check, so two ngspice runs of that case with the windows and steps set from different estimates differ by about 0.6%, an eighth of the bound. The method's speed was not studied either, and the threshold method takes 160 ms a net on the drawn inv_1 nets of bench/wave.py, against a budget of 50 ms. Both stand on signoff/pending.

6 Light near ends behind large resistances
------------------------------------------

6.1 The case
~~~~~~~~~~~~

A probe of 180 loads drawn apart from the wave check, with R from 50 ohm to 5 kohm, found one load on which the method misses: mux2i_1 A0->Y with A1=1 and S=0 at 37.18 ps into R=2282, Cn=0.3028f, Cf=2.5f. The near end carries 0.3 fF in front of 2282 ohm, and the whole load of 2.8 fF is of the size of the driver's own output capacitance (1.06 fF on the falling output and 2.23 fF on the rising output). The load is a named case of the wave check. The table below gives the product's figures against ngspice, from the study run of Sec. 6.5, with the error as a share of the bound in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 21 14 14 21

   * - Figure
     - fall, method
     - fall, ngspice
     - fall, error
     - rise, method
     - rise, ngspice
     - rise, error
   * - near delay
     - 35.43 ps
     - 37.07 ps
     - -4.41% (0.82)
     - 74.67 ps
     - 76.85 ps
     - -2.84% (0.57)
   * - near slew
     - 39.66 ps
     - 37.62 ps
     - +5.40% (1.02)
     - 79.85 ps
     - 80.45 ps
     - -0.75% (0.15)
   * - far delay
     - 41.59 ps
     - 43.29 ps
     - -3.92% (0.78)
     - 80.32 ps
     - 82.51 ps
     - -2.66% (0.53)
   * - far slew
     - 41.01 ps
     - 38.70 ps
     - +5.97% (1.16)
     - 80.53 ps
     - 80.75 ps
     - -0.28% (0.06)

In the wave check's run of Sec. 6.5 the Ceff baseline gives -3.18%, -17.04%, -3.34% and -15.76% on the falling output and -1.15%, -7.58%, -1.07% and -7.08% on the rising output, in the order of the table.

The wave check's own draw on the same build missed on two further loads of this kind, each with a near end below 1.2 fF behind more than 3.5 kohm. On xor2_1 B->X with A=0 at 35.35 ps into R=4107, Cn=1.134f, Cf=6.943f the falling near slew is 7.77% short (1.55 of the bound), and on mux2i_1 S->Y with A0=1 and A1=0 at 12.36 ps into R=3554, Cn=0.4963f, Cf=4.635f it is 5.37% short (1.07). The study takes both loads as further cases. Unlike the named case, their near slew comes out short rather than long.

6.2 Where the error arises
~~~~~~~~~~~~~~~~~~~~~~~~~~

The ngspice run shows what happens before the ladder's first level. The input's coupling takes the output 142 mV past its starting rail at -2.51 ps (falling output, against the swing), and the far end follows through R to 132 mV past the rail at 2.28 ps. When the near end crosses 1% at 13.19 ps the far end is still 63 mV past the rail, 81 mV behind the near end, so the pin already carries the current of a load well above Cn. The rising output shows the same at half the size (67 mV past the rail). The method starts the load at rest on the rail. Its first Cd is 0.393 fF, where the model's time for the first level matches ngspice's at 0.943 fF, and it reaches 1% at 12.00 ps. The table below gives the product's Cd on the falling output at some levels beside the load at which the model's time for the level matches ngspice's crossing, and the model loads on either side of the product's Cd.

.. list-table::
   :header-rows: 1
   :widths: 16 24 30 30

   * - Level
     - product's Cd
     - Cd matching ngspice's time
     - model loads either side
   * - 1%
     - 0.393 fF
     - 0.943 fF
     - 0.100 and 0.500 fF
   * - 5%
     - 0.577 fF
     - 1.264 fF
     - 0.500 and 0.885 fF
   * - 20%
     - 1.305 fF
     - 1.889 fF
     - 0.885 and 1.565 fF
   * - 50%
     - 2.010 fF
     - 2.210 fF
     - 1.565 and 2.768 fF
   * - 80%
     - 2.676 fF
     - 2.673 fF
     - 1.565 and 2.768 fF
   * - 99%
     - 3.334 fF
     - 3.066 fF
     - 2.768 and 4.897 fF

Cd stays below the matching load up to 70%, which gives the early delay and the long slew. Above 85% it lies above the matching load and above the net's total of 2.8 fF. Every Cd lies on the model's axis, which holds five loads from 0.1 to 2.77 fF.

6.3 Candidates
~~~~~~~~~~~~~~

Each candidate was varied alone, with the rest of the product unchanged. The table below gives the worst error over both output edges as a share of the bound on the named cases of the wave check and the two drawn loads: N1 nand3_1 A at 20 ps into R=500, Cn=20f, Cf=480f, N2 inv_8 A at 20 ps into the same load, N3 inv_8 A at 10 ps into R=2000, Cn=50f, Cf=950f, N4 inv_8 A at 10 ps into N=5, R=2000, C=3000f, N5 the mux2i_1 case of Sec. 6.1, D1 the xor2_1 load and D2 the mux2i_1 S->Y load. N3 and N4 are the misses of Sec. 5.

.. list-table::
   :header-rows: 1
   :widths: 37 9 9 9 9 9 9 9

   * - Variant (worst share)
     - N1
     - N2
     - N3
     - N4
     - N5
     - D1
     - D2
   * - product
     - 0.07
     - 0.22
     - 2.70
     - 4.94
     - 1.16
     - 1.55
     - 1.07
   * - wire solver, 5 substeps a segment (product 20)
     - 0.07
     - 0.22
     - 2.70
     - 4.94
     - 1.16
     - 1.55
     - 1.07
   * - wire solver, 80 substeps a segment
     - 0.07
     - 0.22
     - 2.70
     - 4.94
     - 1.16
     - 1.55
     - 1.07
   * - Cown none
     - 0.06
     - 1.28
     - 0.50
     - 6.09
     - 1.57
     - 1.18
     - 1.39
   * - Cown half the fit
     - 0.06
     - 0.68
     - 1.61
     - 2.84
     - 1.41
     - 0.70
     - 0.49
   * - Cown twice the fit
     - 0.07
     - 0.86
     - 4.72
     - 9.08
     - 1.91
     - 4.33
     - 4.05
   * - Cown fitted per level
     - 0.07
     - 0.27
     - 4.85
     - 4.23
     - 0.98
     - 1.50
     - 0.56
   * - Cown fitted per level above 60%, one per table below
     - 0.07
     - 0.27
     - 4.85
     - 4.94
     - 0.82
     - 1.50
     - 0.87
   * - step's charge by the mean of the end currents
     - 0.07
     - 0.17
     - 2.87
     - 4.51
     - 1.16
     - 1.55
     - 1.08
   * - step's charge by the current at the trial Cd
     - 0.07
     - 0.16
     - 3.47
     - 4.37
     - 1.13
     - 1.61
     - 1.04
   * - first step at Cd = Cn
     - 0.07
     - 0.23
     - 2.70
     - 4.95
     - 1.17
     - 1.54
     - 1.08
   * - first step at the axis's least load
     - 0.07
     - 0.39
     - 2.65
     - 4.95
     - 1.23
     - 1.34
     - 1.10
   * - first step with the far nodes lagging as under a settled ramp
     - failed
     - failed
     - failed
     - failed
     - 0.85
     - 7.40
     - 4.00
   * - first step with ngspice's far-node voltages (diagnostic)
     - 0.07
     - 0.29
     - 2.67
     - 4.00
     - 1.01
     - 1.46
     - 0.85
   * - first step with ngspice's Cd, time and node voltages (diagnostic)
     - 0.07
     - 0.17
     - 2.67
     - off axis
     - 0.92
     - off axis
     - off axis
   * - 4 sub-steps per step above 60%
     - 0.13
     - 1.05
     - 2.78
     - 4.94
     - 1.20
     - 1.56
     - 1.09
   * - 16 sub-steps per step above 60%
     - 0.11
     - 1.21
     - 2.79
     - 4.94
     - 1.20
     - 1.56
     - 1.10
   * - table measured at the case's slew
     - 0.07
     - 0.26
     - 2.69
     - 4.95
     - 0.98
     - 1.50
     - 1.06
   * - table measured at the case's slew, load axis doubled
     - 0.05
     - 0.15
     - 2.92
     - 4.90
     - 0.98
     - 1.50
     - 1.07

The wire solver's substeps change no figure by more than 0.01 of the bound, so the solver's resolution is no cause. Neither rule of the step's charge at its end points changes the named mux2i_1 case by more than 0.03, and both move N3 further out (2.87 and 3.47), so Simpson's rule is kept.

The first step placed at Cn or at the axis's least load leaves N5 where it is. Far nodes that lag as under a settled ramp at the table's first slope close N5 (0.85), but on the heavier loads that lag puts the far nodes volts past the rail, so the method finds no root at the 2% step on N1 to N4 and misses D1 and D2 by 7.40 and 4.00. The candidate is rejected. Two diagnostics put ngspice's own state into the first step and are no candidates for the product. ngspice's far-node voltages at its 1% crossing, with the product's first Cd and time, take N5's near delay from -4.41% to -1.96% (worst 1.01). ngspice's Cd, time and node voltages there take it to -0.68% (worst 0.92), with the slews still +4.14% near and +4.74% far. So most of the delay error lies in the load's state at the first level. The model does not hold that state, because its ladder starts at 1% and the excursion past the rail comes before.

No scale on Cown closes every case. The fit per level on N5's falling output stays near 1.1 fF up to 45% and lies between 3.1 and 3.7 fF from 60% on. Taken per level, or per level above 60% only, it brings N5 inside (0.98 and 0.82) by shortening the slew, but moves N3 from 2.70 to 4.85, where the near end stalls below 80% as in Sec. 3.4. Half the fit closes D1 and D2 (0.70 and 0.49) but leaves N5 at 1.41 and takes N2 from 0.22 to 0.68. A factor picked per case would be tuning, and every Cown candidate is rejected.

Four or sixteen sub-steps per step above 60%, with times linear in V, move N5 to 1.20 and N2 to 1.05 and 1.21, so the ladder's density near the top is no cause. Tables measured afresh at the case's slew, one pair of transients per model load, place the falling ladder times of the mux2i_1 case 0.01 to 1.11 ps later than the model's lookup at 37.18 ps, for loads up to four times the net's total, and bring N5 to 0.98 (near delay -3.24%). The lookup in slew thus holds about a quarter of the delay error. Adding the geometric midpoints of the load axis up to four times the net's total gives the same 0.98, so the load axis's resolution is no cause. A table measured at every slew is not a change to the method.

6.4 Decision
~~~~~~~~~~~~

No candidate brings every named case and both drawn loads inside the bound, and the method is unchanged. N3 and N4 stay outside as in Sec. 5, and N5, D1 and D2 stay misses of the wave check at 1.16, 1.55 and 1.07 of the bound. Most of N5's delay error comes from the load's state at the first level, which follows from the output's excursion past its rail before that level. A method that reads only the present model cannot see it, and closing it would need the model to hold the output's course before its first level.

6.5 Runs
~~~~~~~~

The figures of this section come from the runs below, on one characterisation of the seven cells at tt_025C_1v80 by ``yoke char``, with the threshold method of commit fd7ca7e.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Run
     - Command and content
   * - study
     - ``python3 tests/study/mux2i_study.py build/tt_025C_1v80 --cells cells/``, on the tree of commit b080716 with the script added. N1 to N5 and the two drawn loads, both output edges, every variant of Sec. 6.3. Each ngspice reference runs once from DC with the product's windows, as the wave check sets them, and the measured tables take one pair of transients per load at the case's slew.
   * - wave check
     - ``python3 -m yoke.checks.wave build/tt_025C_1v80 --cells cells/ -j 6``, the product on 30 loads per arc (R from 50 ohm to 5 kohm, pi loads and ladders of 5, 10 and 20 sections) and on the named cases, 1,150 edges with 6 misses: three on inv_8 A->Y (N3 rising, N4 falling and one drawn load falling), N5 falling, D1 and D2.
