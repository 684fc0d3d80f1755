# Vmin and failure modes

## Set-up

Each cell runs decks/function.sp.j2 once a supply, at tt and 25 C with the combined models. A flip-flop deck holds two copies of the cell, Q of the first into D and SI of the second, each Q with 0.5 fF. A clock-buffer deck holds a chain of 8 copies, the last driving one more. Every sequence runs in the one ngspice session, in the order below, and the deck prints levels and times that the stage judges.

| cell | sequence | what it does |
|---|---|---|
| flip-flop | probe | 1 ps clock edges store 0, 1, 0 in a window that grows fourfold, up to 14 times, until Q has crossed mid-rail and moved by under 1% of the swing over the window's last tenth. Gives CLK-to-Q and Q's transition at 0.5 fF |
| flip-flop | heavy | the same with Q at max_capacitance (50 fF), for the slow clock |
| flip-flop | write | five clock cycles storing 0, 1, 0 through D and 1, 0 through SI, the other input always opposite |
| flip-flop | chain_d, chain_si | data 1, 1, 0, 0, 1 into the first cell with SE low, then high, on the slow clock |
| flip-flop | reverse | data 1, 0, 1 on the slow clock, so master and slave hold opposite values at the second and third rising edges |
| flip-flop | retention | 1 and then 0 stored, the clock stopped high and then low for 1,000 cell delays each, with D at the other value |
| flip-flop | static | 0 and then 1 stored, and for each the clock high and then low while D, SI and SE step one pin at a time through their 8 levels, 32 states, each held for the static hold |
| clock buffer | static | operating point with A low and with A high |
| clock buffer | probe | a 1 ps rising and falling edge into the chain, window grown as above |
| clock buffer | pulse | 3 periods of a 50% clock, the last measured at the chain's end |

No window is a fixed time. Every window and ramp is a multiple of what the probes measured at the same supply, which also gives the supplies without a Liberty corner their clock.

| unit | rule |
|---|---|
| cell delay | flip-flop: the larger CLK-to-Q of the probe. Buffer: the chain delay, mean of rise and fall, over 8 |
| data and clock ramp | the cell's own output transition at its light load (flip-flop Q at 0.5 fF, buffer X driving the next cell), the larger edge, drawn over 20% to 80% |
| slow clock | the flip-flop's own Q transition into its max_capacitance, the larger edge. This is the library's rule for max_transition, the heaviest transition of our own outputs, taken from the cell itself at each supply |
| margins | 5 cell delays ahead of and past each clock edge |
| retention hold | 1,000 cell delays |
| static hold | the margin, or the probe's window at 0.5 fF where that is longer. Q settled inside that window after the probe's clock edge |
| pulse period | 4 times the chain delay |
| maximum step | the cell delay over 10, 10 cell delays in the retention and static sequences, the window over 100 in the probes |

A failure is named as follows. Mid-rail is half the swing.

| failure | fires when |
|---|---|
| data slip-through | in a cycle where the first cell changes and the second must keep its value, the second cell's Q or slave node lies past mid-rail toward the first cell's new value at the end of the clock's high or low phase |
| reverse conduction | the master node moves by more than half the swing, away from its value, between the rising edge and the end of the high phase, while the slave holds the other value |
| write failure | Q, the slave node or the master node does not lie past mid-rail toward the new value at the end of a clock phase, or the probe's Q never settles |
| retention loss | a held storage node crosses mid-rail during a hold, or the probe's Q leaves its level before the next edge |
| output level | Q at the end of a retention hold or of any static state, or any X of the buffer chain at its operating point, lies more than 10% of the swing from its rail, or the probe's output never crosses 20% and 80%. The worst static state is named |
| pulse collapse | the chain's last output has no rising and falling crossing in the measured period, or is high for less than 25% of it, or the probe's edge never reaches the chain's end |

The stage steps down the supply grid, from 1.80 V to 0.15 V, until a supply fails, and bisects on a 10 mV lattice between that failure and the pass above it. The rest of the grid below the first failure also runs, so that each failure name has the supply where it first appears. A cell that passes at 0.15 V fails the stage.

## Vmin

Vmin is taken from the top of the grid. It is the lowest supply of the passing run from 1.80 V down, so a pass further below the first failure does not lower it.

| cell | Vmin | just below | failures just below |
|---|---|---|---|
| ulv_clkbuf_b10_1 | 0.27 V | 0.26 V | output level: A = 0: X of chain cell 1 at 0.02869 V, more than 10% of the swing from its rail |
| ulv_clkbuf_b10_8 | 0.24 V | 0.23 V | output level: A = 0: X of chain cell 1 at 0.02319 V, more than 10% of the swing from its rail |
| ulv_clkbuf_b15_1 | 0.29 V | 0.28 V | output level: A = 0: X of chain cell 1 at 0.03083 V, more than 10% of the swing from its rail |
| ulv_clkbuf_b15_8 | 0.23 V | 0.22 V | output level: A = 0: X of chain cell 1 at 0.02799 V, more than 10% of the swing from its rail |
| ulv_clkbuf_b20_1 | 0.29 V | 0.28 V | output level: A = 0: X of chain cell 1 at 0.03107 V, more than 10% of the swing from its rail |
| ulv_clkbuf_b20_8 | 0.23 V | 0.22 V | output level: A = 0: X of chain cell 1 at 0.02823 V, more than 10% of the swing from its rail |
| ulv_sdff_1 | 0.56 V | 0.55 V | reverse conduction: rising edge 2: master m1 moved from 0.000109 V to 0.278 V, away from 0, while the slave held the other value |
| ulv_sdff_iso_1 | 0.27 V | 0.26 V | output level: clock high, Q = 0: Q at 0.02875 V, more than 10% of the swing from its rail |

- Below its Vmin of 0.56 V, ulv_sdff_1 fails by reverse conduction from 0.55 V to 0.35 V, passes again at 0.30 V, and fails by write failure from 0.25 V to 0.15 V. Its Vmin stays 0.56 V.

Each failure name and the highest supply at which it was seen. Below Vmin the grid steps by 50 mV, so a name that first appears there is placed to that step.

| cell | data slip-through | reverse conduction | write failure | retention loss | output level | pulse collapse |
|---|---|---|---|---|---|---|
| ulv_clkbuf_b10_1 | not seen | not seen | not seen | not seen | 0.26 V | 0.20 V |
| ulv_clkbuf_b10_8 | not seen | not seen | not seen | not seen | 0.23 V | 0.15 V |
| ulv_clkbuf_b15_1 | not seen | not seen | not seen | not seen | 0.28 V | 0.20 V |
| ulv_clkbuf_b15_8 | not seen | not seen | not seen | not seen | 0.22 V | 0.15 V |
| ulv_clkbuf_b20_1 | not seen | not seen | not seen | not seen | 0.28 V | 0.20 V |
| ulv_clkbuf_b20_8 | not seen | not seen | not seen | not seen | 0.22 V | 0.15 V |
| ulv_sdff_1 | not seen | 0.55 V | 0.25 V | not seen | not seen | not seen |
| ulv_sdff_iso_1 | 0.25 V | not seen | 0.20 V | 0.25 V | 0.26 V | not seen |

'not seen' means at no supply simulated for that cell, down to 0.15 V. A flip-flop whose probe fails runs no later sequence at that supply, and a buffer with no edge at the chain's end runs no pulse, so the names there are the probe's.

## Delay against supply

CLK-to-Q of the flip-flops (the write sequence's D edges, clock at the cell's own ramp, Q into the second cell and 0.5 fF) and A-to-X of the buffers (the chain's second cell, from the pulse's first period), the worse of the two edges, at each grid supply down to Vmin and at Vmin.

| supply (V) | ulv_clkbuf_b10_1 | ulv_clkbuf_b10_8 | ulv_clkbuf_b15_1 | ulv_clkbuf_b15_8 | ulv_clkbuf_b20_1 | ulv_clkbuf_b20_8 | ulv_sdff_1 | ulv_sdff_iso_1 |
|---|---|---|---|---|---|---|---|---|
| 1.80 | 47.87 ps | 87.39 ps | 45.43 ps | 78.51 ps | 45.59 ps | 74.07 ps | 194.7 ps | 189.1 ps |
| 1.40 | 80.47 ps | 155.4 ps | 74.54 ps | 137.2 ps | 73.75 ps | 128 ps | 348.1 ps | 317.3 ps |
| 1.20 | 127.3 ps | 252.9 ps | 115.3 ps | 222.2 ps | 113.2 ps | 206.9 ps | 587.1 ps | 499.7 ps |
| 1.00 | 274.9 ps | 554.3 ps | 240.5 ps | 496.1 ps | 236 ps | 468.8 ps | 1.358 ns | 1.073 ns |
| 0.90 | 511.4 ps | 1.026 ns | 438.5 ps | 949.8 ps | 435.2 ps | 920.1 ps | 2.586 ns | 2.003 ns |
| 0.80 | 1.258 ns | 2.491 ns | 1.069 ns | 2.46 ns | 1.094 ns | 2.485 ns | 6.239 ns | 4.995 ns |
| 0.70 | 4.403 ns | 8.588 ns | 3.885 ns | 9.056 ns | 4.153 ns | 9.45 ns | 22.66 ns | 18.26 ns |
| 0.60 | 21.27 ns | 36.62 ns | 20.94 ns | 39.33 ns | 23.29 ns | 41.09 ns | 138.2 ns | 96.91 ns |
| 0.56 |  |  |  |  |  |  | 317.5 ns |  |
| 0.55 | 53.32 ns | 84.26 ns | 55.98 ns | 97.89 ns | 63.25 ns | 110.2 ns |  | 265.4 ns |
| 0.50 | 148.5 ns | 237.2 ns | 162.3 ns | 276.3 ns | 185.4 ns | 311.5 ns |  | 801.1 ns |
| 0.45 | 444.9 ns | 681.5 ns | 492.2 ns | 797.6 ns | 564.6 ns | 902.1 ns |  | 2.586 us |
| 0.40 | 1.366 us | 1.971 us | 1.506 us | 2.329 us | 1.736 us | 2.647 us |  | 8.326 us |
| 0.35 | 4.21 us | 5.696 us | 4.605 us | 6.812 us | 5.36 us | 7.787 us |  | 27.22 us |
| 0.30 | 13.03 us | 16.3 us | 14.16 us | 19.67 us | 16.53 us | 22.56 us |  | 93.58 us |
| 0.29 |  |  | 17.75 us |  | 20.71 us |  |  |  |
| 0.27 | 25.54 us |  |  |  |  |  |  | 214.7 us |
| 0.25 |  | 45.33 us |  | 54.96 us |  | 63.05 us |  |  |
| 0.24 |  | 55.16 us |  |  |  |  |  |  |
| 0.23 |  |  |  | 81.01 us |  | 92.87 us |  |  |

![Delay against supply](vmin.png)

Delay against supply, delay on a log scale.

## Time-step halving

The function deck of ulv_clkbuf_b15_1 and ulv_sdff_1 ran at 1.80 V, 0.60 V, Vmin and the supply just below it, once at its maximum steps and once with every one of them halved (probes, sequences, and the retention and static step). A point is settled where the verdict and every failure name are the same at both steps and the delay of each edge moves by less than 1%. That bound is a tenth of the 10% CLK-to-Q push-out by which setup and hold are judged, so the step cannot move a constraint verdict. The CLK-to-Q or A-to-X below is the worse edge, and the move is the larger of the two edges'.

| cell | supply | verdict | at half the step | failures at both steps | CLK-to-Q or A-to-X | at half the step | move | settled |
|---|---|---|---|---|---|---|---|---|
| ulv_sdff_1 | 1.80 V | pass | pass | none | 194.7 ps | 194.7 ps | 0.007% | yes |
| ulv_sdff_1 | 0.60 V | pass | pass | none | 138.2 ns | 138.1 ns | 0.042% | yes |
| ulv_sdff_1 | 0.56 V | pass | pass | none | 317.5 ns | 317.4 ns | 0.078% | yes |
| ulv_sdff_1 | 0.55 V | fail | fail | reverse conduction | 393.6 ns | 393.4 ns | 0.071% | yes |
| ulv_clkbuf_b15_1 | 1.80 V | pass | pass | none | 45.43 ps | 45.43 ps | 0.011% | yes |
| ulv_clkbuf_b15_1 | 0.60 V | pass | pass | none | 20.94 ns | 20.94 ns | 0.009% | yes |
| ulv_clkbuf_b15_1 | 0.29 V | pass | pass | none | 17.75 us | 17.65 us | 0.538% | yes |
| ulv_clkbuf_b15_1 | 0.28 V | fail | fail | output level | 22.23 us | 22.19 us | 0.517% | yes |

Every point settled at the deck's step.

The halving comes from `python -m ifclockstudy.vmin halving --reports reports` at commit e9ac899c0199, no random draw, with IFCLOCKSTUDY_JOBS=3 on cores 2,3,4, 99 ngspice core-seconds and 36 s of wall time. Vmin comes from the saved search. A deck at the full step whose inputs matched the search's was read again and counts no core-seconds here.

## The inverter between master latch and pass-gate

A 28nm 0.6V Low-Power DSP for Mobile Applications (text on the ULV cell library) inserts an inverter between the master latch and the pass-gate to delay the turn-on of the master stages and avoid reverse current, against data slip-through and reverse conduction. ulv_sdff_iso_1 is ulv_sdff_1 with that inverter and every shared device the same size.

| form | Vmin | failures just below | slip-through seen at | reverse conduction seen at |
|---|---|---|---|---|
| ulv_sdff_1 | 0.56 V | reverse conduction | no supply | 0.55 V, 0.50 V, 0.45 V, 0.40 V, 0.35 V |
| ulv_sdff_iso_1 | 0.27 V | output level | 0.25 V | no supply |

A chain or reverse sequence runs only where the cell's probe settled, so a name can be seen down to 0.30 V in ulv_sdff_1 and 0.25 V in ulv_sdff_iso_1.

- ulv_sdff_1 shows reverse conduction from 0.55 V down, and ulv_sdff_iso_1 at no supply. Here our runs agree with the paper: the inverter removes it.
- ulv_sdff_1 never shows data slip-through, and ulv_sdff_iso_1 shows it at 0.25 V, below its Vmin, where other failures have already appeared. Our runs do not show what the paper found for this failure, since the plain form has none for the inverter to remove.

The inverter moves Vmin by -290 mV, from 0.56 V to 0.27 V. Just below Vmin ulv_sdff_1 fails by reverse conduction and ulv_sdff_iso_1 by output level. At that supply ulv_sdff_1 still stores every value and Q is right. It fails because the master node is pulled past mid-rail while the slave pass-gate opens, which the table of failures above names reverse conduction.

To see whether the inverter removes the two failures where they do occur, the two edits that plant them in ulv_sdff_1 were made to ulv_sdff_iso_1 as well (tests/cases/vmin/, the master keeper's pass-gate at L = 1.5 um, and the slave's phases four long-channel inverters late).

| edit | supply | form | failures |
|---|---|---|---|
| weak master keeper | 0.90 V | ulv_sdff_1 | reverse conduction |
| weak master keeper | 0.90 V | ulv_sdff_iso_1 | none |
| slave overlap | 0.90 V | ulv_sdff_1 | data slip-through, output level, retention loss |
| slave overlap | 0.90 V | ulv_sdff_iso_1 | data slip-through, output level, retention loss |

With the weak master keeper the plain form shows reverse conduction and the inverter form does not, as the paper found. With the slave overlap both forms show data slip-through, so the inverter does not remove it. The planted overlap is four long-channel inverter delays, more than the one inverter adds, so this shows only that an overlap of that size passes both forms.

## Detector cases

Each detector has a planted netlist in tests/cases/vmin/, a small edit of a real cell, that must fire it, and the real cell must stay quiet at the same supply. CI runs them with `python -m ifclockstudy.vmin detectors`.

| failure | planted | supply | planted fired | healthy cell | healthy | why this supply |
|---|---|---|---|---|---|---|
| data slip-through | ulv_sdff_1_slave_overlap | 0.90 V | data slip-through, output level, retention loss | ulv_sdff_1 | quiet | the slave's phases come four long-channel inverters late, so at the falling edge the second cell's slave is still open when its master opens. At 0.90 V the healthy cell's master moves by 73% of the reverse-conduction limit, against 90% at 0.60 V |
| reverse conduction | ulv_sdff_1_weak_master_keeper | 0.90 V | reverse conduction | ulv_sdff_1 | quiet | the master keeper's pass-gate has L = 1.5 um, and m1 moves by 137% of the limit (0.62 V of 0.45 V) while the healthy cell's moves by 73%. At L = 2 um and 0.60 V the master no longer holds at all and the write sequence fails first |
| write failure | ulv_sdff_1_starved_pass_gate | 0.90 V | data slip-through, write failure | ulv_sdff_1 | quiet | the master pass-gate has L = 4 um and cannot bring m1 over within the clock phases |
| retention loss | ulv_sdff_iso_1_no_slave_keeper | 0.50 V | output level, retention loss | ulv_sdff_iso_1 | quiet | without its keeper s1 floats while the clock is low. At 0.60 V its charge outlasted 1,000 cell delays, and at 0.50 V it flips within them. The case is drawn on ulv_sdff_iso_1, since ulv_sdff_1 already shows reverse conduction at 0.50 V |
| output level | ulv_clkbuf_b15_1_leaky_output | 0.40 V | output level | ulv_clkbuf_b15_1 | quiet | a pMOS with its gate on X holds X up while it is low. At 0.60 V the low level sat 10.4% of the swing off its rail, too near the limit for a test case, and at 0.40 V it sits at 45% |
| pulse collapse | ulv_clkbuf_b15_1_skewed | 0.60 V | pulse collapse | ulv_clkbuf_b15_1 | quiet | long channels on the first stage's nMOS and the output's pMOS slow the rising edge of X alone, so the high time shrinks at every one of the eight cells |

Every planted case fired its detector and every healthy cell stayed quiet.

The cases come from `python -m ifclockstudy.vmin detectors` at commit e9ac899c0199, no random draw, with IFCLOCKSTUDY_JOBS=3 on cores 2,3,4, 121 ngspice core-seconds and 42 s of wall time.

## Run

Every other figure here and the plot come from `python -m ifclockstudy.vmin search --cells ulv_sdff_1 ulv_sdff_iso_1 ulv_clkbuf_b10_1 ulv_clkbuf_b10_8 ulv_clkbuf_b15_1 ulv_clkbuf_b15_8 ulv_clkbuf_b20_1 ulv_clkbuf_b20_8 --reports reports` at commit e9ac899c0199, no random draw, with IFCLOCKSTUDY_JOBS=3 on cores 2,3,4. '+changes' marks a run whose own files were not yet committed. The run took 1,447 ngspice core-seconds and 504 s of wall time. A deck whose inputs matched an earlier run was read again and counts no core-seconds here.

Not run: Vmin at yield (the Monte Carlo stage), the ss corner and any temperature but 25 C. The halving test covers two cells at four supplies, so the delays of the other cells and supplies carry the deck's step with no halving of their own.
