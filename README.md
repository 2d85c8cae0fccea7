# Yoke

Yoke characterises a small set of sky130 standard cells in ngspice and writes the timing models that OpenSTA, Yosys and Icarus read: Liberty NLDM tables, a multiple-voltage-threshold waveform model and Verilog models with specify blocks. Every number that Yoke writes comes from its own ngspice runs on its own cell netlists. The kit's shipped sky130_fd_sc_hd Liberty files are read only for their header conventions, and sign-off holds the results against their tables.

## 1 Commands

On a fresh machine with the tools of Sec. 6, the main job is set up and run with

    python3 -m pip install -e ".[test]" && yoke char cells/ --corner tt --vdd 1.8 --temp 25 -o build/

and the tests with

    python3 -m pip install -e ".[test]" && python3 -m pytest -q

The tests are spread over the cores that the process may use (pytest-xdist, one worker a core). `bash .ci/run` runs the tests, characterises the seven cells at tt_025C_1v80 and the three ring cells at the eight other datasheet corners afresh, writes the ring's SDF at every corner, runs the readers, specify, ring, paths, playback and wave checks and both sign-offs, writes the error histograms, the ring period table and the datasheet, and prints the pending list. It printed each section's time: at 700afcb it took 58.1 minutes under `taskset -c 0,1` with nothing else running (tests 457 s, characterisation 2,015 s, back-annotation 23 s, readers 6 s, ring 185 s, paths 99 s, playback 187 s, wave 417 s, sign-off 54 s, sheet 39 s), and at 78f8885 it took 21.5 minutes on six cores beside a two-core run.

## 2 Characterisation

`yoke char` runs one deck per cell and corner in one live ngspice process, so the device models are loaded once per cell or arc job. The deck is made from yoke/decks/char.sp by plain substitution, with the cell's netlist text pasted in. Arcs, side states, slews and loads are selected with `alter`. Each output edge is simulated in a transient of its own, which starts from the DC operating point of the edge's initial input vector, as a direct run does. An edge that followed another in one transient would inherit the charge left on the cell's internal nodes: a22oi_1's 1% time at A1->Y [A2=1,B1=0,B2=0], 650.7 ps and 0.1 fF is -2.96 ps from DC, and was -18.71, -14.05 and -7.76 ps after rests of a tenth of, one and ten settling windows.

Every ngspice run that Yoke starts, in characterisation and in every check, has a .spiceinit in its run folder with the kit's start-up settings (`set ngbehavior=hsa` and `set ng_nomodcheck`, as in sky130A's libs.tech/ngspice/spinit) and `set num_threads=1`. The device models then resolve to the same BSIM4 bins as in sign-off's direct runs, because without ngbehavior=hsa ngspice picks another bin of pfet_01v8 at ff.

The output crossing times are recorded at 23 thresholds (1, 2 and 5%, 10 to 90% in steps of 5%, 95, 98 and 99% of the swing). A crossing time is the last crossing of the threshold in the edge's direction, after which the output stays past it, so a glitch before the edge (xor2_1's output touches 5% of the swing before it switches) is not taken for the edge. The threshold model records this definition as `"crossing": "settled"`. The NLDM tables are read at the library's 50%, 20% and 80% points of the same crossings, so the Liberty file and the threshold model cannot disagree. An input slew is the 20 to 80% time of a straight ramp.

The maximum time step is 2% of the expected output transition. Over the output's slow start after each input edge, from half the expected 1% time to twice the expected 1% to 5% time past it, time points are also forced a tenth of the 1% to 5% time apart (50 points at most), through a PWL source in the deck that drives nothing. The expectations come from the nearest point of the same side state already run, or read from the cache, within the same arc's refinement or maximum load search, so that every `-j` writes the same files. Without them the 1% time of a22oi_1 B1 at 650.7 ps and 1.764 pF came out at 327.6 ps, where a transient of the same deck with a 5 ps step gives 404.0 ps. A test holds every ladder time of each cell, at a heavy, a light and two slow points, to within a quarter of the bound of a second run with a quarter of every step.

The base grid has 7 slews from 10 ps to the header's default_max_transition and 10 loads from 0.5 fF to max_capacitance, which is found by simulation as the load where the slowest output transition reaches default_max_transition. Every cell midpoint is simulated, and an interval is split where bilinear interpolation of the four Liberty tables misses by more than 2.5% or 1 ps, up to 20 points per axis. A midpoint is not simulated once the line of cells that a split made it from has met the rule in two generations along every axis that those splits moved, because such a cell has twice been shown to need no split there. The threshold model carries 6 more loads, up to 32 times max_capacitance, and the same refinement judges every ladder time of every side state and edge over all its loads, splitting where a ladder time misses by more than 3.75% or 1.5 ps (three quarters of the bound that the playback check holds at unseen points), with up to 16 loads above max_capacitance. Each table is judged with the lookup of its reader: the Liberty tables with bilinear interpolation, as OpenSTA reads them, and the ladder times with the threshold model's own lookup (Sec. 4). Each round splits at most two intervals per axis and region, those with the largest misses first, so that the points under the caps go where the misses are worst. An arc whose Liberty tables still miss 5% or 2 ps at a midpoint when a cap stops the refinement leaves its whole cell out of the corner, because ABC aborts on a library cell that lacks one of its arcs (`Assertion 'Delay > 0' failed`). No Liberty file, threshold model or Verilog model of the cell is written, its files of an earlier run are removed, and the corner library does not hold it. report.md and stderr name the cell, the arc and its measured error, and say that sign-off's pending list must hold `yoke:liberty:CELL/CORNER/present`. `yoke char` then exits with status 1 unless signoff/left_out lists the arc as a liberty row, and a listed miss still leaves the cell out. A side state and edge whose ladder times still miss 5% or 2 ps at a midpoint when a cap stops the refinement is marked as left out of the threshold model and reported with its error, and `yoke char` exits with status 1 unless signoff/left_out lists it as a playback row. report.md counts the transients by cause: the base grid and its midpoints, splits asked for by the Liberty tables, and splits asked for by ladder times on, below and above the Liberty loads.

The options of `yoke char` are given in the table below.

| Option | Meaning |
|---|---|
| `--corner` | process corner: tt, ss or ff |
| `--vdd`, `--temp` | supply in V and temperature in C, from -273 to 348.2 C; outside -40 to 125 C the models are marked as extrapolated |
| `--corners` | corners of one run as PROCESS:VDD:TEMP items separated by commas (tt:1.6:25,ss:1.6:25), each checked as `--corner`, `--vdd` and `--temp` are, and given instead of them |
| `-o` | output folder (default build/) |
| `--cells` | comma-separated cell names, short (inv_1) or full (sky130_fd_sc_hd__inv_1) |
| `-j` | worker processes (default: the cores that the process may use) |
| `--keep-going` | write the cells that succeeded and the corner library after a failed run, and list the cells left out |
| `--no-cache` | simulate every point afresh |
| `--left-out` | committed list of side states and edges left out (default: signoff/left_out beside the cells folder, if present) |

A job is a whole cell, or one arc of a cell with all its side states. Each job has its own run folder and ngspice session. The cells are taken in order of side states, most first, and a cell with two or more arcs is split into arc jobs while the jobs planned so far are fewer than the workers, and also when its expected cost (side states times transistors) passes an even share of all the work by more than the model loads that its split adds, at 2 units each. Such a cell would set the wall time alone while the other workers wait. On two workers the seven cells run as seven whole jobs, because a22oi_1 costs 96 units against a share of 120, but inv_1 with nand3_1 runs as inv_1 and three arc jobs of nand3_1, which passes its share of 10 units by 8 against 4 for its two added model loads. That split took 99.0 and 89.7 s of wall time against 132.2 s for the whole cell, for 163 and 151 s of user CPU time against 151 s. The arc job with the most side states (the first of equals) searches max_capacitance and starts ahead of the other arc jobs of its cell, which wait for it. A line naming the corner and the job is printed as each job ends. report.md gives each job's CPU time, counted in its worker with ngspice included, and its sum per cell and over the corner.

With `--corners` the jobs of every corner are planned together, under the cost rule above over all of them, and run in one pool, so that no worker waits for the last cell of one corner before the next corner starts. Each corner keeps its own run folders and lock, and its files are written by the same code as a run of that corner alone, so that its Liberty files, threshold models, Verilog models and corner library are the same bytes. A repeated item, or two items that name one folder (1.8 and 1.80), is refused with status 2 before anything runs, and so is the whole list when another run holds one of its corners. The exit status is the worst over the corners. The eight ring corners other than tt_025C_1v80 are built with

    yoke char cells/ --corners tt:1.6:25,tt:1.95:25,ss:1.6:25,ss:1.8:25,ss:1.95:25,ff:1.6:25,ff:1.8:25,ff:1.95:25 --cells inv_1,nand2_1,nand3_1 -o build/ --no-cache

A failed run is never given a default. When ngspice reports an error or a threshold is never crossed after three longer windows, the whole cell is left out as for a Liberty miss, also with `--keep-going`, and `yoke char` exits with status 1, which no row of signoff/left_out can change. A netlist that ngspice cannot read fails the same way, with ngspice's own message. A missing cells folder or one that is a file, an unknown corner, a kit file that cannot be read, an empty or repeated `--cells` list, a left-out list that is a folder or, when given with `--left-out`, is missing, a temperature that is not a finite number or lies outside -273 to 348.2 C, a temperature or supply with so many digits that a file named after its corner would pass 255 characters, an output folder that is a file or cannot be written, and a cache folder (OUT/cache) that cannot be written unless `--no-cache` is given, are refused with status 2 before anything is written. The device models run on inv_1 from -273 C up and fail at 0 K, and above 348.2 C BSIM4 clamps the junction potential of pfet_01v8 at 0.01 V.

A corner's folder is named as the kit names its corners (tt_025C_1v80), and a temperature or supply with more digits keeps them all in the name (25.4 C is tt_025p4C_1v80 and 1.805 V is tt_025C_1v805), so that two corners never share a folder. An unknown cell name is refused with the list of short and full names that `--cells` accepts.

When a cell fails over an earlier build, its earlier Liberty, threshold model and Verilog files are removed, so that the corner library cannot take them in, and each removed file is named on stderr. Without `--keep-going` the earlier corner library is removed too, and stderr says so. A cell's three files are written under scratch names and renamed together once all three are written. When one of them cannot be written or renamed, the cell fails, and no file of it, new or earlier, is left in the corner folder. A Liberty file in the corner folder that the corner library cannot take in, such as one cut short, is named on stderr with the reason, and it is left as it is. The corner library is then not written, an earlier one is removed and named, report.md gives the reason, and `yoke char` exits with status 1. A run that fails in its run folder, where ngspice cannot start or cannot read its deck, says nothing of the cell, so the cell keeps its earlier files, stderr names them, and `yoke char` exits with status 1. The output folder may hold spaces, because ngspice is given the files of its run folder by names relative to that folder. A model library path (under PDK_ROOT) that holds a space, a tab or a quote is refused with status 2 before anything runs, because ngspice's `.lib` cannot read it even when it is quoted, and a link without them can be given as PDK_ROOT instead.

Only one `yoke char` run may use a corner of an output folder at a time. A second run is refused with status 2 and the first run's process id, because the two would share run folders. SIGINT or SIGTERM ends every worker and ngspice process, removes the run folder of each corner of the run and, if this run made it, each corner folder while it is empty, writes no model and exits with 128 plus the signal's number. A corner folder that was there before the run is kept. The lock file (OUT/run/CORNER.lock) and, unless `--no-cache` was given, the cache entries of the jobs that had finished are left in place, and the message says so.

## 3 Driver waveforms

`yoke wave` computes the near-end and far-end waveforms of a cell driving an RC load in three ways and prints their delay (from the input's 50% point to the node's 50% point) and slew (20 to 80%) for both output edges, with each method's error against ngspice.

    yoke wave nand3_1 A --slew 20p --line R=500,Cn=20f,Cf=480f
    yoke wave inv_1 A --slew 50p --ladder N=10,R=2k,C=400f --corner tt_025C_1v80

The three ways are the following.

| Method | How |
|---|---|
| threshold method | steps along the ladder ("Driver Waveform Computation", slides 9 and 10). At each threshold the time and the dynamic capacitance Cd are found together: the threshold model gives the time T(V, Cd) directly, the driver's charge over the step is the table's current between the two levels taken at the step's start, middle and end (Simpson's rule) less the charge of the driver's own output capacitance at the step's actual rate, and the load's charge comes from the wire solver with the driving point moving linearly. No I(V, C) table is built. |
| Ceff baseline | one effective capacitance, charge-matched up to 50% of the swing, iterated to 0.1% |
| ngspice | the transistor netlist with the same input ramp and the load written with its values exactly as typed, each output edge in a transient of its own from DC |

A pi load is `R=...,Cn=...,Cf=...` and an RC ladder `N=...,R=...,C=...`, with the total R and C split into N equal sections and the far end at the last node. Values take SPICE suffixes (f, p, n, u, m, k, meg) and nothing after them, and items are separated by commas. Items separated by spaces, or a value with a space inside, are refused with a message that says so. The first line of the report names the model's corner and gives each load value in ohms and farads as it was read, so that R=1M shows as 1 mohm, as SPICE reads it. R must be at least 1 mohm, because beside a smaller resistance ngspice's matrix loses the driver's currents (a zero resistor becomes 1e-12 ohm there, and its reference leaves the rails). One lumped capacitance is given as `--line R=1,Cn=500f,Cf=0`, where R carries no current. `--slew` needs its scale factor next to the number (20p or 20ps), and a negative value is refused with its own message, also when it follows a space. A load whose total capacitance lies off the threshold model's load axis (below its least load or above its largest), or a slew outside its slew axis, is refused before ngspice runs. So is a load whose far end would pass 80% of the swing, at its Elmore time constant (R times the far capacitance of a pi load), later than the longest window that the reference runs from the table estimate, because the reference would then find no 80% crossing. The wire solver is Yoke's own modified nodal analysis with trapezoidal companion models for RC trees with grounded capacitors. Its step is taken in the eigenbasis of the net's conductance and capacitance, computed once per net after the nodes without capacitance are condensed by a Schur complement, so that a step of any length costs a diagonal scaling and two small products, and every admissible trial load of a step is balanced in one call before Brent's method refines the root. A load without any capacitance is refused. Where no Cd on the threshold model's load axis balances a step, the method reports which step failed and the bracket it searched. The first threshold balances the whole charge from the rail, with the far nodes free to follow, so a load behind a small resistance is seen whole, and a near end lighter than the axis's least load (0.02 fF) takes that load, the one clamp of the method. The driver's own output capacitance is fitted from the threshold model at its fastest slew: once the input has settled, dT/dV at a level is a line in the load whose intercept over slope is that capacitance. doc/wave_study.rst gives the measurements that chose this form. The threshold model's loads reach from 0.02 fF, below the Liberty axis, because a small near-end capacitance behind a large resistance starts with a Cd below 0.5 fF.

The threshold model is read from the corner's folder under `--build`, and a model whose cell, corner or netlist differs from the one asked for is refused with both values named. The corner is the folder's name, and the netlist is compared by the SHA-256 of its text, which `yoke char` records in the model. The default side state is the arc's slowest at the given slew and total load, and `--state B=1,C=1` names another, with each pin once. `--state` on an arc without side states is refused. A wave row of signoff/left_out (Sec. 4) leaves its arc and output edge out of what `yoke wave` serves at its corner for loads in the resistance band of the row's own load and in the bands above it. The bands are below 500 ohm, 500 to 2000 ohm, and 2000 ohm and above, and a load's resistance is the largest from the driver to a sink (R of a pi load, the total R of a ladder). One edge left out is reported without its figures, and an arc with both edges left out is refused with the band and the listed load. `yoke char` writes the playback and wave rows of a cell and corner into the cell's threshold model, and `yoke wave` applies the model's own rows together with those of the list given with `--left-out` or found beside the cells folder, naming the source of each row. A list that disagrees with the model is no error, because both apply. The two inv_8 A->Y rows list loads of 2000 ohm, so inv_8 A->Y is served below 2 kohm. A PNG of the three methods' waveforms is written under `-o` (default build/wave/), named after the cell, pin, side state, slew and load (nand3_1_A_B1C1_20ps_R500_Cn20f_Cf480f.png). Each run simulates in a folder of its own under `-o`, which is removed after a successful run and kept after a failure, so that several runs can share `-o`. An `-o` that names a file, or that cannot be made or written, is refused with status 2 before anything runs. SIGINT or SIGTERM ends the ngspice run at once, removes the run folder, says so and exits with 128 plus the signal's number. At a corner outside -40 to 125 C the report and the picture say that the model is extrapolated.

The ngspice reference is refused, and gives no figure, when a node of the load sits more than 5% of the supply from a rail before the input moves, or swings more than 50% of the supply past a rail at any time. The second margin is wide because the input's coupling onto a lightly loaded output is real (28% past a rail on inv_8 at 10 ps at ss_n40C_1v60).

The wave check, `python3 -m yoke.checks.wave build/tt_025C_1v80 --cells cells/`, draws 30 unseen loads for every arc of every cell (a pi load and ladders of 5, 10 and 20 sections in turn, R from 50 to 5000 ohm, total C up to four times max_capacitance, log-uniform, with the input slew and side state drawn too, fixed seeds), and holds the threshold method's near and far delay and slew on both output edges to 5% or 2 ps of ngspice. A failed result is a miss. Five named cases are held to the same bound: the specification's nand3_1 A at 20 ps into R=500, Cn=20f, Cf=480f, inv_8 A into the same load, inv_8 A at 10 ps into R=2000, Cn=50f, Cf=950f and into N=5, R=2000, C=3000f, and mux2i_1 A0 [A1=1,S=0] at 37.18 ps into R=2282, Cn=0.3028f, Cf=2.5f. For each named case the check also prints the Ceff baseline's errors beside the presentation's claim, without a bound. The two inv_8 cases at 10 ps miss (doc/design_review.rst, R35), and so does the mux2i_1 case, whose load starts the method from the rail while ngspice's far end still lags the input's coupling (doc/wave_study.rst, Sec. 6). These and the three drawn loads that miss, all behind 2 kohm or more, are listed in signoff/left_out. The reference runs every load shape of a cell in one ngspice session, whose deck holds a near capacitor and a ladder of 20 sections; a pi load or a shorter ladder leaves the sections past its own without capacitance. `--cell` limits the drawn loads to some cells and `--pin` to one input. The check fails on any miss that no wave row of signoff/left_out lists. A wave row names one load and input slew, and excuses a miss into that load alone, of the same cell, arc, output edge and corner, with the same load values and the slew equal at the row's printed digits, so every other miss of the arc still fails. An excused miss is printed as excused by signoff/left_out with its error, and a listed load that is within the bound is printed as a note, so that its row can be removed. The three planted wave faults run with a row on the first load that they draw (tests/cases/wave_row), so each must be caught on another load.

The check takes one or more corner folders and runs every cell of every corner in one process pool, the costliest first, with one ngspice session per cell and corner. Each corner keeps its own wave rows, named cases and seeds. With more than one folder every line names its corner after the arc and edge, as in `wave: CELL ARC EDGE misses at CORNER: ...`, and the totals are followed by one line per corner with its edges, misses, excused misses and worst share of the bound. A folder without threshold models and two folders of one corner are refused with status 2. The eight ring corners hold the ring cells alone, so they are run with `--cell inv_1 --cell nand2_1 --cell nand3_1`, and tt_025C_1v80 with all seven cells in a run of its own.

With `--ring ring/ro11.v --spef ring/ro11.spef` every net that a cell drives through an arc whose input another cell drives is a named case at every corner given. On ro11 these are n0 to n10, u_nand through A->Y with B and C high and each inv_1 through A->Y. The check runs the rounds of `yoke sdf` at the corner (with `--input-slew`, default 20p) and takes the slew at the arc's input on which they settle for each input edge. The method runs on the net's SPEF tree with the sink pin's Liberty capacitance of the net's edge added, which is the network that `yoke sdf` times, and it is held to the same bound at the driver pin and at the sink pin on both output edges. The reference deck holds one copy of the cell for every ring net that the cell drives. Each copy's input has a source of its own, its side pins are tied to the rails, and its output drives the net with every SPEF resistor and capacitor written once with its value, a coupling capacitor grounded at its own node as the method takes it, and the sink pin's capacitance altered for each edge. A copy whose source is held stays still, so the drawn loads run as before and one model load serves the cell and corner. A ring net is printed with the load SPEF=NET, its miss fails unless a wave row names that net, and a line per corner gives the ring nets' edges, misses and worst share. The table below gives the worst share of the bound over the 22 edges of the ring nets at each corner in the CI run at 78f8885.

| Corner | Worst share | Corner | Worst share | Corner | Worst share |
|---|---|---|---|---|---|
| tt_025C_1v60 | 0.13 | ss_025C_1v60 | 0.12 | ff_025C_1v60 | 0.12 |
| tt_025C_1v80 | 0.17 | ss_025C_1v80 | 0.15 | ff_025C_1v80 | 0.06 |
| tt_025C_1v95 | 0.07 | ss_025C_1v95 | 0.18 | ff_025C_1v95 | 0.07 |

## 4 Outputs

The files of one corner are written as the table below shows.

| File | Contents |
|---|---|
| CORNER/CELL.lib | a whole Liberty library of one cell, checked by sign-off |
| CORNER/CELL.mvtm.json | the threshold model: cell, corner, SHA-256 of the cell's netlist, ladder, lookup, the left-out rows of the cell and corner, and per arc, side state and output edge the crossing times on the slew and load axes |
| CORNER/yoke_CORNER.lib | every cell of the corner in one library, for users and Yosys |
| CORNER/report.md | transients, model loads, jobs, refinement, transients by cause, time taken, the left-out list read and anything left out |
| CORNER/verilog/CELL.v | Verilog model with the function and a specify block, one set per corner |
| cache/KEY/ARC.json | measured crossing times of one arc, or of the max_capacitance search, keyed by the deck, simulator, kit stamp, ladder and measurement version |
| sheet/ | error histograms per arc class, delay plots, the ring period table and the datasheet (datasheet.pdf, with a CSV per figure and table in datasheet/), written by `yoke sheet` |

Each cache entry holds the SHA-256 of its numbers beside them. On reading, an entry whose ladders do not hold 23 finite times each, whose charges are not finite numbers or whose checksum does not match is discarded and simulated afresh, and stderr names the cache file and the entry. A cache file that does not parse is discarded whole in the same way. It is not refused, because it is read only when a job reaches its arc, and the cache holds nothing that a run cannot make again.

Liberty samples of the seven cells at tt_025C_1v80 are committed in doc/samples/, and sign-off holds them equal to the ones CI rebuilds.

The threshold model is read with monotone piecewise cubics (Fritsch and Carlson, as scipy's PchipInterpolator) along the slew axis and then along log load, applied to the first ladder time and to the increments between successive ladder times, which are summed. The cubic stays between an interval's end values, so positive increments stay positive and the ladder keeps its order at every point, which a cubic of the times themselves does not (inv_8 A's 99% fall time came 0.054 ps before its 98% time at 17 ps and 0.02 to 0.06 fF). A slew or load off the axes is refused, never extrapolated. The file names its lookup ("pchip-increments"), and a file of an earlier format version is refused with a request to run `yoke char` again. The Liberty tables stay bilinear.

The threshold model is checked by playback in ngspice, `python3 -m yoke.checks.playback build/tt_025C_1v80 --cells cells/`. For each side state it draws 20 unseen points (fixed seeds, log-uniform over the model's axes with its extra loads, at least 0.5% off every grid value and midpoint, one in the last interval of each axis) and adds the named cases below. At each point the model's 23 ladder times of each edge, read with its own lookup, are played back as a PWL source in the same deck as the transistor cell, driven by the same input into the same load, in a transient of each input edge from DC, and every ladder time of the two nodes must agree within 5% or 2 ps. It prints each side state's and edge's worst item and fails on any miss that signoff/left_out does not list. Like the wave check (Sec. 3), it takes one or more corner folders, runs every cell and corner in one pool, keeps each corner's playback rows, and with more than one folder names the corner in every line and ends with a line per corner.

The named cases are given in the table below.

| Cell | Side state | Point | Case |
|---|---|---|---|
| xor2_1 | A->X [B=0] | grid point nearest 23.05 ps, 0.889 fF | output dips to about 5% of the swing before the edge |
| a22oi_1 | B1->Y [A1=0,A2=0,B2=1] | grid point nearest 650.7 ps, 1.764 pF | slow start of a heavy load |
| inv_1 | A->Y | grid point nearest 190 ps, 0.5 fF | 99% time not monotone in slew |
| a22oi_1 | A1->Y [A2=1,B1=0,B2=0] | 700.2 ps, 0.114 fF | rising output's 1% time, 7.5 times the bound off while the model carried the first edge's history |
| xor2_1 | B->X [A=1] | 62.7 ps, 0.234 fF | rising output's early times, 2.1 times the bound off while the model carried the first edge's history |

signoff/left_out lists what is left out by a committed decision, one row each with its measured error, and each row has a row `left_out:KEY` in signoff/pending. The keys and their effects are given in the table below.

| Key | Effect |
|---|---|
| `playback:CORNER:CELL:STATE:EDGE` | `yoke char` marks the side state (as in A->X[B=0]) and output edge as left out in the threshold model it writes and copies the row into it, so that the playback check still measures it and the model's lookup refuses to serve it |
| `wave:CORNER:CELL:ARC:EDGE:SLEW:LOAD` | the wave check excuses a miss into the load (as the check prints it, SPEF=NET for a ring net) at the input slew (in ps, such as 10ps), `yoke char` copies the row into the cell's threshold model, and `yoke wave` leaves the arc and edge out from the load's resistance band up (Sec. 3) |
| `liberty:CORNER:CELL:ARC` | `yoke char` exits with status 0 after a Liberty miss on the arc (as in A->Y) at a cap, and still leaves the cell out (Sec. 2) |

A row whose load or slew cannot be read, or that is negative or missing, is refused with its line number, and so is a wave row of the earlier form without them. A wave row that names a ring net excuses that net's miss alone. It gives no resistance and so sets no band, and `yoke wave` and `yoke sdf` refuse its arc at its corner with that reason while it is listed. In this release the list holds six wave rows at tt_025C_1v80, all into loads of 2 kohm or more: inv_8 A->Y fall at two loads and rise at one, xor2_1 B->X fall, mux2i_1 S->Y fall and mux2i_1 A0->Y fall (Sec. 3).

`yoke sheet build/` reads sign-off's reference CSV (build/signoff/yoke/models/reference.tt_025C_1v80.csv) and the arcs items of its report.json, and writes one histogram and one CSV per arc class (table kind, output edge and timing sense) against the kit's tables and against the direct runs, with build/sheet/classes.csv holding each class's median. It also plots delay against load for every arc at each slew. A second run replaces the files that `yoke sheet` wrote (each carries its stamp) and refuses an output folder whose histograms/, delay/ or datasheet/ folders, classes.csv or datasheet.pdf hold a file that it did not write, naming the file and changing nothing. An `-o` that is a file, lies under a file or cannot be written is refused with status 2 before anything is written, and so is a file in the place of one of those folders or a folder in the place of classes.csv. With `--ro` it also writes the ring period table, ring_period.csv and ring_period.md, under the same rules (Sec. 5), and the datasheet, build/sheet/datasheet.pdf. A run without `--ro` removes the table and the datasheet that an earlier run wrote, because the datasheet needs the ring.

The datasheet is an A4 PDF written with matplotlib from the build's own results, and it holds the sections given in the table below. Each figure and table is numbered, introduced by a sentence and followed by a caption that names what it was read from: the build folder, the report.md of each corner shown with its SHA-256, the commit of the project (`git rev-parse HEAD`, marked +modified when tracked files differ from it, or unknown outside a checkout) and, for the ring, each corner's SDF and SPEF. The caption also names the CSV, build/sheet/datasheet/NAME.csv, that holds every number of the figure or table. A corner outside -40 to 125 C is marked extrapolated in every figure and table where it appears. The PDF carries no creation date, so the same build gives the same file.

| Section | Contents | Read from |
|---|---|---|
| 1 Cells and corners | each cell's function, area, arcs and corners built, each corner's report.md, and the rows of the left-out list | the Liberty files and report.md of each corner folder, cells/cells.toml, signoff/left_out |
| 2 Ring period | the ring period table with the runs behind each row, and the period against supply for each process with the 10% band about the ngspice period | build/ring/CORNER/ring.json |
| 3 Delay against load | cell_rise and cell_fall of every arc at each input slew, eight arcs a page, for each corner built | the Liberty files of each corner folder |
| 4 Driver waveforms | the near-end and far-end waveforms of the threshold method, the Ceff baseline and ngspice for each named case of the wave check at each corner, with their delays, slews and errors against ngspice | build/wave/CORNER/named/*.json |
| 5 Error histograms | the error of each arc class against the kit's tables and against the direct runs, with its median | sign-off's reference CSV and report.json |
| 6 Figures not met | the rows of the pending and left-out lists, word for word | signoff/pending, signoff/left_out |

`--cells` gives the cells folder (default cells/), and `--pending` and `--left-out` give the two lists (default signoff/pending and signoff/left_out beside the cells folder). `--no-pdf` writes the ring period table without the datasheet. Every source of the datasheet is read and checked before anything is written, and a missing or garbled one is refused with status 1, naming it and the run that makes it. This holds for a corner folder without report.md, a named case of the wave check without its file (nand3_1's at every corner that holds nand3_1, and inv_8's and mux2i_1's where they are built), a named case file that does not hold the wave check's schema, a ring result without its SPEF, and a missing cells.toml, pending list or left-out list. A named case on which the threshold method failed has no method waveform, and its figure and table give the method's reason. On a build of the nine corners as CI makes it, `yoke sheet build/ --ro ring/ro11.v` wrote a datasheet of 33 pages in 32 to 50 s of wall time on a machine shared with a CI run, of which the histograms and delay plots alone took 15 to 19 s.

The wave benchmark, `python3 bench/wave.py build/tt_025C_1v80 --cell inv_1`, times the threshold method on 100 drawn nets and ngspice on 10 of them. The characterisation benchmark, `python3 bench/characterise.py -j N`, runs `yoke char` afresh on all seven cells and prints its wall time, the CPU time of its whole process tree (ngspice included), transients, model loads and the peak memory of the tree.

## 5 Back-annotation

`yoke sdf` writes the SDF of a gate-level netlist from its SPEF at one corner, with every cell delay and wire delay taken from the threshold method (Sec. 3), and writes the Verilog models of the cells that it uses beside it.

    yoke sdf ring/ro11.v --spef ring/ro11.spef -o build/ro11.sdf

The netlist is read by Yosys (`read_liberty -lib` on the corner library, `read_verilog`, `hierarchy -top` with the module that the SPEF's *DESIGN names, or the only module, and `write_json`), so that its instances, connections and port directions are Yosys's reading of the Verilog. Every net of the netlist must have its D_NET in the SPEF, with the same driver and a node for every pin. Each sink pin's capacitance from the cell's Liberty file is added at its node, rise_capacitance on the net's rising edge and fall_capacitance on its falling edge, because a SPEF from OpenROAD carries wire parasitics only. For each net driven by a cell output, every input of the cell with an arc to that output gives a near-end waveform by the threshold method into the loaded tree, and the same near end drives the tree to the far-end waveform at every sink. An arc with several side states, or a non-unate arc, takes its slowest side state at the larger of its pin's two slews and the net's total load, as `yoke wave` does by default. A net from an input port is driven through its wire by a straight ramp of the input slew (20 to 80%) whose 50% point is at zero.

The figures are written as the table below shows.

| Entry | Value |
|---|---|
| IOPATH per arc | from the input's 50% point to the output's near-end 50% point, rise and then fall of the output, each from the input edge that gives it by the arc's sense (a negative unate arc's rise from the input's fall) |
| INTERCONNECT per sink | the far-end 50% time at the sink less the near-end 50% time, rise and then fall of the net, the largest over the driver's arcs |
| slew at an input pin | the far-end 20 to 80% time at the pin on each edge of its net, the largest over the driver's arcs |

Every input pin starts from the input slew. Each round computes every net again from the slews at its driver's inputs that the round before gave, until no slew moves by 0.1 ps or more, in at most 20 rounds, so a loop such as the ring converges with the rest. One line is printed per round with its largest slew change and where it was, and then a table of every net's driving arcs with their IOPATH values and the INTERCONNECT to each sink. ro11 settles in four rounds at tt_025C_1v80 (changes of 18.462, 2.974, 0.265 and 0.001 ps). Note that the slew at u_inv1's A is the largest over the nand3_1's three arcs, so the arcs from B and C, which stay high while the ring runs, set it (a rise of 38.46 ps against 28.03 ps from A).

The options of `yoke sdf` are given in the table below.

| Option | Meaning |
|---|---|
| `--spef` | SPEF of the netlist's wires |
| `-o` | SDF file to write; the cell models are written beside it as NAME.cells.v |
| `--corner` | corner folder name (default tt_025C_1v80) |
| `--build` | folder that `yoke char` wrote (default build/) |
| `--cells` | folder with cells.toml (default cells/) |
| `--left-out` | committed list of left-out arcs (default: signoff/left_out beside the cells folder, if present) |
| `--input-slew` | slew at the input ports and the first round's input pins, with its scale factor (default 20p) |

The files are written as the table below shows.

| File | Contents |
|---|---|
| NAME.sdf | SDF 3.0 with DESIGN, VENDOR, PROGRAM, VERSION, DIVIDER /, the corner's VOLTAGE, PROCESS and TEMPERATURE and TIMESCALE 1ps, and no date, so that a run writes the same file each time; one CELL of the design holds every INTERCONNECT and one CELL per instance its IOPATHs |
| NAME.cells.v | the Verilog model of every cell that the netlist uses, once each, from CORNER/verilog/CELL.v, with `timescale 1ps/1fs and the specify delays in ps; its first line names the files that it was made from |

Each value is in ps with three decimals, written alone in its brackets, as in `(IOPATH A Y (36.451) (27.592))`. OpenSTA reads a single value and the forms (v::v) and (v:v:v) alike, but Icarus takes the middle value of a triple, so it leaves a delay written as (v::v) unannotated without a word and reports "Chosen value not defined" for a VOLTAGE or TEMPERATURE written so. Icarus also applies SDF values in the time unit of the module that it annotates and ignores the SDF's TIMESCALE (iverilog issue 947): an IOPATH in the cell's unit and an INTERCONNECT in the unit of the module that holds the net. So the cell models are written in ps, and the netlist, which has no timescale of its own, must be compiled after them (`iverilog -gspecify -ginterconnect NAME.cells.v ro11.v bench.v`). Without -ginterconnect Icarus drops the INTERCONNECT entries. Icarus then runs ro11 at a period equal to the sum of its stages' rise and fall delays, wires included, from the SDF.

A missing netlist, SPEF, corner folder or corner library, a netlist that Yosys cannot read, a cell that cells.toml does not list or that has no threshold model, Liberty file or Verilog model at the corner, a net missing from the SPEF or whose D_NET names another driver or lacks a pin, a net without exactly one driver, an `--input-slew` that is garbled or lies off a threshold model's slew axis, and an `-o` that is a folder, lies under a file or cannot be written are refused with status 2 before any net is computed. So is an arc and output edge that a wave row of the left-out list or of the threshold model leaves out for the band of the net's resistance to its farthest sink (Sec. 3), or that the threshold model marks as left out, because the SDF needs both edges of every arc. A net load whose total lies off a model's load axis, and a slew at an input pin that a wire takes off a model's slew axis, are refused with status 2 as `yoke wave` refuses them. An `--input-slew` at the axis's upper end can be refused so, because a straight ramp through a wire keeps its 20 to 80% time only to rounding. A failed threshold method is an error naming the net, the arc and the method's reason, and a loop whose slews still move after 20 rounds is an error naming the net, pin and edge that moved most and by how much. Both exit with status 1 and write nothing.

The SDF benchmark, `python3 bench/sdf.py --build build`, runs `yoke sdf` on ro11 and prints the wall and CPU time of the whole command, its rounds and the time of each net in a round. At tt_025C_1v80 the command took 2.229 s of wall time and 2.226 s of CPU (median of three runs on one core, beside a two-core CI run) against its budget of 2 s (signoff/pending). Its four rounds took 1.147 s, about 26 ms a net and round, and the SPEF, netlist, models and writing 0.094 s, so about 0.99 s lies in Python's start and imports.

The readers check reads what `yoke sdf` writes. With `--netlist ring/ro11.v --top ro11 --spef ring/ro11.spef --sdf build/ro11.sdf --cell-models build/ro11.cells.v` beside the corner library, OpenSTA reads the library, the netlist, the SPEF and the SDF with no error or warning and must report every net annotated from the SPEF and every cell arc and net arc annotated from the SDF (13 and 13 on ro11), and Icarus compiles the cell models, the netlist and a testbench of its own that calls $sdf_annotate under -gspecify -ginterconnect, with no warning or error from either tool. The small design that Yosys maps is named with `--design` and its top with `--design-top`. CI runs the check on ro11 at tt_025C_1v80.

The ring check runs ro11 in Icarus on the SDF of each corner given and holds its period to the transistor-level ring in ngspice (yoke/ring.py) within 10%. Each corner's SDF is written by its own run of `yoke sdf` into the corner folder, as build/CORNER/ro11.sdf with build/CORNER/ro11.cells.v beside it, and the checks find it there.

    python3 -m yoke sdf ring/ro11.v --spef ring/ro11.spef --corner ss_025C_1v60 -o build/ss_025C_1v60/ro11.sdf
    python3 -m yoke.checks.ring build/tt_025C_1v80 build/ss_025C_1v60 ... --netlist ring/ro11.v --spef ring/ro11.spef --cells cells/ --work build/ring

The options that the ring and paths checks add to their inputs are given in the table below.

| Option | Meaning |
|---|---|
| `--sdf-dir` | folder that holds each corner's SDF as CORNER/NAME.sdf, NAME being the netlist's (default: the parent of each corner folder) |
| `--sdf` | SDF of the one corner given, in place of `--sdf-dir` |
| `--cell-models` | cell models of the one corner given, ring check only (default: NAME.cells.v beside the SDF) |
| `--left-out` | committed list of left-out arcs (default: signoff/left_out beside the cells folder) |
| `--pending` | pending list (default: signoff/pending beside the cells folder) |
| `-j` | worker processes (default: one a core that the process may use) |
| `--work` | folder that holds a subfolder of runs for each corner |

The ngspice runs of every corner go to one pool of forked workers, each ngspice run with one thread. A corner's quarter-step run is submitted as soon as its first run ends, with that run's step and window, so no worker waits on one corner while another corner has a run to make. The Icarus runs are made in the main process before the pool starts. A failed run fails its own corner, the other corners are still checked, and the check prints one block per corner and then a summary line per corner with its verdict, the wall time of its runs and their ngspice CPU time.

The testbench ring/tb_ro11.v is compiled after the cell models and the netlist with -gspecify and -ginterconnect, and it annotates the SDF given as +sdf=PATH. It holds en low for two expected periods, requires n0 and n10 to rest high, raises en and prints the time of every edge of u_nand's output (n0). The period is the mean of cycles 3 to 8, from rising edge to rising edge, and the high time of n0 is averaged over the same cycles. The expected period is the hand sum below, passed as +expected_ps. The testbench stops with an error and status 1 when fewer than eight cycles come within 40 expected periods of en (+periods), and +hold keeps en low. Any line of iverilog or vvp that holds "warning" or "error" in any case, such as an SDF WARNING, fails the check. The period and high time that the testbench prints must follow from its printed edges to 0.001 ps.

The hand sum is taken from the SDF alone. From u_nand's output the check follows the one INTERCONNECT of each stage's output and the one IOPATH from its sink, until the loop returns to u_nand. The period is the sum over the eleven stages of the rise and fall IOPATH of the loop's arc (u_nand's A to Y and each inverter's A to Y) and of the rise and fall INTERCONNECT to the next stage. A swap of rise and fall leaves this sum unchanged, because every stage makes one rise and one fall in a cycle, so the high time of n0 is summed as well. It is the rising INTERCONNECT of n0, then each stage's delay and wire on the stage's output edge (falling at odd stages and rising at even ones), and then u_nand's fall. The Icarus period and high time must each lie within 0.001 ps of their hand sums. Every SDF value is a whole number of fs and the testbench runs at 1 fs, so Icarus places every edge exactly, and the smallest wire delay of the ring (43 fs) is far above this bound. The ngspice period is that of `converged_ring` at a quarter of its step, and the Icarus period must lie within 10% of it, taken against the ngspice period.

At tt_025C_1v80 the check gave the figures below.

| Figure | Value |
|---|---|
| hand sum of the SDF | 577.482 ps, high time 294.063 ps |
| Icarus period | 577.482 ps, high time 294.063 ps |
| ngspice period | 592.681 ps at a maximum step of 0.075 ps (592.686 ps at 0.301 ps) |
| Icarus against ngspice | -2.564% |
| cell delays of the loop, rise and fall | 305.804 and 270.400 ps in the SDF, 308.856 and 282.620 ps in ngspice |
| wire delays of the loop, rise and fall | 0.644 and 0.634 ps in the SDF, 0.612 and 0.592 ps in ngspice |

Each stage's rising delay in the SDF lies within 1.4 ps of ngspice's. The falling IOPATHs lie 1.0 to 2.5 ps below ngspice but for u_inv1's (27.592 ps against 25.511 ps), whose IOPATH was computed at the slew that the nand3_1's B and C arcs set. Together the falling delays account for 12.2 ps of the 15.2 ps by which the Icarus period falls short. The Icarus run takes about 0.03 s.

At the nine datasheet corners, in the CI run at 78f8885 (tt_025C_1v80 from the build of the seven cells and the eight others from the build of inv_1, nand2_1 and nand3_1), the check gave the periods below, in ps. At every corner the Icarus period equals the hand sum to 0.001 ps.

| Corner | Icarus and hand sum | ngspice | Icarus against ngspice |
|---|---|---|---|
| tt_025C_1v60 | 702.954 | 731.226 | -3.866% |
| tt_025C_1v80 | 577.482 | 592.681 | -2.564% |
| tt_025C_1v95 | 517.399 | 525.771 | -1.592% |
| ss_025C_1v60 | 839.180 | 878.826 | -4.511% |
| ss_025C_1v80 | 676.685 | 699.031 | -3.197% |
| ss_025C_1v95 | 598.804 | 613.831 | -2.448% |
| ff_025C_1v60 | 607.948 | 622.744 | -2.376% |
| ff_025C_1v80 | 509.995 | 515.385 | -1.046% |
| ff_025C_1v95 | 461.779 | 462.406 | -0.136% |

In that run, on six cores beside a CI run on two others, the nine corners took 71.6 s of wall time, each corner's two ngspice runs took 34.5 to 47.3 s of CPU, and the nine runs of `yoke sdf` took 23 s together.

The SDF is read by the check's own small reader, which takes each entry in the form that `yoke sdf` writes, one to a line. The following are refused with status 2 before anything runs: a line with IOPATH, INTERCONNECT, INSTANCE, TIMESCALE, VOLTAGE, PROCESS or TEMPERATURE in any other form (such as a triple, a negative value or a fourth decimal), a TIMESCALE other than 1ps, unbalanced brackets, a repeated entry, an SDF written at another process, supply or temperature than the corner folder's threshold models, a loop that does not close or has an even number of stages or no delay in one half cycle, cell models or a netlist with a timescale other than 1ps/1fs, a corner folder whose name differs from its models' corner or that holds no report.md, a corner given twice, a missing SDF or cell models (the message gives the `yoke sdf` command that writes them), and `--sdf` or `--cell-models` with more than one corner. A refusal at any corner stops the check before any corner runs. A failed Icarus run, a miss of either hand sum, a failed ngspice ring (two steps more than 1% apart included) and a period past the bound fail the check with status 1.

The check removes build/ring/CORNER/ring.json of every corner given when it starts and writes each again once that corner's periods are known. The file holds the verdict, both periods and their difference, the hand sums, both ngspice runs, every stage's delays from both sources, the paths and SHA-256 digests of the netlist, the SDF and the corner folder's report.md, the corner folder, the cell models and the commit (`git rev-parse HEAD`, marked +modified when tracked files differ from it, or unknown outside a checkout).

A corner cannot hold the ring when the corner library lacks a cell of the ring (nand3_1 or inv_1) or the corner folder lacks its Liberty file or threshold model, or when an arc of the loop (nand3_1 A to Y with B and C high, inv_1 A to Y) is left out for the band of the net that it drives. The arc is left out by a wave row of the left-out list or of the cell's threshold model whose resistance band is at or below the band of the net's largest resistance to a sink (Sec. 3), or by a table that the threshold model marks as left out. The ring's nets lie between 19.7 and 32.9 ohm, in the band below 500 ohm, so only a row in that band takes a corner out. Such a corner is taken out of the ring and paths checks. Each check prints that it was left out and why, with the arc, the row and its measured error, or the liberty row that left the cell out, and the ring check writes a ring.json with the verdict "left out" and those reasons. The corner must stand on the pending list as a row ring:liberty:CORNER/present, which is also sign-off's row for a corner whose libraries ring.toml drops, and a left-out corner without that row fails the check with status 1. Such a row for a corner that is given and not left out is refused with status 2, so that the pending list never names a corner that is checked. A missing corner library, or a threshold model of a ring cell that cannot be read, is refused with status 2 as a broken build and never taken for a left-out corner.

`yoke sheet build/ --ro ring/ro11.v` also writes the ring period table as build/sheet/ring_period.csv and as a Markdown table, build/sheet/ring_period.md, and prints it. It holds one row for every corner folder of the build, read from build/ring/CORNER/ring.json, so the sheet runs no simulation of its own. The rows are in the datasheet's order of the corners: tt, ss and then ff, each by supply and then by temperature. A corner outside -40 to 125 C is marked extrapolated, and a left-out corner is a row that gives the reasons in place of the periods. The columns of the CSV are given in the table below.

| Column | Contents |
|---|---|
| corner | corner folder name |
| extrapolated | yes for a temperature outside -40 to 125 C, otherwise no |
| icarus_period_ps | period of ro11 in Icarus on the corner's SDF |
| ngspice_period_ps | period of the ngspice ring |
| difference_pct | Icarus against ngspice, in % of the ngspice period |
| hand_sum_ps | sum of the loop's IOPATH and INTERCONNECT values |
| left_out | why the corner was left out, empty for a corner that was checked |
| sdf, build, report, commit | the SDF, the corner folder, its report.md and the commit of the ring check's run |

A built corner without a ring result is refused with status 1, naming the corner, before anything is written. So is a result that cannot be read, one whose verdict is fail, one made from a netlist whose content differs from `--ro`, one whose difference does not follow from its two periods, one whose report.md digest differs from the corner folder's report.md (the corner was built again after the check), one whose SDF is gone or differs from its digest, and a corner folder whose name is not a corner name. An earlier ring.csv that yoke sheet wrote is removed.

The paths check times the ring opened at the nand3_1's A input with OpenSTA and holds the delay from u_nand/A to u_inv10/Y, eleven stages, to an ngspice run of the same opened ring (yoke/ring.py) within 10% on both edges of A, at each corner given.

    python3 -m yoke.checks.paths build/tt_025C_1v80 build/ss_025C_1v60 ... --netlist ring/ro11.v --spef ring/ro11.spef --cells cells/ --work build/paths

It takes each corner's SDF and its left-out corners as the ring check does. Each corner makes one job in the pool, which computes yoke sdf's rounds again, holds the SDF to them and runs both OpenSTA sessions, and as soon as it ends, its one or two ngspice runs (one for each settled slew) go to the pool.

The check writes an opened copy of the netlist, the SPEF and the SDF into its work folder. In the copy, u_nand's A is placed on a new input port (opened), and n10 keeps its whole load on the A pin of a second nand3_1 (u_load), whose node takes the place of u_nand's A in the SPEF and in n10's INTERCONNECT. So OpenSTA times the same stages into the same loads as the transistor run, which keeps n10 on the real A pin, and the loop is never broken at an arc of OpenSTA's own choice. The arcs of u_load are disabled, and its A pin is the path's endpoint. B and C are held at 1 with set_case_analysis and their arcs to Y are disabled with set_disable_timing, because OpenSTA 3.1.0 still times a held pin's arcs at a slew of zero and keeps the largest slew at the driver pin (with the arcs left in, the rising slew at u_nand/Y on the fall of A came out 37.61 ps against 26.98 ps). The port is driven with set_input_transition at the far-end slew at u_nand/A on which `yoke sdf` settled. The check computes the rounds again from the same build and goes on only when the SDF that they give is the SDF named, so the slew belongs to that SDF (use `--input-slew` when the SDF was written with another one).

Each source is timed in an `sta` session of its own by sta/paths.tcl, because dmp_ceff_two_pole returned a wire delay of zero after another calculator in one session. One session reads the corner library and the SPEF under OpenSTA's default delay calculator, dmp_ceff_elmore, and the other reads the library and the SDF. report_checks -format full is read in ps and every line must be understood. The path must pass the eleven stages in order with an inverted edge at each, every stage of the SDF session must equal its IOPATH and INTERCONNECT entries to 0.001 ps, and every net of the opened ring but the new port's must have parasitics in the SPEF session. A warning or error from OpenSTA, a missing `sta`, a report that cannot be read and a failed ngspice run each fail the corner with status 1, and a missing or refused input fails the check with status 2. It prints both delays beside ngspice's with their differences and each stage's cell and wire delays from all three sources, for each corner, and then a summary of every corner.

At tt_025C_1v80 the check gave the delays below, in ps.

| Edge at u_nand/A | ngspice | Liberty and SPEF | SDF |
|---|---|---|---|
| rise | 302.421 | 292.700 (-3.21%) | 294.668 (-2.56%) |
| fall | 284.019 | 276.806 (-2.54%) | 282.721 (-0.46%) |

Both sources time the falling output of every inverter 1.0 to 2.6 ps faster than ngspice (u_inv2 on the rise of A the most, by 2.639 ps from Liberty and SPEF and 2.476 ps from the SDF). The exception is u_inv1's fall in the SDF, 27.592 ps against 25.432 ps, whose IOPATH was computed at the slew that the nand3_1's B and C arcs set. At this corner alone the check took 9.6 s of wall time on two workers, of which 14.5 s of CPU went to two ngspice runs, one for each settled slew (24.108 ps rising, 13.234 ps falling).

At the nine datasheet corners, in the CI run at 78f8885, the check gave the delays below, in ps, with each source's difference from ngspice.

| Corner | Edge at u_nand/A | ngspice | Liberty and SPEF | SDF |
|---|---|---|---|---|
| tt_025C_1v60 | rise | 373.520 | 356.050 (-4.68%) | 358.804 (-3.94%) |
| tt_025C_1v60 | fall | 349.386 | 335.376 (-4.01%) | 344.059 (-1.52%) |
| tt_025C_1v80 | rise | 302.421 | 292.700 (-3.21%) | 294.668 (-2.56%) |
| tt_025C_1v80 | fall | 284.019 | 276.806 (-2.54%) | 282.721 (-0.46%) |
| tt_025C_1v95 | rise | 268.015 | 261.741 (-2.34%) | 263.728 (-1.60%) |
| tt_025C_1v95 | fall | 252.512 | 248.288 (-1.67%) | 253.576 (+0.42%) |
| ss_025C_1v60 | rise | 449.792 | 425.340 (-5.44%) | 429.578 (-4.49%) |
| ss_025C_1v60 | fall | 418.720 | 398.560 (-4.81%) | 409.513 (-2.20%) |
| ss_025C_1v80 | rise | 357.470 | 343.213 (-3.99%) | 345.715 (-3.29%) |
| ss_025C_1v80 | fall | 333.891 | 322.639 (-3.37%) | 330.879 (-0.90%) |
| ss_025C_1v95 | rise | 313.642 | 304.082 (-3.05%) | 305.979 (-2.44%) |
| ss_025C_1v95 | fall | 293.753 | 286.375 (-2.51%) | 292.732 (-0.35%) |
| ff_025C_1v60 | rise | 316.414 | 305.705 (-3.38%) | 308.232 (-2.59%) |
| ff_025C_1v60 | fall | 299.908 | 292.572 (-2.45%) | 299.623 (-0.09%) |
| ff_025C_1v80 | rise | 261.466 | 256.350 (-1.96%) | 258.183 (-1.26%) |
| ff_025C_1v80 | fall | 249.093 | 246.769 (-0.93%) | 251.717 (+1.05%) |
| ff_025C_1v95 | rise | 234.340 | 231.808 (-1.08%) | 233.545 (-0.34%) |
| ff_025C_1v95 | fall | 223.991 | 223.931 (-0.03%) | 228.138 (+1.85%) |

The largest difference, -5.44% from Liberty and SPEF on the rise at ss_025C_1v60, is about half the bound. In that run, on six cores beside a CI run on two others, the nine corners took 28.9 s of wall time, and each corner's jobs took 15.6 to 19.7 s, of which its ngspice runs took 13.2 to 17.4 s of CPU. The tests (tests/test_paths.py) read fixtures in tests/cases/paths, which tests/cases/paths/make_fixtures.py writes from a build.

## 6 Tools and packages

Yoke needs ngspice 45, OpenSTA (`sta`), Yosys, Icarus Verilog and the sky130A kit in $PDK_ROOT. The Python packages are numpy, scipy, matplotlib and liberty-parser, all served by the package registry.

Sign-off is the installed `signoff` command, configured in signoff/yoke.toml, which includes the locked limits in signoff/yoke.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists every figure not yet met and every part of the design not built yet.

## 7 Status

This release characterises and signs off all seven cells at tt_025C_1v80 and the three ring cells (inv_1, nand2_1, nand3_1) at the nine datasheet corners (tt, ss and ff at 1.60, 1.80 and 1.95 V, 25 C; signoff/ring.toml), plays their threshold models back in ngspice, computes driver waveforms into RC loads with `yoke wave` and checks them on every cell and corner built and on the ring's own nets, writes the ring's SDF with `yoke sdf` at every corner from the SPEF that ring/make_spef.sh extracted, and holds each to the transistor-level ring in ngspice (the ring check, with the period's hand sum) and to the opened ring timed by OpenSTA (the paths check). `yoke sheet` writes the error histograms, the ring period table over the corners built and the datasheet PDF, which `python3 -m yoke.checks.pdf` reads back. The four planted faults are caught by the playback and wave checks. Sign-off cannot name each ring corner's Verilog models, so `python3 -m yoke.checks.specify` holds their specify delays to the Liberty tables instead. The characterisation of the seven cells at tt and `yoke sdf` are still above their budgets, the release corners are not built yet, and each stands on signoff/pending with its reason.
