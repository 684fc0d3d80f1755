# ifclockstudy

We characterise ultra-low-voltage sequential cells drawn as sky130_fd_pr transistor netlists, so that a user can choose the topology of a ULV flip-flop, latch, clock gate or clock buffer on measured evidence. Each cell runs through ngspice as a library engineer would run it, and we write Liberty that OpenSTA and Yosys read.

## Cells

| cell | form | pins |
|---|---|---|
| ulv_sdff_1 | pass-gate master-slave scan flip-flop, master storage node drives the slave pass-gate | CLK, D, SI, SE, Q |
| ulv_sdff_iso_1 | the same with an inverter between master latch and slave pass-gate | CLK, D, SI, SE, Q |
| ulv_clkbuf_b10_1, _b15_1, _b20_1 | two equal inverters at beta ratio 1.0, 1.5 and 2.0 | A, X |
| ulv_clkbuf_b10_8, _b15_8, _b20_8 | a small first inverter and an output stage four times its width, at the same three ratios | A, X |

Both flip-flops have next state (SE & SI) | (!SE & D) on CLK rising, every device at 0.42/0.15 um, and two local clock inverters. Their Liberty marks D, SI and SE with nextstate_type data, scan_in and scan_enable, as the kit's scan flip-flops do, beside the test_cell that names the scan pins.

The clock buffers give X = A. The beta ratio is the pMOS width over the nMOS width, and every length is 0.15 um.

| buffer | first stage nMOS (um) | output nMOS (um) | max_capacitance (fF) |
|---|---|---|---|
| drive 1 | 0.42 | 0.42 | 50 |
| drive 8 | 0.84 | 4 fingers of 0.84 | 400 |

The drive-8 output stage is four repeated instances, never an m= multiplier. Its small first stage makes the rise and fall paths unequal, which two equal inverters would hide from a duty-cycle measurement. Each cell has a netlist in cells/ and a Verilog model in cells/verilog/, and each buffer variant is one library holding both drives (ulv_clkbuf_b15.lib holds ulv_clkbuf_b15_1 and ulv_clkbuf_b15_8).

## Method

Python renders the deck templates in decks/, runs one ngspice process per run folder (one thread each, a pool over the cores) and reads back what the decks print. Every loop over grid points and search steps runs inside one ngspice session.

| stage | what it does | writes |
|---|---|---|
| timestep | probe of the first guess, then the halving test of the maximum step of each deck kind with repeated setup searches | decks/timestep.toml, reports/timestep.md |
| characterise | pre-run of the library's own transitions, delay and transition tables, setup and hold, min_pulse_width, capacitance, leakage and internal power | build/measure/CORNER/ |
| check | direct runs at unseen points of every delay table and 4 points per constraint table | build/check/CORNER/ |
| liberty | one library per variant, with every entry that missed its gate left out, and the left-out list merged by cell so that cells run one at a time keep each other's rows | build/lib/CORNER/ulv_VARIANT.lib, build/lib/CORNER/left_out_ulv.json |
| judge | the gates again, on the Liberty as written | gate reports |
| pending | prints signoff/pending and fails on an accuracy row or an unlisted left-out entry | |
| account | every setup and hold arc of each cell in libs/ and build/lib is written or listed as left out, never both | |
| verilog | Verilog models with a specify block of middle table entries, from the committed Liberty of each corner, as min:typ:max triplets (tt_025C_1v80 twice, then tt_025C_0v60) where both are committed | cells/verilog/ |
| kitref-report | medians against the kit's tables, from a signoff run on signoff/kitref.toml | reports/kitref.md |
| times | core-seconds per stage and cell from the runner's log | |
| mapping | Yosys maps two small designs with every Liberty file in libs/ and build/lib, and OpenSTA reads each netlist (see Mapping gate) | build/mapping/CORNER/ |
| paths | OpenSTA times one clock-tree path with our Liberty, and ngspice simulates it at both corners (see Timed-path gate) | timed_paths.md in the report folder |

The definitions are the usual ones. Delay runs from 50% to 50%, transition from 20% to 80%, and every input is a straight ramp across those thresholds. Setup is the least data-to-clock offset at which the new value is stored and CLK-to-Q is at most 10% above its long-offset value. Hold is the least clock-to-data offset at which the later data edge disturbs neither Q nor the stored value, with CLK-to-Q within 10%. min_pulse_width is the narrowest CLK high or low pulse after which the new value is stored and Q settles within 5% of its new rail inside the capture window, which closes twice the long-pulse CLK-to-Q plus the CLK slew after the pulse's closing edge has ended. CLK-to-Q at that width is not held within 10% of its long-pulse value. Setup and hold are searched to 0.25 ps in every side state under which the data edge changes the next state. Setup, hold and min_pulse_width are searched with the middle of the cell's seven loads on Q, 5 fF for both flip-flops and the kit's, since the load moves a constraint through CLK-to-Q. The second line of each Liberty file names that load. A table holds the larger value, or where the larger state changes inside it, one table per side state carries its own (see Constraint tables).

The pre-run measures the lightest and heaviest output transitions of every cell of the library, flip-flops and buffers together, and the slew index spans them geometrically in seven points. Each cell's loads run from 0.5 fF to its own max_capacitance in seven points, so a drive-8 buffer's tables reach 400 fF and a flip-flop's 50 fF.

A delay table runs one row per slew, and a row midway in each slew interval as a probe. Where the mean of the two rows misses the probe by more than half the unseen-point bound at any load, in delay or transition, the probe becomes a row and its two halves are probed in the next round, up to four rounds and 15 rows. A cell's delay, transition and output power tables may so hold more slews than the library's index, and its input power tables stay on the index.

## Time steps and first guess

- A probe deck finds each cell's CLK-to-Q, or a buffer's delay, at the light load after a 1 ps clock edge. Its window starts at 50 ps and grows fourfold until Q settles, through at most 14 windows, with the step a 400th of the window. The slowest cell of the library gives the corner's first guess, which places the edges and sizes the windows of every later deck.
- The halving test starts at half the first guess and halves the maximum step of each deck kind until a figure moves by less than a tenth of its bound when the step is halved once more. Each setup search of the test is repeated six times with its edges shifted by a further sixth of the step, and a constraint step settles only where three standard deviations of the repeats lie under 1.5 ps.
- Every source edge reaches ngspice as a composed vector. Times substituted with `$&` keep 6 significant digits, which is a 1 ps grid at 100 ns.

| corner | delay | constraint | power | run |
|---|---|---|---|---|
| tt_025C_1v80 | 75 ps | 75 ps | 75 ps | halving at commit c3606cf, first guess 150 ps from a table of supplies, no repeats |
| tt_025C_0v60 | 55.1 ns | 430.6 ps | 55.1 ns | halving at commit e23ddd8, probe 110.2 ns |
| ss_n40C_1v28 | 750 ps | 750 ps | 750 ps | halving at commit c3606cf on the kit's dfxtp_1, no repeats |

At tt_025C_0v60 the setup figures settle at no step. They still move by 10 to 36 ps per halving down to 215 ps, while their repeats lie within 0.72 ps at 430.6 ps. We stop at the first step whose repeats hold, since the tables and the gate's fresh searches run at the same step, and list the move as unmet on signoff/pending. reports/timestep.md gives every step.

## Constraint tables

Each setup and hold table and each side state is one deck, and every search in it runs in the one ngspice session.

- The long-offset capture puts the data ramp 8 times the cell's CLK-to-Q plus Q transition (from the pre-run) ahead of the clock. It runs once for each clock slew in a deck, and later searches with that slew take its CLK-to-Q.
- A search starts from the nearest result already found in its deck, plus the step between the two points that the model predicts. The model is the pre-scan in the first round and the side state's own table in later ones. The first bracket is 1 ps either side, doubled at most 24 times until a pass and a fail are both simulated, and bisection then closes it to 0.25 ps within 24 steps of its own. At 0.6 V a clock slew step in the pre-scan moved setup by 63 ns, which took 6 doublings.
- The deck runs `destroy all` after reading each transient, so it never resets.
- Every transient starts from what a real write leaves, since each `tran` computes its own operating point. From the present start the pins start at their post-capture levels, with the stored levels that those levels give set in the netlist. A setup row moves the constrained pin to its pre-capture level and then writes with a full clock pulse, a hold row writes and then moves the pin, so Q switches at the capture in both. A pulse-width row writes the old value and then moves the first pin that decides the new one. The write pulse is twice the CLK-to-Q plus Q transition wide.
- The pins rest at their pre-capture levels for one long offset (8 times CLK-to-Q plus Q transition, plus the data slew) before the capture begins. A floating node of ulv_sdff_1's scan mux (muxs_p) leaks from where the last D edge left it, so hold depends on that rest. ulv_sdff_1's D hold fall at (233.7, 83.1) ps at tt_025C_1v80 reads -51.05 ps with no rest, -51.75 ps with ours and -52.45 ps from a DC start, and at 41.2 ns slews at tt_025C_0v60 -6,868 ps with no rest, -8,104 ps after 1 us and -8,243 ps from a DC start. tests/test_real_write.py holds our search within 0.25 ps of a deck written apart from the template, which writes and rests by the same rule.
- Each search also runs from the settled start, and the table takes the larger result. There CLK is high and every pin at its pre-capture level from the operating point, with the value that Q leaves at the capture stored, so the write is the closing edge of that pulse and every node has settled at the pre-capture levels. A node of sky130_fd_sc_hd__sdfxtp_1's scan mux keeps charge from SCE's level before the write for far longer than the rest, so its SCE setup rise under D&!SCD at (0.217, 0.2936) ns reads 277.75 ps in the table grown from both starts, where the table grown from the present start alone held 274.0 ps. tests/test_regressions.py keeps a settled search at that point against the committed table. The settled search starts at the present result and takes it where the cell passes there, so it costs one transient where the present start needs the more.
- A write and its rest cost time. One transient of a D hold fall search at the middle slews took 39 to 58 ms before and 115 to 130 ms after at 1.8 V, and 179 to 183 ms before and 895 to 953 ms after at 0.6 V (models' load left out).
- ngspice 45 takes a pwl whose times run backwards without a warning, so the deck counts every transient whose sources it drew out of order, and a search with one fails.
- The delay deck still starts from the DC point with its stored levels set. Against a real write with the same rest its CLK-to-Q moved by at most 0.049 ps (0.018%) in all eight side states, so it is left as it is, and tests/test_real_write.py holds that agreement.
- Q is disturbed when it leaves the band within 10% of its rail after the watch opens, at the capture edge where Q is in the band there and at its first entry into the band otherwise, up to the end of the window. A capture must also leave Q within 5% of its rail at the end of the window, with its last 50% crossing after the capture edge. tests/test_disturbance.py plants dips of 28% and 5% in both starting states and in both orders in one session, and a wrapped ulv_sdff_1 whose Q is pulled toward mid-rail after every capture fails its hold search at 28% and keeps its hold within one step at 5%.
- Tables start at 3 by 3. On each axis the pre-scan places the middle point where a straight line through the end points misses the scanned curve most.
- Each round searches every cell's centre and the middle of each of its four edges. An edge midpoint lies on a grid line, so its miss is the miss of one interval along that line. At a centre each axis has a share, the mean of the two edge midpoints across the cell less the centre. An interval's miss is the largest of its misses on every line of the other axis, shares included. The centre alone is not enough, since shares of opposite sign cancel there (ulv_sdff_1's D hold fall at 1.8 V missed its 3 by 3 centre by 0.48 ps from shares of -8.75 and +8.27 ps).
- A midpoint that misses by more than half the constraint bound (1.5 ps) is searched once more with every edge shifted by half the maximum step, and the mean of the two is judged.
- An interval that misses by more than 1.5 ps is split into k = ceil(sqrt(miss / 1.5 ps)) parts at once. Tables are read linearly in the transition, so the parts are of equal width or of equal ratio, whichever leaves the smaller worst part on a spline through the pre-scan's points along that axis. A curve that goes as the logarithm of the slew gains 6.5 from three parts of equal ratio and 1.66 from equal widths, and one that goes as a power of the slew the reverse.
- A centre can miss by more than 1.5 ps while each share stays within it. There the axis with the larger share, and the other one too where its share exceeds a quarter of the bound, take k from the sum of both shares.
- A split's gain is read on the same interval and the same line of the other axis, before and after. A split that gained less than half of k squared where the pre-scan had predicted at least that shows a surface that is not smooth there. The interval's next k then follows the measured gain g, k = (miss / 1.5 ps)^(ln k' / ln g) for the k' parts that gained it, and an interval that gained nothing needs infinitely many parts. A split whose parts are not all judged on that line has no gain.
- Growth stops at 15 points per axis and 5 rounds. When the parts that an axis needs, summed over its intervals, exceed its 14 intervals, the table stops after that round with its measured miss, and the write rule keeps it out of the Liberty. A worst centre that needs more parts than one interval of either axis has room for stops the table before its edge searches, so a 0.6 V table stops after 13 searches a side state.
- The write rule and the gate judge every centre and edge midpoint of the final grid.
- Where the larger side state changes inside a table, the arc is written as one table per side state under its `when` and `sdf_cond`. A state leads at a point where it stands clear of the other by more than the 0.25 ps search resolution, and the arc splits once each state leads somewhere. Each table grows on its own, and the gate judges it against fresh searches in its own side state. OpenSTA takes the larger at every point (tests/test_conditional_checks.py), and the Verilog model takes the larger middle entry.
- Only the new rows and columns and their midpoints are searched in the next round, and a midpoint that lands on a new grid line is taken as its grid value.

At commit 738ca99 the rule met its bound on 17 of ulv_sdff_1's 18 arcs and all 19 of ulv_sdff_iso_1's at tt_025C_1v80 (`python -m ifclockstudy all --corner tt_025C_1v80 --cells ulv_sdff_1 ulv_sdff_iso_1` from an empty build folder, no random draw). Both D hold fall tables meet it, ulv_sdff_1's at 9 by 10 points and ulv_sdff_iso_1's at 10 by 10, each with its worst midpoint at 1.25 ps. ulv_sdff_1's SE setup rise does not. Its index_1 would need 16 intervals after a split that gained 4.53 on its own line, and its fresh searches miss it by 4.19 ps.

Where one edge of an arc is split by side state, the other edge is split too, in the same round, and each state's table holds that state's own values and is judged on its own midpoints. A Liberty timing group holds both edges under one `when`, and OpenSTA 3.1.0 drops a setup or hold group without a `when` beside conditional groups of the same pin and timing type once the side pins are constant, as tied scan pins are (tests/test_side_state_groups.py). A copy of the whole table under each `when` was tried and dropped, since it gives the other state the leading state's value. Signoff's arcs check found sdfxtp_1's copied SCE setup rise at 210.8 ps under !D&SCD, where the cell works at 147.6 ps. A rebuilt edge whose other edge stands split in the committed Liberty is split with it. Should a table without a `when` still reach the liberty stage beside conditional ones, the stage leaves it out and lists it.

We added the settled start after those builds and screened the four 1.8 V flip-flop libraries from it at every grid point and cell centre, starting each search at the table's value (reports/settled_history.md). The setup tables came out short where the pin's earlier level helps the capture, by up to 8.25 ps for sdfxtp_1's SCE setup rise under D&!SCD and 2.75 ps for ulv_sdff_1's D setup fall. Hold needed at most one search step more, except D hold fall of both kit flip-flops (up to 1.13 ps) and three of ulv_sdff_1's hold tables (up to 0.75 ps). A table that a grid point found short, or a centre by more than the 1.5 ps write rule, was grown again from its 3 by 3 start with both starts. ulv_sdff_1's D hold fall, which CI grows again, was grown with them. Every arc of sdfxtp_1, dfxtp_1 and ulv_sdff_iso_1 is written after that, and ulv_sdff_1's 19 of 20 as before, its SE setup rise staying left out. D hold fall moved by one step at six grid points.

We tried a rule in which each axis closes its own share, each within 0.75 ps where both split, at commit e490216 (`python -m ifclockstudy all --corner tt_025C_1v80` on the eight ulv cells from an empty build folder, no random draw). It wrote ulv_sdff_1's D_setup_fall in SI&!SE and ulv_sdff_iso_1's SI_setup_fall, but left out both SE hold tables of ulv_sdff_1, whose index_1 then needed 16 and 18 intervals, so 11 arcs of the two flip-flops stood out against 10. The hold-fall tables of both flip-flops stopped as before, after a first split that raised their worst midpoint (ulv_sdff_1's D_hold_fall from 5.87 to 10.53 ps). We kept the sum rule.

## The 0.6 V corner

Every cell has Liberty at tt_025C_0v60 in libs/tt_025C_0v60. The flip-flops have delay, transition, min_pulse_width, capacitance, leakage and internal power, and no setup or hold table. The pre-run puts the slew index at 5.63 to 301 ns, and the loads at 0.5 fF to each cell's max_capacitance.

- Every setup and hold table stops after its 3 by 3 round, before its edge searches. The worst centres miss by 0.70 to 17.2 ns against the 1.5 ps write rule, which would need 22 to 108 parts in one interval, more than an axis holds. Each of the 36 arcs (by side state where the larger state of either edge changes) stands on signoff/pending with its miss, from the rebuilds of both flip-flops at commit 738ca99, with ulv_sdff_1's arcs split again at commit 90c6655 (`python -m ifclockstudy all --corner tt_025C_0v60 --cells ulv_sdff_1` and the same for ulv_sdff_iso_1, no random draw).
- The judge stage prints `constraint arcs at tt_025C_0v60: 0 judged, 36 listed` for the two flip-flops. Every delay and transition table passes its unseen points, the middle of every slew interval at both load ends included.
- The buffers' output transition bends in the upper slew intervals, so the drive-8 buffers' delay tables hold 10 or 11 slews and the drive-1 buffers' 8 or 9. The flip-flops keep the index's seven. With seven, ulv_clkbuf_b20_8's rise transition at 216 ns and 0.87 fF read 11.55 ns where ngspice gives 10.50 ns, and tests/test_regressions.py keeps that point.
- These come from `python -m ifclockstudy all --corner tt_025C_0v60 --library ulv --constraints-from libs/tt_025C_0v60/ulv_sdff.lib libs/tt_025C_0v60/ulv_sdff_iso.lib` at commit 5cc476a (IFCLOCKSTUDY_JOBS=2, no random draw). The flip-flop libraries came out identical to those committed before.
- Every 0.6 V constraint figure also carries the 10.1 ps that halving the constraint step still moves setup by (see Time steps and first guess), so a direct 0.6 V setup or hold figure is good to about 10 ps and not to its 0.72 ps repeatability.
- The Verilog models carry both corners as triplets, so they hold no setup or hold check while the 0.6 V tables are left out.

## Kit reference library

The same engine runs on four kit cells, sky130_fd_sc_hd__dfxtp_1, __sdfxtp_1, __clkbuf_1 and __clkbuf_8, on the netlist that `signoff extract` writes from the kit's layout with C-only parasitics. Nothing in the engine is special to them beyond their pin lists and the extracted names of their storage nodes in ifclockstudy/cells.py. Their Liberty holds delay, transition, capacitance, leakage, internal power, and for the flip-flops setup and hold, one file per cell (libs/CORNER/kitref_CELL.lib). The kit flip-flops' pulse widths are not searched. The characteriser never reads the kit's Liberty. Signoff's reference check compares ours with it.

| corner | median error of delays and transitions | median error of setup and hold | state |
|---|---|---|---|
| tt_025C_1v80 | 6.1% | 9.8% | written |
| ss_n40C_1v28 | 13.3% | not built | left out, on the pending list |

The setup and hold median is a figure and no gate, since the kit may define setup and hold otherwise. The kit reference report gives both per arc kind and names the run. `make kitref` rebuilds the tt_025C_1v80 library and `python -m ifclockstudy all --library kitref --corner ss_n40C_1v28` the other corner.

## Gates

| gate | bound | judged on |
|---|---|---|
| unseen points | the larger of 5% and 2 ps | every delay and transition table written, 12 points off the grid in both axes and the middle of every slew interval in the lightest and the heaviest load interval |
| constraints | 3 ps | every setup and hold table written, 2 grid points and 2 off the grid, and the table's own final midpoints |
| write rule | 1.5 ps | the worst final midpoint of every setup and hold table built, before it is written |
| arc accounting | written or listed, never both | every setup and hold arc that a cell's function implies, in libs/ and build/lib at every corner |
| mapping | every flip-flop a cell of the library, every clock buffer on the clock ours, no tool warning | every Liberty file in libs/ and build/lib, on two small designs |

An entry that misses is left out of the Liberty and must stand in signoff/pending as `own:left_out:CELL/CORNER/PIN/RELATED/TIMING_TYPE/TABLE` with its measured error, followed by `/WHEN` for a table of one side state. A written entry that misses fails the run.

The expected arcs are setup and hold, rising and falling, of every data pin (D, SI and SE of a scan flip-flop), or of each side state under its `when` once any of an arc's tables is split. `python -m ifclockstudy account` fails on an arc that is neither written nor listed, one that is both, one written whole and by side state, and a left-out row that names no expected arc. The judge stage prints the same count for the cells it judged, as `N judged, M listed`, and fails on the same faults.

## Mapping gate

Yosys maps two small designs in synth/ with every Liberty file we write, and OpenSTA reads each mapped netlist with the same libraries.

| design | what it holds |
|---|---|
| counter | a 4-bit counter with a synchronous enable |
| register_bank | four 8-bit registers on one clock, with a write enable and a read port without a clock |

A flip-flop library maps both designs. A clock-buffer library maps the register bank once for each buffer cell it holds, with the flip-flop library of its own family at the same corner, ulv_sdff.lib for ulv and kitref_dfxtp_1.lib for kitref. Cells, pins and roles come from the Liberty itself. The data pin, scan input and scan enable of a scan flip-flop come from its next_state, checked over every input state, with nextstate_type telling data from scan input.

### Flow

synth/map.tcl runs these steps, and sta/read_mapped.tcl then does read_liberty, read_verilog and link_design and prints the library cell of every instance.

| step | Yosys command |
|---|---|
| generic synthesis | `synth -top DESIGN` |
| enables into logic | `dfflegalize -cell $_DFF_P_ 01` |
| scan flip-flop | `techmap` with synth/scan_flop_map.v, the scan enable and scan input tied off |
| plain flip-flop (kit dfxtp_1) | `dfflibmap -liberty` |
| clock buffer | `clkbufmap -buf CELL X:A` on the register bank |
| logic | `abc -liberty` into sky130_fd_sc_hd |
| netlist | `rename -enumerate`, `check -assert`, `write_verilog`, `write_json` |

Without the techmap, `dfflibmap` on ulv_sdff.lib or ulv_sdff_iso.lib maps nothing and gives no reason beyond a list of unmapped cell types, since the next state (SE & SI) | (!SE & D) is no single pin. Synthesis then stops at `$_DFFE_PP_ cannot be legalized`. The techmap holds SE and SI (SCE and SCD on the kit's sdfxtp_1) low, and dfflegalize has already turned the enables into logic ahead of it.

clkbufmap only buffers a net that reaches a black-box port carrying the clkbuf_sink attribute. Yosys's own $_DFF_ cells are never such ports, and read_liberty marks no pin, so in trials before dfflegalize, after the techmap and after abc it inserted nothing. We mark the clock pin of the flip-flop cell with setattr and run clkbufmap once the flip-flops are library cells, before abc.

### Logic cells

The logic comes from the kit's Liberty of the corner. The kit ships no tt_025C_0v60 Liberty, so at that corner the logic is mapped into tt_025C_1v80 cells and every result line says so. We write a copy of the kit's Liberty without three groups of cells to build/mapping/logic/, and both abc and OpenSTA read it.

- The cells that the kit's no_synth.cells and drc_exclude.cells list (libs.tech/openlane/sky130_fd_sc_hd).
- Cells with more than one output, which abc cannot use and warns about.
- Cells that the libraries under test define. The kitref cells carry the kit's names, and OpenSTA warns on every difference between two cells of one name in two libraries.

### Pass and fail

A run passes only when all of these hold.

- Every flip-flop of the netlist is a cell of the flip-flop library, as OpenSTA links it.
- Every cell between a flip-flop's clock pin and the input port is a clock buffer of the library under test, and in a clock-buffer run every flip-flop has one.
- The library under test contributes at least one cell.
- Yosys and OpenSTA end without an error or a warning, and OpenSTA's list of linked instances is complete and readable.

Any flip-flop or cell that Yosys leaves as its own type ($_DFF_, $dff, $_FF_ and the like) fails the run, as does a library with no flip-flop and no clock buffer, a buffer library without its flip-flop library, a missing tool, design or Liberty file, and a Liberty file that does not parse. ABC prints "The network is combinational" whenever it is handed logic without flip-flops, which is always the case here, so that one note does not fail a run.

### Running it

```
make mapping
```

runs `python -m ifclockstudy mapping`, which maps every Liberty file under libs/ and under build/lib where it exists. `--liberty FOLDER ...` names other folders, each holding one folder per corner. It prints one line per library and design with its verdict and the cells it mapped to, and exits non-zero on any failure. Each run leaves its netlist (.v and .json), its setup file and both tools' logs in build/mapping/CORNER/FOLDER/. `MAPPING_SETUP=FILE yosys -c synth/map.tcl` runs one mapping again outside the stage, and `MAPPING_SETUP=FILE sta -no_init -exit sta/read_mapped.tcl` its reading.

At commit 21a5325 the stage mapped the 26 runs of libs/, all passing, in 10 s of wall time from an empty build folder with IFCLOCKSTUDY_JOBS=2 on 2 cores (Yosys 0.69, OpenSTA 3.1.0, no random draw).

## Timed-path gate

We time one path in OpenSTA with our Liberty and simulate it in ngspice at tt_025C_1v80 and tt_025C_0v60. A clock tree of ulv_clkbuf_b15_8 reaches the launching ulv_sdff_1 through three levels and the capturing one through two, with four ulv_clkbuf_b15_1 between Q and D (sta/timed_path.v). Both tools see the lumped capacitance of sta/timed_path.spef.

| figure | bound |
|---|---|
| launch clock, CLK-to-Q, data arrival, capture clock (max and min, rising and falling data) | 10% of ngspice |
| move of each simulated figure when the step is halved | 1% |

OpenSTA writes and reads back the path's SDF, and any warning fails the gate. Setup and hold slack are reported beside the slack on the simulated arrivals, and are not gated. Each load pin is joined to its net by a 1 milliohm link in the SPEF, since OpenSTA times a net whose pins no resistance joins on its wire capacitance alone, without a warning. `make paths` runs it in about 15 core-seconds and writes build/reports/timed_paths.md, which `make reports` copies to reports/.

## Duty-cycle distortion

We build a clock tree of one variant's drive-8 buffer, four levels at fanout four. One more buffer of the same kind drives the root from a straight ramp, so the root carries a real buffer edge. Each of the 256 sinks carries 5 fF of wire. One leaf net drives four whole ulv_sdff_1 cells, and every other sink is the flip-flop's own clock input stage with its internal load (decks/ulv_sdff_1_clock_input.spice), which keeps a deck near 4.2 GB where 256 whole flip-flops would need about 8 GB. Distortion is the sink's high time less the root's high time of a 50% clock whose edges take the root's own transition.

| run | what it does | bound |
|---|---|---|
| `python -m ifclockstudy.dcd sweep --reports DIR` | each beta over 1.80, 1.20, 0.90, 0.70, 0.60 and 0.50 V, then down the supply grid to the first collapse, with the pMOS and nMOS on currents | writes dcd.md and dcd.png |
| second simulation, each variant at 1.80 V | fall delay less rise delay of single edges against the high-time figure | 1 ps plus 2% of the distortion |
| the same with the two delays swapped | must fail | |
| halving, ulv_clkbuf_b15_8 at 1.80 V | distortion at half the step | 0.1 ps |
| `python -m ifclockstudy.dcd check` (`make dcd`, in `make check`) | the second simulation and its swap at ulv_clkbuf_b15_8 and 1.80 V alone | as above |

The second simulation runs at every supply, and a miss below 1.80 V is reported and listed on signoff/pending. Each sweep deck holds 4.2 GB, so IFCLOCKSTUDY_JOBS stays at 4 or fewer on a 24 GB machine.

## Vmin and failures

Each cell runs decks/function.sp.j2 at one supply a deck. A flip-flop deck holds two copies in a chain, Q of the first into D and SI of the second, and a third copy whose CLK comes from ulv_clkbuf_b15_1. A clock-buffer deck holds a chain of eight. Every window, ramp and slow clock is a multiple of what the deck's own probe measured at that supply, so the supplies without a Liberty corner get their clock from the cell itself. The sequences and detectors live in ifclockstudy/function.py, which takes the instance and net prefix of the copy it judges, so a Monte Carlo deck can run the same judge on each sample.

A failure is functional where a value or an output is wrong. It is a margin where a storage node was pushed or left off its rail and the value survived. Vmin is set by functional failures alone, and each margin gets a limit of its own.

| failure | kind | cells | planted case in tests/cases/vmin/ |
|---|---|---|---|
| data slip-through | functional | flip-flops, D chain and SI chain on one slow clock | ulv_sdff_1_slave_overlap |
| reverse conduction | functional | flip-flops, the master moved past half the swing toward the slave and the value or Q is lost | ulv_sdff_1_weak_mux_weak_keeper |
| write failure | functional | flip-flops | ulv_sdff_1_starved_pass_gate |
| retention loss | functional | flip-flops, clock stopped in each phase for 1,000 cell delays | ulv_sdff_iso_1_no_slave_keeper |
| output level | functional | every cell | ulv_clkbuf_b15_1_leaky_output |
| pulse collapse | functional | clock buffers | ulv_clkbuf_b15_1_skewed |
| reverse-conduction margin | margin | flip-flops, the same move with the value kept | ulv_sdff_1_weak_mux_holding_keeper, ulv_sdff_1_weak_master_keeper |
| weak write | margin | flip-flops, the master more than a quarter of the swing off its rail at the end of the low phase | ulv_sdff_iso_1_weak_mux |

The planted netlists are test inputs and no cells of the library. Each must fire its own name, and the real cell it was drawn from must stay quiet at the same supply. The weak mux on the isolated form must not be named reverse conduction. reports/vmin.md gives each case's supply and the reason for it.

The search steps down the supply grid from 1.80 V until a supply fails functionally and bisects to 10 mV between that failure and the pass above it. The rest of the grid below also runs, so that each name has the supply where it first appears. Each margin limit is bisected the same way between the first supply where the margin fires and the supply above it, on the slow clock (the cell's own Q transition into its max_capacitance). The sequence on the buffer-driven clock is reported beside it and never judged. A cell that still passes at 0.15 V fails the stage.

| cell | Vmin | just below | reverse-conduction margin | weak write |
|---|---|---|---|---|
| ulv_sdff_1 | 0.29 V | write failure, weak write | 0.56 V | 0.33 V |
| ulv_sdff_iso_1 | 0.27 V | output level, weak write | not reached down to 0.25 V | 0.31 V |

The plain form's Vmin was 0.56 V while the detector read the master's move as a failure. It now lies at 0.29 V, 270 mV lower, and 0.56 V is its reverse-conduction margin limit. Its master peaks at 45% of the swing at 0.60 V and 61% at 0.45 V and keeps its value down to 0.29 V. Neither nominal cell shows functional reverse conduction at any supply where its sequences ran. The isolated form moves its master by at most 13 mV (3.9% of the swing at 0.35 V) on the slow clock. The clock buffers lie between 0.23 and 0.29 V, each stopped by its output level.

These figures come from `python -m ifclockstudy.vmin search --reports reports` on the eight ulv cells at commit 024d248 from an empty build folder, with IFCLOCKSTUDY_JOBS=4 (1,901 core-seconds, 553 s of wall time, no random draw). The report gives per flip-flop and supply the master's level before the edge and its peak on both clock drives.

The halving test runs the function deck of both flip-flops and ulv_clkbuf_b15_1 at 1.80 V, 0.60 V, Vmin and just below, at its step and at half of it. Every verdict, delay and detector level must move by less than 1% of the swing (delays by 1%) per halving. A point that does not settle is halved again until it does, and the report lists it with the step it needed. The flip-flop sequences run at a twentieth of a cell delay, since at a tenth the buffer-driven master peak moved by 1.2% of the swing. At commit 024d248 all twelve points settled at the deck's step (`python -m ifclockstudy.vmin halving --reports reports`, IFCLOCKSTUDY_JOBS=2, 1,248 core-seconds, no random draw).

| command | what it does |
|---|---|
| `python -m ifclockstudy.vmin detectors` | every planted and healthy case |
| `python -m ifclockstudy.vmin search --reports DIR` | Vmin and both margin limits of every ulv cell, its failures and its delays down the grid, with vmin.md and vmin.png |
| `python -m ifclockstudy.vmin halving --reports DIR` | both flip-flops and ulv_clkbuf_b15_1 at 1.80 V, 0.60 V, Vmin and just below, again at half the step |
| `make vmin` (in `make check`) | the detectors and the search of ulv_sdff_1 |

## Monte Carlo

decks/montecarlo.sp.j2 measures local mismatch at section tt_mm. A deck holds its samples as parallel instances of one cell (Xs0 to Xs49 for a flip-flop, up to Xs199 for a clock buffer), each with its own load, all driven by the same ideal sources. Deck d carries `.options seed=` 1000 + d in its netlist and never resets, so one session runs 1.80, 0.90 and 0.60 V by `alter` and every supply sees the same draws. The stage refuses a sample deck with a reset or without its seed option.

| deck | section | instances | gives |
|---|---|---|---|
| nominal | tt | 1 | the probe's cell delay and the cell's own light-load transition (the input ramp) at each supply, then the arc's nominal delay |
| global | ss | 1 | the ss nominal delay, on the tt ramps and windows |
| samples | tt_mm | 50 a flip-flop, up to 200 a buffer | each sample's verdict and delays |

- Each supply is one transient that begins with its own write. A flip-flop runs the Vmin stage's single-cell write sequence with 5 fF on Q. Its second and third captures give CLK-to-Q, and the captures where master and slave hold opposite values are judged for reverse conduction and weak write. A buffer rises and falls at its own ramp, with 5 fF at drive 1 and 40 fF at drive 8.
- Every phase lasts 30 nominal delays of the arc. The maximum step is a 60th of that, and halving it moved no delay of a 10-sample ulv_sdff_1 deck (seed 1000) by more than 0.01%.
- The judge is function.py's, on each instance's own nodes. A functional failure, or no crossing inside the window, censors the sample by name. A margin alone keeps the delay and counts in the margin fraction.
- Slip-through, pulse collapse and retention stay out of these decks. They need a pair, a chain of eight or 2,000 cell delays of stopped clock, and come with Vmin at yield.

For each cell, supply and edge we report the nominal and ss delays, the mean and standard deviation of the samples that switched, mean plus three standard deviations, the 0.99865 quantile with its 95% interval (empirical where n(1 - p) is at least 5, otherwise a log-normal fit marked fitted, with the empirical 0.977 quantile beside it), the shortfall, local over global, the yield and the margins by name. Where more than 1 sample in 741 is censored, the report names the failures and their fraction and gives no quantile.

The pool starts a deck only while the estimated memory of the decks already started (1 MB a device plus 80 MB a deck) stays under 80% of the machine's memory, so it may run fewer decks than cores.

| deck | devices | estimate | peak resident memory |
|---|---|---|---|
| ulv_sdff_1, 50 instances, three supplies | 1,600 | 1,680 MB | 1,664 MB |
| ulv_clkbuf_b15_1, 200 instances | 800 | 880 MB | 855 MB |
| drive-8 buffer, 200 instances | 2,000 | 2,080 MB | 2,062 MB |

The peaks come from `/usr/bin/time -v` on the stage's own decks at commits 23f89c3 and 267a2dc, seed 1000.

| figure from the study | run |
|---|---|
| every cell passes 200 of 200 samples at 1.80 and 0.90 V, with a Gaussian shortfall of 0.1 to 8.7% | `python -m ifclockstudy.montecarlo study` at commit 23f89c3, seeds 1000 to 1003 for the flip-flops and 1000 for the buffers, 5,064 core-seconds |
| at 0.60 V ulv_sdff_1 censors 3 of 200 (one of them by reverse conduction), ulv_sdff_iso_1 2 and each drive-1 buffer 6, so none of them has a 3-sigma quantile there | the same |
| at 0.60 V 43 of 200 ulv_sdff_1 samples carry the reverse-conduction margin alone and keep their delays | the same |
| the hand calculation predicts the sigma of ln Id at 0.30 V within 3% for both device types, and the buffer-edge spread at 0.77 of its prediction | `python -m ifclockstudy.montecarlo report` at commit 5f30dfe |

reports/montecarlo.md holds the tables, the histograms and the hand calculation. The geometry factors of the kit's mismatch expressions matter: the area term alone gives 13.4 mV of threshold sigma for a 0.42/0.15 um nMOS and the full expression 55.4 mV. At 0.30 V the pMOS carries about 50 times the nMOS current, so the nMOS stage sets both edges of ulv_clkbuf_b10_1 and the buffer check says nothing of the pMOS, which rests on the single devices.

| command | what it does |
|---|---|
| `python -m ifclockstudy.montecarlo run --cells CELLS --decks N --samples N --seed S` | sample decks of the named cells with their nominal and ss decks, and the figures |
| `python -m ifclockstudy.montecarlo study --reports DIR` | the 200-sample study of the eight ulv cells and the hand calculation, with montecarlo.md and the histograms |
| `python -m ifclockstudy.montecarlo report --reports DIR` | the report again from the saved results |
| `make montecarlo-ci` (in `make check`) | one deck of 50 for ulv_sdff_1 and for ulv_clkbuf_b15_1 at seed 1000 over the three supplies, with no derate |

## Commands

On a fresh machine, from the repository root:

```
make setup
```

makes .venv with the pinned packages and nothing else. Every other target depends on it.

```
make study
```

runs the study's main job on its default, every cell of ours at tt_025C_1v80, writing Liberty to build/lib/ and the gate reports to build/reports/. Nothing committed changes. `make reports` then copies those reports over the committed ones in reports/, and `make libs` copies the Liberty to libs/ and writes the Verilog models from it.

One cell, one corner, with the setup and hold tables read from the committed Liberty instead of searched:

```
.venv/bin/python -m ifclockstudy all --corner tt_025C_1v80 --cells ulv_sdff_1 \
    --constraints-from libs/tt_025C_1v80/ulv_sdff.lib
```

From an empty build folder on this machine (8 cores) it took 96 s of wall time, at commit 7f34d3d with no random draw. Adding `--rebuild D_setup_rise SE_hold_fall` searches those tables afresh and reads the rest from the Liberty.

`python -m ifclockstudy STAGE --help` describes each stage and its options. A table that the Liberty given to `--constraints-from` lacks fails the run by name, unless signoff/pending lists it as left out. Any user error (a missing netlist, Liberty file or model library, an unknown cell or corner) is one line on stderr and a non-zero exit. A failed ngspice run quotes the first error line of its log and names the netlist.

| variable | meaning | default |
|---|---|---|
| IFCLOCKSTUDY_JOBS | worker processes, each running one single-threaded ngspice | the CPUs the process may use |
| IFCLOCKSTUDY_BUILD | folder of the run folders and stage results | build/ |
| IFCLOCKSTUDY_VERBOSE | any value prints each deck's time as it ends | unset |
| PDK_ROOT | folder that holds sky130A | /opt/pdk |

A stage that runs decks prints how many are done of those queued so far, with their core-seconds. A terminal gets one line that updates in place, and a log, as in CI, a plain line every 25 decks and at the last deck queued.

Each deck runs in its own folder, build/run/STAGE/CELL/CORNER/NAME/. A finished folder is taken again only when a hash of everything the run read matches, that is the deck, the netlist with the files it includes, every model file of the section loaded and the ngspice version (the folder's inputs.txt lists them). Each file is hashed at the path ngspice reads. ngspice follows the links of a `.lib` file and reads its section's includes beside the real file, while an `.include` keeps its path as written, so a PDK_ROOT on a tree of links is hashed as ngspice sees it. The hash is written after the run's figures have been read, so a run that was stopped or failed is always run again. SIGINT or SIGTERM ends the worker processes and their ngspice at once, starts no queued deck and exits with 128 plus the signal number. Stage results are written beside their target and renamed, so a stopped stage leaves the earlier file or the new one, never half of one.

```
make check
```

runs the tests: unit tests, the CI sample below with its gates, the mapping gate, the timed-path gate, the distortion check, the failure detectors with the Vmin search of ulv_sdff_1, one Monte Carlo deck of 50 samples for ulv_sdff_1 and for ulv_clkbuf_b15_1, the pending list, and signoff on both configurations. .ci/run installs the system packages and calls it.

```
make bench
```

runs the benchmark in bench/ and rewrites reports/benchmark.md. It is a measurement, not a test, and CI does not run it.

```
make montecarlo
```

runs the 200-sample Monte Carlo study and writes montecarlo.md and its histograms to build/reports. It is a measurement, not a test, and CI runs only `make montecarlo-ci`.

## Tools

We need ngspice 45, OpenSTA (`sta`), Yosys, the sky130A kit under $PDK_ROOT (default /opt/pdk), make, git and Python 3.11. The Python packages (jinja2, matplotlib, numpy, pytest) come from PyPI at the versions pinned in pyproject.toml.

We also need `signoff`, the project's sign-off command. `signoff run signoff/ulv.toml` simulates the Liberty again against the transistors. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists every part of the plan not built yet.

## Budget

Setup and hold dominate a flip-flop's cost. With plots destroyed, searches seeded from their neighbours and one reference capture per clock slew, a search costs a fraction of what the first deck took, but every round now judges each cell's edges as well as its centre, repeats its missed midpoints and writes before every capture.

| cell at tt_025C_1v80 | ngspice core-seconds, all stages with check | of which setup and hold tables | setup and hold arcs within their bounds, and in the Liberty |
|---|---|---|---|
| ulv_sdff_1 | 13,374 | 12,872 | 19 of 20, 19 |
| ulv_sdff_iso_1 | 11,420 | 10,881 | 24 of 24, 24 |
| sky130_fd_sc_hd__dfxtp_1 | 1,520 | 1,384 | 4 of 4, 4 |
| sky130_fd_sc_hd__sdfxtp_1 | 12,351 | 11,909 | 16 of 16, 16 |

The figures sum build/run/times.tsv (`python -m ifclockstudy times`) over `python -m ifclockstudy all --corner tt_025C_1v80 --cells ulv_sdff_1 ulv_sdff_iso_1` with IFCLOCKSTUDY_JOBS=4, and over the same with `--cells sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__sdfxtp_1` and IFCLOCKSTUDY_JOBS=2, from empty build folders at commit 738ca99 (no random draw), run side by side with the 0.6 V rebuilds on 8 cores. Core-seconds grow when cores are shared, so these figures are high rather than low. The setup and hold tables are the pre-scan and every round's grid, centre, edge and repeat searches. An arc counts once per side state where it is written by side state. Characterise took 6,079 s of wall time for the two ulv flip-flops and 6,787 s for the two kit flip-flops. When the other edge of a split arc came to be split too, the tables of those arcs were grown again from the run folders of that rebuild, which added 7,107 core-seconds for the two ulv flip-flops (characterise and check at commit 90c6655, IFCLOCKSTUDY_JOBS=4) and 2,215 for the two kit flip-flops (at commit 696dc12, IFCLOCKSTUDY_JOBS=2, with nothing new at 90c6655). The table above counts the rebuild at 738ca99 alone, and its arcs are those written after the second growth.

The settled-start screen took 11,224 core-seconds for the four flip-flops (IFCLOCKSTUDY_JOBS=6, commit a667689). Growing the short tables again took 26,154 core-seconds for sdfxtp_1's eight arcs (7,240 s of wall time), 2,299 for dfxtp_1's two, 26,444 for ulv_sdff_iso_1's six (7,374 s) and 32,702 for ulv_sdff_1's eight with D hold fall (9,333 s), all stages with check, at commit f23441a. The same D hold fall came out of the CI command at commit f94ba68 (4,261 core-seconds with check). These runs shared the 8 cores with each other and with the screen, about 12 ngspice processes at once, so the figures are high. A settled search whose start needs more climbs from the present result and costs about as much as the present search, so a setup table short everywhere costs about twice what it did.

A 1.8 V flip-flop now costs 3.2 to 3.7 core-hours, where the plan expected 1.2 to 2.5. Against the build at commit 6517a33 (2,982 and 2,579 core-seconds of tables) that is 4.3 times for ulv_sdff_1 and 4.2 times for ulv_sdff_iso_1. The write makes each 1.8 V transient two to three times as long (see Constraint tables), and the edge midpoints and their repeats add the rest. ulv_sdff_1's rounds took 5,599 core-seconds of grids and centres, 5,623 of edge midpoints and 1,276 of repeats.

Each clock buffer cost 52 to 57 core-seconds at tt_025C_1v80 and 53 to 59 at tt_025C_0v60, all stages with check, before its delay tables probed a row in every slew interval. With the probes the buffers took 202 to 271 core-seconds at tt_025C_1v80 (commit f94ba68) and 281 to 414 at tt_025C_0v60 (commit 5cc476a), run beside the flip-flop rebuilds on a loaded machine, so these figures are high.

At tt_025C_0v60, in ngspice core-seconds by stage:

| stage | ulv_sdff_1 | ulv_sdff_iso_1 |
|---|---|---|
| probe, pre-run and side-state check | 39 | 33 |
| delay and transition | 32 | 31 |
| setup and hold pre-scan | 3,540 | 3,075 |
| setup and hold 3 by 3 round | 9,126 | 8,177 |
| min_pulse_width | 559 | 591 |
| power, capacitance, leakage | 26 | 24 |
| check (unseen points and fresh constraint searches) | 2,891 | 2,742 |
| all | 16,213 | 14,673 |

These sum build/run/times.tsv over `python -m ifclockstudy all --corner tt_025C_0v60 --cells ulv_sdff_1` with IFCLOCKSTUDY_JOBS=2 and the same for ulv_sdff_iso_1 with IFCLOCKSTUDY_JOBS=4, from empty build folders at commit 738ca99, beside the 1.8 V rebuilds. Characterise took 6,956 s and 3,277 s of wall time. A 0.6 V search now costs about four times what it did at commit 6517a33 (3,944 core-seconds for all of ulv_sdff_1), since every transient writes and then rests for a long offset of about 1 us at a 430.6 ps step.

reports/benchmark.md compares one table row run in one ngspice session with the same searches run one ngspice process per transient.

The CI sample alone (`make sample` in a clean clone of commit accd842, `taskset -c 6,7`, beside other runs on the other cores) took 1,285 s: 751 s for ulv_sdff_1 and ulv_clkbuf_b15 at tt_025C_1v80 with D_hold_fall searched afresh, 436 s at tt_025C_0v60 and 97 s for the kit cells.

CI on 2 cores (`taskset -c 2,3`, a clean clone of commit 6bb52aa with an empty HOME, no random draw) took 2,792 s for `make check`. The unit tests (623 passed), the distortion check and the Monte Carlo CI decks run side by side in the first 923 s (the tests 923 s, the distortion check 814 s, the Monte Carlo decks 652 s and 696 core-seconds). Then ulv_sdff_1 and ulv_clkbuf_b15 took 776 s to characterise at tt_025C_1v80 with D_hold_fall searched afresh in both side states and 175 s to check, 436 s at tt_025C_0v60, the kit cells 110 s, the mapping gate 16 s, the timed paths 8 s, the failure detectors and the Vmin search of ulv_sdff_1 265 s (453 core-seconds, the detectors' decks read again from the unit tests' run), and signoff 35 s and 14 s.

## CI sample

CI rebuilds a fixed sample and reads the rest of the committed Liberty, which signoff simulates afresh.

- ulv_sdff_1 at tt_025C_1v80 is rebuilt in every stage. Of its setup and hold arcs, CI searches D_hold_fall afresh in both its side states (CI_TABLES in the Makefile) and reads the other eleven from libs/. Signoff's rebuilt check compares the library with libs/.
- ulv_sdff_1 at tt_025C_0v60 is rebuilt in every stage, its min_pulse_width search included, and its setup and hold arcs are read as listed (CI_TABLES_0V60 is empty). Signoff's rebuilt check compares the library with libs/.
- CI searched six 1.8 V tables and D_setup_rise at 0.6 V until the edge midpoints and the write in every transient came in. Those made a 1.8 V table cost about three times as much and a 0.6 V table about four times (ulv_sdff_1's D_hold_fall 832 core-seconds, its 0.6 V D_setup_rise 737), so the old subset no longer fits 60 minutes on 2 cores. We kept D_hold_fall, the table whose centre hid its miss, and dropped the 0.6 V table, whose 3 by 3 round only lists it again. The 0.6 V pulse-width search runs the same deck with the same write at that supply.
- D_hold_fall is split by side state from its first round, since the committed D hold rise is, and each state's table meets its bound. The side-state split on a crossing surface and the write rule on built tables run in the unit tests only (tests/test_write_rule.py, tests/test_accounting.py).
- The clock-buffer library ulv_clkbuf_b15 is rebuilt in every stage at both corners, and signoff's rebuilt check compares it with libs/. CI builds both of its drives, since the check compares whole libraries and a library of ulv_clkbuf_b15_1 alone would differ from the committed one.
- The committed ulv_sdff_iso_1, ulv_clkbuf_b10 and ulv_clkbuf_b20 Liberty is read as it is. Signoff simulates it afresh, and the study run whose reports are committed gated it.
- The unit tests run the standing rows of tests/cases/regressions/ against the committed Liberty, one of them on the kit's extracted sdfxtp_1, so `make test` extracts the kit cells first.
- The pre-run that sets each corner's slew index runs on every cell of the library, flip-flops and buffers together, so the CI sample and the full study share one index.
- sky130_fd_sc_hd__dfxtp_1 and __clkbuf_1 are rebuilt at tt_025C_1v80 in delay, transition and power, the tables the reference check judges, and compared with libs/. dfxtp_1's setup and hold tables are read from libs/. The committed sdfxtp_1 and clkbuf_8 Liberty is read as it is.
- CI prints each stage's wall time and the core-seconds per stage and cell.
