Design review
=============

We keep one row for each finding of the review of the plan, and one for each case of the second review that held for the plan. A row names the failing case, its severity, the fix we built or will build, and the test or run that covers it. Where the part is not built yet, the row says which part closes it, and signoff/pending lists that part.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1 Vmin at the grid floor
     - A minimum-size pass-gate flip-flop stored correctly down to 0.25 V, so a grid ending at 0.40 V never simulated a failure and reported the floor as Vmin.
     - high
     - The supply grid runs to 0.15 V, Vmin is bisected only between a simulated pass and a simulated failure, and a cell that passes at the floor fails the stage.
     - `python -m ifclockstudy.vmin search --reports reports` on the eight ulv cells at commit 024d248 from an empty build folder (no random draw), whose Vmin report shows a simulated failure under every cell's Vmin (ulv_sdff_1 passes at 0.29 V and fails by write failure at 0.28 V), and `make vmin` in `make check`, which repeats the search of ulv_sdff_1. tests/test_vmin.py fails the stage on a stand-in that passes at 0.15 V. Vmin at yield comes with the Monte Carlo (pending row study:parts:vmin).
   * - 2 Mismatch samples that fail at 0.6 V
     - At tt_mm and 0.6 V, 2 of 24 flip-flop samples never stored a 1, a buffer left its output at 0.35 V, and a 200 ns window read push-out as delay.
     - high
     - Each sample runs the single-cell write sequence first, functional failures are censored and named, the window is 30 times the nominal delay, and the samples are parallel instances of the cell in one deck instead of mc_source per sample. Where more than 1 sample in 741 is censored the report names the failures and their fraction instead of a quantile.
     - tests/test_montecarlo.py (a margin sample that keeps its delay beside a censored write failure, a buffer that never switches and a flip-flop crossing outside its window censored by name, the censored limit just past 1 in 741), `make montecarlo-ci` in `make check` (ulv_sdff_1 and ulv_clkbuf_b15_1, 50 samples at seed 1000 over 1.80, 0.90 and 0.60 V), and the 200-sample study at commit 23f89c3 (reports/montecarlo.md), where ulv_sdff_1 censors 3 of 200 samples at 0.60 V and gets no 3-sigma quantile there. The derates from 4,000 samples are open (pending row study:parts:montecarlo).
   * - 3 The 3 ps constraint bound at 0.6 V
     - A 1 ns step put about 100 ps of noise on setup, and a 3 by 3 table missed its midpoints by 32 to 139 ps.
     - high
     - An absolute maximum step per deck kind and corner from a halving test, a curvature pre-scan, midpoint rounds that add rows and columns, and every table written judged at 3 ps.
     - The time-step halving report at tt_025C_1v80, the constraint gate report at tt_025C_1v80, tests/test_tables.py and tests/test_gates.py. The halving test at tt_025C_0v60 (commit e23ddd8) chose 430.6 ps for constraint decks, where six shifted repeats of a setup search lie within 0.72 ps at three standard deviations, and setup still moves by 10.1 ps per halving there (pending row study:timestep:tt_025C_0v60/constraint). In the 0.6 V build (`python -m ifclockstudy all --corner tt_025C_0v60` on the eight ulv cells, at commit 6517a33) every setup and hold table stopped after its 3 by 3 round with worst midpoints of 0.69 to 17.1 ns, so the 0.6 V Liberty holds no constraint table and each arc stands on signoff/pending with its miss.
   * - 4 CI over 60 minutes on 2 cores
     - The plan's own figures gave about 135 core-minutes before signoff.
     - high
     - CI rebuilds a fixed sample (ulv_sdff_1 and the ulv_clkbuf_b15 library at both corners, and two kit cells) and reads the other committed Liberty, which signoff simulates afresh. Searches start from a seeded bracket, one capture edge per transient.
     - The stage times that .ci/run prints, and the README's budget at both corners. CI rebuilds ulv_sdff_1 at tt_025C_0v60 with one setup table searched afresh, using the stage costs of the 0.6 V build (`python -m ifclockstudy all --corner tt_025C_0v60` on the eight ulv cells, at commit 6517a33).
   * - 5 Yosys could not map the flip-flop library
     - dfflibmap left every $_DFF_P_ unmapped, since next_state is no single pin.
     - high
     - A techmap rule maps $_DFF_P_ to ulv_sdff with SE and SI low, and a library that maps to no cell of its own fails.
     - `python -m ifclockstudy mapping` in `make check` on every Liberty file in libs/ and build/lib, 26 passing runs on libs/ at commit 21a5325, and tests/test_mapping.py, where an asynchronous reset, a latch, a register on the global clock, a clock through a kit AND gate, a design with no flip-flop and a library without its flip-flop all fail. Latches and clock gates are mapped once they are built (pending row study:parts:mapping).
   * - 6 The slip-through detector was a hold test
     - At 0.6 V hold grows from 7.6 ns to 143 ns with clock slew, so a fixed offset reports slip-through on a healthy cell.
     - medium
     - Slip-through is a race between two cells in a chain on one slow clock, with a planted case and a healthy case.
     - decks/function.sp.j2 races two cells in a D chain and an SI chain on the cell's own slow clock. `python -m ifclockstudy.vmin detectors` (in `make vmin`) fires on the planted tests/cases/vmin/ulv_sdff_1_slave_overlap.spice and stays quiet on ulv_sdff_1 at 0.90 V, at commit e9ac899 as in the Vmin report.
   * - 7 Monte Carlo hand calculation four times short for nMOS
     - The Pelgrom area term alone gives 13.4 mV for a 0.42/0.15 nfet_01v8, against about 55 mV with the model's geometry factors.
     - medium
     - Predict from the whole delvto expression per device type, and check the nMOS and pMOS edges separately.
     - Open. The Monte Carlo stage closes it (pending row study:parts:montecarlo).
   * - 8 Duty-cycle bound on the wrong quantity
     - A bound of 2 ps or 5% on a figure derived from Liberty would fail a correct library.
     - high
     - Distortion is simulated directly at the sinks of a clock tree and checked by a second simulation.
     - The distortion report from `python -m ifclockstudy.dcd sweep --betas b10 b15 b20 --reports reports` at commit 02dfd2b (no random draw), where each variant's second simulation at 1.80 V agrees within 0.02 ps and its swapped edges fail, and `make dcd` in `make check`, which repeats that check at ulv_clkbuf_b15_8. At 0.60 V ulv_clkbuf_b20_8 misses the second simulation by 20.8 ps against 9.0 ps, which is reported and listed (pending row own:dcd:ulv_clkbuf_b20_8/0.60V/second_simulation).
   * - 9 Deck options short of signoff's accuracy
     - Without trtol the kit's dfxtp_1 read 16.08 ps of Q rise transition at 0.5 fF against 14.75 ps.
     - medium
     - Every deck has trtol=0.15 and an absolute maximum step from the halving test.
     - decks/_header.sp.j2, the time-step halving report, signoff's arcs check on ulv and kitref, and the kit reference report (median 6.1% at tt_025C_1v80). The ss_n40C_1v28 corner misses the kit's tables by a median of 13.3% and is left out (pending row kitref:liberty:ss_n40C_1v28/present). At tt_025C_0v60 signoff's arcs check passes on the 0.6 V build (`python -m ifclockstudy all --corner tt_025C_0v60` on the eight ulv cells, at commit 6517a33).
   * - 10 Sample counts too small for a 3-sigma quantile
     - 0.27 of 200 samples lie beyond the 0.99865 quantile, and no failure in 200 bounds the rate only below 1.5%.
     - medium
     - Every quantile carries its interval and its marking, and no derate comes from 50 samples.
     - Open. The Monte Carlo stage closes it (pending row study:parts:montecarlo).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1 Seven points per axis at 0.6 V
     - Midpoint misses of 30 to 140 ps on a 3 by 3 table need far more than 6 intervals to reach 3 ps, so a 7 by 7 cap leaves the 0.6 V constraints out for good.
     - high
     - Midpoint rounds add rows and columns up to 15 points per axis, a limit by count, and the gate still judges what is written.
     - POINT_LIMIT in ifclockstudy/measure.py. The first round at 0.6 V (commit 7cee978) started every table at 7 by 7 from the pre-scan, and their worst midpoints missed by 0.6 to 6.5 ns, so 15 points per axis leave them out as well. The 0.6 V build (`python -m ifclockstudy all --corner tt_025C_0v60` on the eight ulv cells, at commit 6517a33) started each table at 3 by 3 and stopped it there, and every arc is listed on signoff/pending.
   * - 2 SE searched in one side state
     - With SE rising, D=0 and SI=1 store 1 while D=1 and SI=0 store 0, and the two need different setup and hold.
     - high
     - Every constraint is searched in every side state under which the edge changes the next state, and the larger value is written. The gate's direct searches do the same.
     - tests/test_cells.py and the constraint gate report at tt_025C_1v80.
   * - 3 Setup of the clock gate and the latch
     - A disabled clock gate can emit a runt pulse at an offset that stores the right value, and a latch has no closing-edge CLK-to-Q to push out.
     - medium
     - Disable setup also needs GCLK to stay within 10% of the swing from low. Latch setup is judged by the stored value and at most 10% push-out of D-to-Q.
     - Open. The latch and clock gate close it (pending rows study:parts:dlat and study:parts:icg).
   * - 4 A bound doubled after a miss
     - A class of arcs missing 5% could be written with a 10% bound.
     - high
     - We never widen a bound. An entry that misses after points are added is left out of the Liberty and listed by name with its error.
     - ifclockstudy/checks/gates.py holds one bound per gate, and tests/test_pending.py.
   * - 5 2,000 samples for the 3-sigma quantile
     - At p = 0.99865, 2,000 samples leave 2.7 expected above the quantile, and the largest sample is no valid upper end of a 95% interval.
     - medium
     - A derate is taken only from 4,000 samples or more (80 decks of 50 for a flip-flop), where n(1-p) is 5.4.
     - Open. The Monte Carlo stage closes it (pending row study:parts:montecarlo).

Findings of the review after the first landing
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11 The Monte Carlo seed did not reach the mismatch draws
     - Under tt_mm each device draws its mismatch when the netlist is parsed, so setseed in the control block changed nothing, and a reset drew every sample again.
     - high
     - Deck d carries .options seed= 1000 + d, and a Monte Carlo deck never resets.
     - Open. The Monte Carlo stage closes it (pending row study:parts:montecarlo).
   * - 12 Parallel Monte Carlo instances cost about 1 MB a device
     - 200 flip-flop instances need about 6 GB a deck, and 8 such decks 46 GB on a 24 GB machine.
     - high
     - Flip-flop decks of 50 instances and a pool that admits decks by estimated memory.
     - Open. The Monte Carlo stage closes it (pending row study:parts:montecarlo).
   * - 13 The CI sample and the study budget were several times low
     - At about 15 points per axis, 0.6 V setup and hold are up to 5,400 searches for one flip-flop.
     - high
     - Each table and side state is its own run folder, plots are destroyed after each transient, searches bisect from the nearest result, and budgets are restated from measured runs.
     - The budget table in the README at tt_025C_1v80, and the stage times that CI prints. At 0.6 V the first round measured 4.3 s a search (commit 7cee978), which puts full 15 by 15 tables at about 14 core-hours a flip-flop, against the 63 core-minutes the review expected at 0.7 s a search. The README times the 0.6 V build (`python -m ifclockstudy all --corner tt_025C_0v60` on the eight ulv cells, at commit 6517a33) stage by stage, at 3,944 core-seconds for ulv_sdff_1 with its setup and hold stopped after the 3 by 3 round.
   * - 14 A table written at its full bound failed the gate on search noise
     - A table whose worst final midpoint missed by 2.86 ps passed the build and then failed the gate's fresh searches about 4 times in 10.
     - medium
     - A table is written only when its worst final midpoint misses by at most 1.5 ps. What misses is left out and listed with its error.
     - tests/test_write_rule.py, the constraint gate reports at tt_025C_1v80, and the repeats of the halving test at tt_025C_0v60 in the time-step report (0.72 ps at three standard deviations at the chosen step). In the 0.6 V build (`python -m ifclockstudy all --corner tt_025C_0v60` on the eight ulv cells, at commit 6517a33) no 0.6 V table met the rule, and all 31 arcs are listed.
   * - 15 No cell could get a derate at its Vmin at yield
     - Vmin at yield is the highest of 200 samples' own Vmin, so about 1 in 200 of the population fails there.
     - medium
     - Derates at 1.80, 0.90 and 0.60 V and at the lowest grid supply with no failure in 2,222 samples.
     - Open. The Monte Carlo stage closes it (pending row study:parts:montecarlo).

Findings of the review of the 0.6 V table rule
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16 Bisection leaves out tables that the count could carry
     - A table missing 40 ps at 3 by 3 reaches 9 points at 2.5 ps by bisection, with too few points left for its eight intervals.
     - high
     - A missed interval splits into k = ceil(sqrt(miss / 1.5 ps)) parts at once, and a table stops once the parts an axis needs exceed its 14 intervals. The parts are of equal width or equal ratio, whichever the pre-scan's curve predicts to leave the smaller worst part (finding 22).
     - tests/test_write_rule.py (40 ps written at 13 points, 80 ps left out after its first round, 73.4 and 73.6 ps either side of the stopping line) and the 1.8 V rebuild named in the README's budget.
   * - 17 A side-state crease is never closed
     - The isolated flip-flop's SE hold is the larger of two side states that cross along a diagonal, so its midpoint miss halves instead of quartering per split.
     - high
     - Where the larger side state changes inside a table, each side state gets its own table under its `when`, grown and judged in that state. A split that gained less than half of k squared takes its next k from the gain it measured. The other edge of the same pin and timing type is split with it, since a Liberty timing group holds both edges under one `when` and OpenSTA 3.1.0 drops a group without one beside conditional groups once the side pins are constant.
     - tests/test_conditional_checks.py (OpenSTA takes the larger of two conditional hold tables, in either order), tests/test_side_state_groups.py (OpenSTA times each edge in its own state, and drops a group without a `when` once the side pins are constant), tests/test_write_rule.py (the other edge split in the same round, in either order) and tests/test_accounting.py, and the constraint gate report at tt_025C_1v80.
   * - 18 The 0.6 V first round does not fit CI
     - A 7 by 7 first round at 4.3 s a search is 2.4 core-hours for ulv_sdff_1, against 120 core-minutes for all of CI.
     - high
     - Tables start at 3 by 3 at every corner, a table whose worst miss no interval can close stops before its edge searches, and at 0.6 V CI rebuilds one named table.
     - tests/test_write_rule.py, the README's 0.6 V budget from the 0.6 V build (`python -m ifclockstudy all --corner tt_025C_0v60` on the eight ulv cells, at commit 6517a33), and the stage times that CI prints. CI searches D_setup_rise afresh in both of its side states, where the plan names one table and one side state.
   * - 19 An arc can vanish from the library without a row
     - A hold table whose final miss moves from 1.4 to 1.6 ps is left out, and a gate that judges only what was written still passes.
     - high
     - Every setup and hold arc that a cell's function implies is written or listed, never both, and a gate with nothing to judge reports 0 judged.
     - tests/test_accounting.py and tests/test_judge.py, and `python -m ifclockstudy account` in `make check` on libs/ and build/lib.
   * - 20 The 0.6 V constraint step is not settled
     - Halving the 430.6 ps step at tt_025C_0v60 moves setup by 10 ps, while the repeats lie within 0.72 ps.
     - medium
     - Every 0.6 V constraint and pulse-width figure carries the step's measured shift until the halving test settles it.
     - The time-step report at tt_025C_0v60 gives the shift, and the README's section on the 0.6 V corner states it beside the repeatability. Open while the step is unsettled (pending row study:timestep:tt_025C_0v60/constraint).

Findings of the review of the constraint judges
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21 A miss that cancels at a cell's centre is never seen
     - ulv_sdff_1's D hold fall at 1.8 V missed its 3 by 3 centre by 0.48 ps from axis shares of -8.75 and +8.27 ps, and was left out at 10.94 ps though its surface is smooth.
     - high
     - Every round searches each cell's centre and the midpoints of its four edges, and an interval's miss is its largest on any line of the other axis, shares at the centres included.
     - tests/test_write_rule.py (shares that cancel, in both orders of sign, flagged by an edge midpoint, and shares of one sign grown alike), and the 1.8 V rebuild at commit 738ca99 (`python -m ifclockstudy all --corner tt_025C_1v80 --cells ulv_sdff_1 ulv_sdff_iso_1`), whose D hold fall tables of both flip-flops meet the write rule at 1.25 ps. Their rise tables are split by side state, so each fall table is split too and grown again from that rebuild's run folders at commit 90c6655, and all four state tables are written (worst errors against direct searches of 1.25 and 1.43 ps for ulv_sdff_1, 1.25 and 1.50 ps for ulv_sdff_iso_1).
   * - 22 Equal-ratio parts and a gain read across cells stop smooth tables
     - Three parts of equal ratio kept 327 of 447 ps in the last part, and a gain read at two different cells looked like a surface that is not smooth.
     - high
     - Parts of equal width or equal ratio, whichever leaves the smaller worst part on a spline through the pre-scan, and a gain read on the same interval and line before and after.
     - tests/test_write_rule.py (a logarithmic curve takes equal ratios and gains 6.5, a power curve equal widths, each on the pre-scan's spline; a gain on its own line against a poorer one on another line; no gain where a part lacks the line) and tests/test_tables.py for the spline.
   * - 23 The disturbance check cannot fire
     - Q's extreme was read after its last 95% crossing, so a dip from 1.8 to 1.3 V and back passed.
     - high
     - The band within 10% of the rail is watched from the capture edge, or from Q's first entry into it, to the end of the window.
     - tests/test_disturbance.py (drawn dips of 28% and 5% in both starting states and both orders in one session, and a wrapped ulv_sdff_1 whose 28% dip fails its hold search while the 5% dip keeps its hold within one step).
   * - 24 A DC start leaves a floating mux node where no real write leaves it
     - muxs_p of ulv_sdff_1 sits at 0.29 V after a DC start and at 0.61 V after a real D edge, and the hold at (233.7, 83.1) ps moved by 0.9 ps.
     - medium
     - Every transient writes with a full clock pulse and moves the pins to their pre-capture levels, which rest there for one long offset before the capture.
     - tests/test_real_write.py (the search at that point, -51.75 ps, within 0.25 ps of a deck written apart from the template, and the delay deck within 0.1 ps of a real write), and the rebuilds at commit 738ca99.
   * - 26 Search noise would decide which tables are written
     - With edges judged, an exact table would read a false miss over 1.5 ps in most builds at a search sigma of 0.5 ps.
     - high
     - A midpoint that misses by more than 1.5 ps is searched again with its edges shifted by half the maximum step, and the mean is judged.
     - tests/test_write_rule.py (a planted miss that passes on its repeat and one that misses on both). The time-step report was not run again. Its bound on the repeats is still 1.5 ps at three sigma, its tt_025C_0v60 repeats (0.72 ps) meet the 0.9 ps target, and tt_025C_1v80 has no repeats measured (pending row study:timestep:repeatability).
   * - 29 A write at the start of a supply does not reach its later transients
     - Each `tran` computes its own operating point, so a deck that writes once starts its later transients from whatever DC state Newton reached.
     - medium
     - Every constraint and pulse-width transient begins with its own write, and so does each supply's transient in a Monte Carlo deck.
     - tests/test_real_write.py and the rebuilds at commit 738ca99. For the Monte Carlo decks, tests/test_montecarlo.py (one deck run twice gives the same figures for every instance, and seed 1001 other ones) and the study at commit 23f89c3.
   * - 30 The hold wording excused a glitch on an output already in its band
     - A latch's Q already in its band at the closing edge could dip to 39% of the swing and recover before a window that opened at Q's first entry.
     - medium
     - The watch opens at the capture edge where the output is in its band there.
     - tests/test_disturbance.py, the drawn cases that start in the band.
   * - 31 Two budget rows were stale
     - Judging edge midpoints adds searches that the budget did not count.
     - low
     - Edge midpoints only where the centres have not stopped the table, and the budget restated from the rebuild.
     - tests/test_write_rule.py (a table whose centre needs more parts than either axis holds stops before its edge searches) and the README's budget from the rebuilds at commit 738ca99.

Findings of the review of the Vmin detectors
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25 The reverse-conduction detector read a move, not a level
     - At 0.30 V the scan mux left ulv_sdff_1's master at 0.146 V before the edge, its move stayed under half the swing, and the report showed a pass between failures at 0.35 and 0.25 V while the cell stored right throughout. A step of a 4,000th of the period read the peak 40 mV low.
     - high
     - The master is read against the rail of its value, at the start of the edge and at its peak. The report gives both levels and whether the value and Q were right, on the slow clock and on a clock from ulv_clkbuf_b15_1. The halving test holds every detector level within 1% of the swing, and the flip-flop sequences run at a twentieth of a cell delay.
     - tests/cases/vmin/ulv_sdff_1_weak_mux_weak_keeper (the master starts 23% off its rail, moves by 77% and the value is lost) and tests/test_function.py, the Vmin search at commit 024d248 on all eight cells, and `python -m ifclockstudy.vmin halving --reports reports` at the same commit, where all twelve points settled at the deck's step.
   * - 32 A margin flag ended the Vmin search above a supply where the cell still works
     - ulv_sdff_1 stores right at 0.45 V with its master past half the swing, and the search stopped at the first reverse-conduction flag.
     - high
     - The search steps and bisects on functional verdicts only. The move with the value kept is the reverse-conduction margin, with a limit of its own found the same way.
     - tests/test_vmin.py (a margin alone is no functional failure, each margin bisected to 10 mV on the same decks), and the Vmin search at commit 024d248: ulv_sdff_1's Vmin is 0.29 V and its reverse-conduction margin limit 0.56 V.
   * - 33 The Monte Carlo would censor samples whose value is right
     - Six samples in 4,000 whose master passes half the swing and which store right would count as failures at 0.60 V.
     - high
     - Only functional failures censor a sample. A margin keeps its delay and is counted in a margin fraction.
     - tests/test_montecarlo.py (a margin-flagged sample keeps its delay beside a functional failure that is censored) and the study at commit 23f89c3, where 43 of 200 ulv_sdff_1 samples at 0.60 V carry the reverse-conduction margin alone and keep their delays.
   * - 34 Two clock drives gave two verdicts and no rule chose
     - At 0.55 V the slow ramp passed half the swing and the buffer-driven edge did not.
     - medium
     - The margin is judged on the slow clock. The buffer-driven peak is a reported figure, never a verdict.
     - tests/test_function.py (the buffer-driven run is a figure and never a verdict) and the Vmin report at commit 024d248, which gives both peaks at each supply (at 0.55 V, 51% on the slow clock and 46% driven by the buffer).
   * - 35 A weak write would be named reverse conduction
     - A detector that read the master's level alone would fire on ulv_sdff_iso_1 where its mux leaves the master near mid-rail, though the isolated form has no reverse path.
     - medium
     - The weak write is read at the end of the low phase and reverse conduction from the move in the high phase, each with its own name.
     - tests/cases/vmin/ulv_sdff_iso_1_weak_mux (weak write fires, reverse conduction and its margin stay quiet, the healthy cell is quiet) in `python -m ifclockstudy.vmin detectors`, and tests/test_function.py. On the slow clock the isolated form's master moves by at most 13 mV (3.9% of the swing at 0.35 V).
   * - 36 The margin clock needed a Liberty that the Vmin stage runs without
     - A clock at the library's max_transition needs a slew index that the bisection supplies and a clean build folder lack.
     - medium
     - The slow clock is the cell's own Q transition into its max_capacitance, measured by the deck's probe at each supply.
     - The Vmin search at commit 024d248 from an empty build folder, which bisected to 0.29, 0.33 and 0.56 V without a Liberty.

Findings on the Monte Carlo decks
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27 The Vmin sequences need several cells per Monte Carlo sample
     - Slip-through needs a second flip-flop and pulse collapse a chain of eight, each with its own draw, and a 200-sample buffer deck would grow from 800 to 6,400 devices.
     - high
     - The delay decks run the single-cell write sequence only. Slip-through and pulse collapse wait for the Vmin-at-yield decks, where the pair or chain is the sample.
     - The peak memory measured with `/usr/bin/time -v` on the stage's own decks (README, Monte Carlo): 1,664 MB for 50 ulv_sdff_1 and 855 MB for 200 ulv_clkbuf_b15_1, each within 2% of the pool's estimate. Vmin at yield is open (pending row study:parts:vmin).
   * - 28 Retention would make every Monte Carlo transient 34 times longer
     - Stopping the clock for 2,000 cell delays in each supply's transient would run 204 us at 0.6 V for 1,500 devices.
     - high
     - No retention in the delay decks. It runs in the Vmin-at-yield decks.
     - `make montecarlo-ci` at commit 267a2dc (546 core-seconds for both CI decks over three supplies on 2 cores). Vmin at yield is open (pending row study:parts:vmin).

Findings of the probes of the written Liberty
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37 Setup searched from one start
     - sdfxtp_1's SCE setup rise needs 277.7 ps after SCE stood low from the operating point; the table held 274.0 ps.
     - high
     - Searches also run from that settled start, keeping the larger.
     - tests/test_regressions.py, reports/settled_history.md.
   * - 38 A convex last slew interval went unjudged
     - ulv_clkbuf_b20_8's 0.6 V rise transition overshot ngspice by 11% inside 155 to 301 ns.
     - high
     - Each slew interval's middle is judged at both load ends; rows are added where needed.
     - tests/test_regressions.py.
   * - 39 The pulse-width rule was unstated
     - A reader could take the 10% CLK-to-Q rule for min_pulse_width, near which CLK-to-Q grows steeply.
     - low
     - The README states the capture window.
     - README, definitions.
