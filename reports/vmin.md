# Vmin and failure modes

## Set-up

Each cell runs decks/function.sp.j2 once a supply, at tt and 25 C with the combined models. A flip-flop deck holds two copies of the cell, Q of the first into D and SI of the second, and a third copy whose CLK comes from ulv_clkbuf_b15_1, each Q with 0.5 fF. A clock-buffer deck holds a chain of 8 copies, the last driving one more. Every sequence runs in the one ngspice session, in the order below, and the deck prints levels and times that the stage judges.

| cell | sequence | what it does |
|---|---|---|
| flip-flop | probe | 1 ps clock edges store 0, 1, 0 in a window that grows fourfold, up to 14 times, until Q has crossed mid-rail and moved by under 1% of the swing over the window's last tenth. Gives CLK-to-Q and Q's transition at 0.5 fF |
| flip-flop | heavy | the same with Q at max_capacitance (50 fF), for the slow clock |
| flip-flop | write | five clock cycles storing 0, 1, 0 through D and 1, 0 through SI, the other input always opposite |
| flip-flop | chain_d, chain_si | data 1, 1, 0, 0, 1 into the first cell with SE low, then high, on the slow clock |
| flip-flop | reverse | data 1, 0, 1 on the slow clock, so master and slave hold opposite values at the second and third rising edges. The master is read at the start of each edge, at its peak over the high phase, and with the slave and Q at the end of the high phase |
| flip-flop | buffered | the reverse sequence again on the third copy, its CLK driven by ulv_clkbuf_b15_1 whose input ramps at the data ramp. Reported, never judged |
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
| slow clock | the flip-flop's own Q transition into its max_capacitance, the larger edge. This is the library's rule for max_transition, the heaviest transition of our own outputs, taken from the cell itself at each supply, so the stage needs no Liberty |
| margins | 5 cell delays ahead of and past each clock edge |
| retention hold | 1,000 cell delays |
| static hold | the margin, or the probe's window at 0.5 fF where that is longer. Q settled inside that window after the probe's clock edge |
| pulse period | 4 times the chain delay |
| maximum step | the cell delay over 20 in the flip-flop sequences and over 10 in the buffer pulse, 10 cell delays in the retention and static sequences, the window over 100 in the probes |

A failure is functional where a value or an output is wrong, and a margin where a storage node was pushed or left off its rail but the value survived. Mid-rail is half the swing. A master level is given as its distance from the rail of the value it must hold, as a share of the swing, and its move is its peak toward the slave's value less its level at the start of the edge.

| failure | kind | fires when |
|---|---|---|
| data slip-through | functional | in a cycle where the first cell changes and the second must keep its value, the second cell's Q or slave node lies past mid-rail toward the first cell's new value at the end of the clock's high or low phase |
| reverse conduction | functional | on the slow clock, master and slave hold opposite values at the start of the edge, the master moves by more than half the swing toward the slave's value during the high phase, and the master, the slave or Q does not hold the new value at the end of the high phase |
| write failure | functional | Q, the slave node or the master node does not lie past mid-rail toward the new value at the end of a clock phase (in the reverse sequence, without a move past half the swing), or the probe's Q never settles |
| retention loss | functional | a held storage node crosses mid-rail during a hold, or the probe's Q leaves its level before the next edge |
| output level | functional | Q at the end of a retention hold or of any static state, or any X of the buffer chain at its operating point, lies more than 10% of the swing from its rail, or the probe's output never crosses 20% and 80%. The worst static state is named |
| pulse collapse | functional | the chain's last output has no rising and falling crossing in the measured period, or is high for less than 25% of it, or the probe's edge never reaches the chain's end |
| reverse-conduction margin | margin | as reverse conduction, with the value and Q right at the end of the high phase |
| weak write | margin | on the slow clock, the master lies more than 25% of the swing from its rail at the start of the edge, the end of the low phase before the slave opens |

The stage steps down the supply grid, from 1.80 V to 0.15 V, until a supply fails functionally, and bisects on a 10 mV lattice between that failure and the pass above it. The rest of the grid below the first failure also runs, so that each name has the supply where it first appears. Each margin's limit is found the same way on the same decks, between the first supply from the top where the margin fires and the supply above it. A cell that passes at 0.15 V fails the stage.

## Vmin

Vmin is taken from the top of the grid, on functional failures alone. It is the lowest supply of the passing run from 1.80 V down, so a pass further below the first failure does not lower it. Each margin limit is the lowest supply above the first one where that margin fires, judged on the slow clock. 'not reached' gives the lowest supply where the margin could be judged.

| cell | Vmin | names just below | reverse-conduction margin | names just below | weak write | names just below |
|---|---|---|---|---|---|---|
| ulv_clkbuf_b10_1 | 0.27 V | output level at 0.26 V | no master |  | no master |  |
| ulv_clkbuf_b10_8 | 0.24 V | output level at 0.23 V | no master |  | no master |  |
| ulv_clkbuf_b15_1 | 0.29 V | output level at 0.28 V | no master |  | no master |  |
| ulv_clkbuf_b15_8 | 0.23 V | output level at 0.22 V | no master |  | no master |  |
| ulv_clkbuf_b20_1 | 0.29 V | output level at 0.28 V | no master |  | no master |  |
| ulv_clkbuf_b20_8 | 0.23 V | output level at 0.22 V | no master |  | no master |  |
| ulv_sdff_1 | 0.29 V | write failure, weak write at 0.28 V | 0.56 V | reverse-conduction margin | 0.33 V | reverse-conduction margin, weak write |
| ulv_sdff_iso_1 | 0.27 V | output level, weak write at 0.26 V | not reached down to 0.25 V |  | 0.31 V | weak write |

What fired just below each limit:

- ulv_clkbuf_b10_1, Vmin at 0.26 V: output level: A = 0: X of chain cell 1 at 0.02869 V, more than 10% of the swing from its rail
- ulv_clkbuf_b10_8, Vmin at 0.23 V: output level: A = 0: X of chain cell 1 at 0.02319 V, more than 10% of the swing from its rail
- ulv_clkbuf_b15_1, Vmin at 0.28 V: output level: A = 0: X of chain cell 1 at 0.03083 V, more than 10% of the swing from its rail
- ulv_clkbuf_b15_8, Vmin at 0.22 V: output level: A = 0: X of chain cell 1 at 0.02799 V, more than 10% of the swing from its rail
- ulv_clkbuf_b20_1, Vmin at 0.28 V: output level: A = 0: X of chain cell 1 at 0.03107 V, more than 10% of the swing from its rail
- ulv_clkbuf_b20_8, Vmin at 0.22 V: output level: A = 0: X of chain cell 1 at 0.02823 V, more than 10% of the swing from its rail
- ulv_sdff_1, Vmin at 0.28 V: write failure: chain_d cycle 4: the first cell's Q at 0.0148 V, not 1
- ulv_sdff_1, reverse-conduction margin at 0.55 V: reverse-conduction margin: reverse cycle 2 (storing 1): master m1 moved from 0.000109 V to 0.278 V, 51% of the swing toward the slave's value, and the value survived
- ulv_sdff_1, weak write at 0.32 V: weak write: reverse cycle 2 (storing 1): master m1 at 0.0831 V at the end of the low phase, 26% of the swing from its rail
- ulv_sdff_iso_1, Vmin at 0.26 V: output level: clock high, Q = 0: Q at 0.02875 V, more than 10% of the swing from its rail
- ulv_sdff_iso_1, weak write at 0.30 V: weak write: reverse cycle 2 (storing 1): master m1 at 0.09 V at the end of the low phase, 30% of the swing from its rail

No supply passes between two supplies that show the same name.

Each name and the highest supply at which it was seen. Below Vmin the grid steps by 50 mV, so a name that first appears there is placed to that step.

| cell | data slip-through | reverse conduction | write failure | retention loss | output level | pulse collapse | reverse-conduction margin | weak write |
|---|---|---|---|---|---|---|---|---|
| ulv_clkbuf_b10_1 | not seen | not seen | not seen | not seen | 0.26 V | 0.20 V | not seen | not seen |
| ulv_clkbuf_b10_8 | not seen | not seen | not seen | not seen | 0.23 V | 0.15 V | not seen | not seen |
| ulv_clkbuf_b15_1 | not seen | not seen | not seen | not seen | 0.28 V | 0.20 V | not seen | not seen |
| ulv_clkbuf_b15_8 | not seen | not seen | not seen | not seen | 0.22 V | 0.15 V | not seen | not seen |
| ulv_clkbuf_b20_1 | not seen | not seen | not seen | not seen | 0.28 V | 0.20 V | not seen | not seen |
| ulv_clkbuf_b20_8 | not seen | not seen | not seen | not seen | 0.22 V | 0.15 V | not seen | not seen |
| ulv_sdff_1 | not seen | not seen | 0.28 V | not seen | not seen | not seen | 0.55 V | 0.32 V |
| ulv_sdff_iso_1 | 0.25 V | not seen | 0.20 V | 0.25 V | 0.26 V | not seen | not seen | 0.30 V |

'not seen' means at no supply simulated for that cell, down to 0.15 V. A flip-flop whose probe fails runs no later sequence at that supply, and a buffer with no edge at the chain's end runs no pulse, so the names there are the probe's. The margins have no meaning for a buffer.

## Master in the reverse sequence

Each flip-flop at every supply simulated. The edge is the one whose master moved most on the slow clock, and the buffer-driven columns give the edge that moved most on the third copy, whose CLK comes from ulv_clkbuf_b15_1. The weak-write column is the larger level before either edge. Levels are shares of the swing from the rail of the master's value, and the move is the peak less the level before. 'right' means the master, the slave and Q hold the new value at the end of the high phase.

### ulv_sdff_1

| supply | edge storing | before | peak | move | value and Q | weak write | buffer-driven before | peak | move | value and Q | names |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.80 | 1 | 0% | 36% | 36% | right | 0% | 0% | 33% | 33% | right | none |
| 1.40 | 1 | 0% | 38% | 38% | right | 0% | 0% | 32% | 32% | right | none |
| 1.20 | 1 | 0% | 38% | 38% | right | 0% | 0% | 31% | 31% | right | none |
| 1.00 | 1 | 0% | 37% | 37% | right | 0% | 0% | 29% | 29% | right | none |
| 0.90 | 1 | 0% | 37% | 37% | right | 0% | 0% | 28% | 28% | right | none |
| 0.80 | 1 | 0% | 37% | 37% | right | 0% | 0% | 29% | 29% | right | none |
| 0.70 | 1 | 0% | 40% | 40% | right | 0% | 0% | 33% | 33% | right | none |
| 0.60 | 1 | 0% | 45% | 45% | right | 0% | 0% | 41% | 41% | right | none |
| 0.57 | 1 | 0% | 48% | 48% | right | 0% | 0% | 44% | 44% | right | none |
| 0.56 | 1 | 0% | 50% | 50% | right | 0% | 0% | 45% | 45% | right | none |
| 0.55 | 1 | 0% | 51% | 51% | right | 0% | 0% | 46% | 46% | right | reverse-conduction margin |
| 0.50 | 1 | 0% | 56% | 56% | right | 0% | 0% | 51% | 51% | right | reverse-conduction margin |
| 0.45 | 1 | 0% | 61% | 61% | right | 0% | 0% | 57% | 56% | right | reverse-conduction margin |
| 0.40 | 1 | 1% | 66% | 65% | right | 1% | 1% | 62% | 61% | right | reverse-conduction margin |
| 0.35 | 1 | 6% | 75% | 69% | right | 6% | 6% | 70% | 64% | right | reverse-conduction margin |
| 0.33 | 1 | 16% | 79% | 63% | right | 16% | 16% | 75% | 59% | right | reverse-conduction margin |
| 0.32 | 1 | 26% | 81% | 55% | right | 26% | 26% | 79% | 53% | right | reverse-conduction margin, weak write |
| 0.30 | 1 | 51% | 83% | 32% | right | 51% | 51% | 83% | 32% | right | weak write |
| 0.29 | 1 | 66% | 85% | 20% | right | 66% | 66% | 86% | 20% | right | weak write |
| 0.28 | 1 | 76% | 100% | 24% | lost | 76% | 76% | 88% | 12% | right | write failure, weak write |
| 0.27 | not run, the probe failed | | | | | | | | | | write failure |
| 0.25 | not run, the probe failed | | | | | | | | | | write failure |
| 0.20 | not run, the probe failed | | | | | | | | | | write failure |
| 0.15 | not run, the probe failed | | | | | | | | | | write failure |

### ulv_sdff_iso_1

| supply | edge storing | before | peak | move | value and Q | weak write | buffer-driven before | peak | move | value and Q | names |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.80 | 0 | 0% | 2% | 2% | right | 0% | 0% | 7% | 7% | right | none |
| 1.40 | 0 | 0% | 2% | 2% | right | 0% | 0% | 7% | 7% | right | none |
| 1.20 | 0 | 0% | 2% | 2% | right | 0% | 0% | 7% | 7% | right | none |
| 1.00 | 0 | 0% | 2% | 2% | right | 0% | 0% | 7% | 7% | right | none |
| 0.90 | 0 | 0% | 2% | 2% | right | 0% | 0% | 6% | 6% | right | none |
| 0.80 | 0 | 0% | 1% | 1% | right | 0% | 0% | 5% | 5% | right | none |
| 0.70 | 0 | 0% | 1% | 1% | right | 0% | 0% | 4% | 4% | right | none |
| 0.60 | 1 | 0% | 1% | 1% | right | 0% | 0% | 2% | 2% | right | none |
| 0.55 | 1 | 0% | 1% | 1% | right | 0% | 0% | 1% | 1% | right | none |
| 0.50 | 1 | 0% | 2% | 2% | right | 0% | 0% | 1% | 1% | right | none |
| 0.45 | 1 | 0% | 3% | 2% | right | 0% | 0% | 1% | 1% | right | none |
| 0.40 | 1 | 1% | 4% | 3% | right | 1% | 1% | 3% | 2% | right | none |
| 0.35 | 1 | 3% | 7% | 4% | right | 3% | 3% | 6% | 2% | right | none |
| 0.32 | 1 | 11% | 14% | 4% | right | 11% | 11% | 13% | 2% | right | none |
| 0.31 | 1 | 18% | 20% | 2% | right | 18% | 18% | 19% | 1% | right | none |
| 0.30 | 1 | 30% | 30% | 0% | right | 30% | 30% | 30% | 0% | right | weak write |
| 0.27 | 0 | 0% | 1% | 1% | right | 70% | 0% | 0% | 0% | right | weak write |
| 0.26 | 0 | 0% | 1% | 1% | right | 78% | 0% | 1% | 0% | right | output level, weak write |
| 0.25 | 0 | 0% | 1% | 1% | right | 82% | 0% | 1% | 0% | right | data slip-through, output level, retention loss, weak write |
| 0.20 | not run, the probe failed | | | | | | | | | | write failure |
| 0.15 | not run, the probe failed | | | | | | | | | | write failure |

## Delay against supply

CLK-to-Q of the flip-flops (the write sequence's D edges, clock at the cell's own ramp, Q into the second cell and 0.5 fF) and A-to-X of the buffers (the chain's second cell, from the pulse's first period), the worse of the two edges, at each grid supply down to Vmin and at Vmin.

| supply (V) | ulv_clkbuf_b10_1 | ulv_clkbuf_b10_8 | ulv_clkbuf_b15_1 | ulv_clkbuf_b15_8 | ulv_clkbuf_b20_1 | ulv_clkbuf_b20_8 | ulv_sdff_1 | ulv_sdff_iso_1 |
|---|---|---|---|---|---|---|---|---|
| 1.80 | 47.87 ps | 87.39 ps | 45.43 ps | 78.51 ps | 45.59 ps | 74.07 ps | 194.7 ps | 189.1 ps |
| 1.40 | 80.47 ps | 155.4 ps | 74.54 ps | 137.2 ps | 73.75 ps | 128 ps | 348.1 ps | 317.3 ps |
| 1.20 | 127.3 ps | 252.9 ps | 115.3 ps | 222.2 ps | 113.2 ps | 206.9 ps | 587.1 ps | 499.7 ps |
| 1.00 | 274.9 ps | 554.3 ps | 240.5 ps | 496.1 ps | 236 ps | 468.8 ps | 1.358 ns | 1.073 ns |
| 0.90 | 511.4 ps | 1.026 ns | 438.5 ps | 949.8 ps | 435.2 ps | 920.1 ps | 2.586 ns | 2.003 ns |
| 0.80 | 1.258 ns | 2.491 ns | 1.069 ns | 2.46 ns | 1.094 ns | 2.485 ns | 6.238 ns | 4.995 ns |
| 0.70 | 4.403 ns | 8.588 ns | 3.885 ns | 9.056 ns | 4.153 ns | 9.45 ns | 22.66 ns | 18.26 ns |
| 0.60 | 21.27 ns | 36.62 ns | 20.94 ns | 39.33 ns | 23.29 ns | 41.09 ns | 138.2 ns | 96.91 ns |
| 0.55 | 53.32 ns | 84.26 ns | 55.98 ns | 97.89 ns | 63.25 ns | 110.2 ns | 393.6 ns | 265.4 ns |
| 0.50 | 148.5 ns | 237.2 ns | 162.3 ns | 276.3 ns | 185.4 ns | 311.5 ns | 1.181 us | 801 ns |
| 0.45 | 444.9 ns | 681.5 ns | 492.2 ns | 797.6 ns | 564.6 ns | 902.1 ns | 3.567 us | 2.585 us |
| 0.40 | 1.366 us | 1.971 us | 1.506 us | 2.329 us | 1.736 us | 2.647 us | 8.529 us | 8.334 us |
| 0.35 | 4.21 us | 5.696 us | 4.605 us | 6.812 us | 5.36 us | 7.787 us | 23.3 us | 27.45 us |
| 0.30 | 13.03 us | 16.3 us | 14.16 us | 19.67 us | 16.53 us | 22.56 us | 79.72 us | 94.64 us |
| 0.29 |  |  | 17.75 us |  | 20.71 us |  | 101.5 us |  |
| 0.27 | 25.54 us |  |  |  |  |  |  | 211.6 us |
| 0.25 |  | 45.33 us |  | 54.96 us |  | 63.05 us |  |  |
| 0.24 |  | 55.16 us |  |  |  |  |  |  |
| 0.23 |  |  |  | 81.01 us |  | 92.87 us |  |  |

![Delay and master against supply](vmin.png)

Left, delay against supply on a log scale. Right, the flip-flops' master peak on each clock drive and its level before the edge, with half and a quarter of the swing marked.

## Time-step halving

The function deck of ulv_clkbuf_b15_1, ulv_sdff_1, ulv_sdff_iso_1 ran at 1.80 V, 0.60 V, Vmin and the supply just below it, once at its maximum steps and once with every one of them halved (probes, sequences, and the retention and static step). A point is settled where the verdict and every name are the same at both steps, the delay of each edge moves by less than 1%, and every level a detector reads (the master before the edge, its peak and its level at the end of the high phase on both clock drives, the slave and Q levels of every sequence, the extremes over the retention holds, the buffer chain's levels) moves by less than 1% of the swing. An unsettled point is run again at half the step and compared once more, until it settles or the step reaches a sixteenth. The delay bound is a tenth of the 10% CLK-to-Q push-out by which setup and hold are judged. The CLK-to-Q or A-to-X below is the worse edge, and both moves are the largest.

| cell | supply | verdict | at half the step | names at both steps | CLK-to-Q or A-to-X | move | level that moves most | its move | settled at |
|---|---|---|---|---|---|---|---|---|---|
| ulv_sdff_1 | 1.80 V | pass | pass | none | 194.7 ps | 0.004% | buffered_buffered_m1_2_max | 0.041% | the deck's step |
| ulv_sdff_1 | 0.60 V | pass | pass | none | 138.2 ns | 0.062% | reverse_m1_2_min | 0.130% | the deck's step |
| ulv_sdff_1 | 0.29 V | pass | pass | weak write | 101.5 us | 0.425% | retention_s1_low_0_min | 0.663% | the deck's step |
| ulv_sdff_1 | 0.28 V | fail | fail | write failure, weak write | 132.8 us | 0.827% | buffered_buffered_m1_2_max | 0.350% | the deck's step |
| ulv_sdff_iso_1 | 1.80 V | pass | pass | none | 189.1 ps | 0.003% | reverse_m1_1_min | 0.007% | the deck's step |
| ulv_sdff_iso_1 | 0.60 V | pass | pass | none | 96.91 ns | 0.039% | reverse_m1_2_min | 0.012% | the deck's step |
| ulv_sdff_iso_1 | 0.27 V | pass | pass | weak write | 211.6 us | 0.549% | retention_s1_low_1_min | 0.847% | the deck's step |
| ulv_sdff_iso_1 | 0.26 V | fail | fail | output level, weak write | 295.5 us | 0.441% | retention_s1_low_1_min | 0.065% | the deck's step |
| ulv_clkbuf_b15_1 | 1.80 V | pass | pass | none | 45.43 ps | 0.011% | static0_n2 | 0.000% | the deck's step |
| ulv_clkbuf_b15_1 | 0.60 V | pass | pass | none | 20.94 ns | 0.009% | static0_n2 | 0.000% | the deck's step |
| ulv_clkbuf_b15_1 | 0.29 V | pass | pass | none | 17.75 us | 0.538% | static0_n2 | 0.000% | the deck's step |
| ulv_clkbuf_b15_1 | 0.28 V | fail | fail | output level | 22.23 us | 0.517% | static0_n2 | 0.000% | the deck's step |

Every point settled at the deck's step.

The halving comes from `python -m ifclockstudy.vmin halving --reports reports` at commit 024d2487270f, no random draw, with IFCLOCKSTUDY_JOBS=2 on cores 0,1, 1,248 ngspice core-seconds and 628 s of wall time. Vmin comes from the saved search. A deck at the full step whose inputs match the search's is read again and counts no core-seconds here.

## The inverter between master latch and pass-gate

A 28nm 0.6V Low-Power DSP for Mobile Applications (text on the ULV cell library) inserts an inverter between the master latch and the pass-gate to delay the turn-on of the master stages and avoid reverse current, against data slip-through and reverse conduction. ulv_sdff_iso_1 is ulv_sdff_1 with that inverter and every shared device the same size.

| form | Vmin | names just below | data slip-through seen at | reverse conduction seen at | reverse-conduction margin seen at |
|---|---|---|---|---|---|
| ulv_sdff_1 | 0.29 V | write failure, weak write | no supply | no supply | 0.55 V, 0.50 V, 0.45 V, 0.40 V, 0.35 V, 0.33 V, 0.32 V |
| ulv_sdff_iso_1 | 0.27 V | output level, weak write | 0.25 V | no supply | no supply |

A chain or reverse sequence runs only where the cell's probe settled, so a name can be seen down to 0.28 V in ulv_sdff_1 and 0.25 V in ulv_sdff_iso_1.

- Neither form shows reverse conduction at any supply where its sequences ran, so our nominal cells give the inverter none to remove.
- ulv_sdff_1 shows reverse-conduction margin from 0.55 V down, and ulv_sdff_iso_1 at no supply. Here our runs agree with the paper: the inverter removes it.
- ulv_sdff_1 never shows data slip-through, and ulv_sdff_iso_1 shows it at 0.25 V, below its Vmin. Our runs do not show what the paper found for this failure, since the plain form has none for the inverter to remove.
- On the slow clock the master of ulv_sdff_1 moves by up to 241 mV (69% of the swing, at 0.35 V), and that of ulv_sdff_iso_1 by up to 13 mV (3.9%, at 0.35 V).

The inverter moves Vmin by -20 mV, from 0.29 V to 0.27 V. Just below Vmin ulv_sdff_1 shows write failure and weak write and ulv_sdff_iso_1 shows output level and weak write.

To see whether the inverter removes the two failures where they do occur, the two edits that plant them in ulv_sdff_1 were made to ulv_sdff_iso_1 as well (tests/cases/vmin/, the master keeper's pass-gate at L = 1.5 um, and the slave's phases four long-channel inverters late).

| edit | supply | form | names |
|---|---|---|---|
| weak master keeper | 0.90 V | ulv_sdff_1 | reverse-conduction margin |
| weak master keeper | 0.90 V | ulv_sdff_iso_1 | none |
| slave overlap | 0.90 V | ulv_sdff_1 | data slip-through, retention loss, output level |
| slave overlap | 0.90 V | ulv_sdff_iso_1 | data slip-through, retention loss, output level |

With the weak master keeper the plain form shows reverse-conduction margin and the inverter form does not, as the paper found. With the slave overlap both forms show data slip-through, so the inverter does not remove it. The planted overlap is four long-channel inverter delays, more than the one inverter adds, so this shows only that an overlap of that size passes both forms.

## Detector cases

Each detector has a planted netlist in tests/cases/vmin/, a small edit of a real cell, that must fire it, and the real cell must stay quiet, with no failure and no margin, at the same supply. Where the planted cell must also keep other names quiet, they are listed. CI runs them with `python -m ifclockstudy.vmin detectors`.

| failure | planted | supply | planted shows | must not show | healthy cell | healthy | why |
|---|---|---|---|---|---|---|---|
| data slip-through | ulv_sdff_1_slave_overlap | 0.90 V | data slip-through, output level, retention loss |  | ulv_sdff_1 | quiet | the slave's phases come four long-channel inverters late, so at the falling edge the second cell's slave is still open when its master opens. At 0.90 V the healthy cell's master moves by 37% of the swing in the reverse sequence |
| reverse conduction | ulv_sdff_1_weak_mux_weak_keeper | 0.90 V | reverse conduction, write failure | reverse-conduction margin | ulv_sdff_1 | quiet | the scan mux's D branch has long channels and its SI branch leaks, so the master starts the edge storing 1 23% of the swing off its rail. With the master keeper's pass-gate at L = 1.5 um the slave pulls it to the other rail, a move of 77%, and the value is lost. The write sequence, whose clock ramps at the data ramp, loses a value too |
| reverse-conduction margin | ulv_sdff_1_weak_mux_holding_keeper | 0.90 V | reverse-conduction margin | functional failures | ulv_sdff_1 | quiet | the same mux, and the master keeper's pass-gate at L = 1.3 um. The master starts 23% off its rail and peaks at 79%, a move of 56%, and the keeper brings it back |
| reverse-conduction margin | ulv_sdff_1_weak_master_keeper | 0.90 V | reverse-conduction margin | functional failures | ulv_sdff_1 | quiet | the master keeper's pass-gate has L = 1.5 um and the mux is healthy. The master moves from its rail to 69% of the swing, and the value survives |
| weak write | ulv_sdff_iso_1_weak_mux | 0.90 V | write failure, weak write | reverse conduction, reverse-conduction margin | ulv_sdff_iso_1 | quiet | the weak mux of the cases above, on the isolated form. The master stands 36% of the swing off its rail at the end of the low phase and does not move, since no path leads back from the slave. The write sequence, on its faster clock, loses the value from there |
| write failure | ulv_sdff_1_starved_pass_gate | 0.90 V | data slip-through, write failure, weak write |  | ulv_sdff_1 | quiet | the master pass-gate has L = 4 um and cannot bring m1 over within the clock phases |
| retention loss | ulv_sdff_iso_1_no_slave_keeper | 0.50 V | output level, retention loss |  | ulv_sdff_iso_1 | quiet | without its keeper s1 floats while the clock is low. At 0.60 V its charge outlasted 1,000 cell delays, and at 0.50 V it flips within them |
| output level | ulv_clkbuf_b15_1_leaky_output | 0.40 V | output level |  | ulv_clkbuf_b15_1 | quiet | a pMOS with its gate on X holds X up while it is low. At 0.60 V the low level sat 10.4% of the swing off its rail, too near the limit for a test case, and at 0.40 V it sits at 45% |
| pulse collapse | ulv_clkbuf_b15_1_skewed | 0.60 V | pulse collapse |  | ulv_clkbuf_b15_1 | quiet | long channels on the first stage's nMOS and the output's pMOS slow the rising edge of X alone, so the high time shrinks at every one of the eight cells |

Every planted case fired its detector and every healthy cell stayed quiet.

The cases come from `python -m ifclockstudy.vmin detectors` at commit 024d2487270f, no random draw, with IFCLOCKSTUDY_JOBS=4 on cores 0,1,6,7, 332 ngspice core-seconds and 85 s of wall time.

## Run

Every other figure here and the plot come from `python -m ifclockstudy.vmin search --cells ulv_sdff_1 ulv_sdff_iso_1 ulv_clkbuf_b10_1 ulv_clkbuf_b10_8 ulv_clkbuf_b15_1 ulv_clkbuf_b15_8 ulv_clkbuf_b20_1 ulv_clkbuf_b20_8 --reports reports` at commit 024d2487270f, no random draw, with IFCLOCKSTUDY_JOBS=4 on cores 0,1,6,7. '+changes' marks a run whose own files were not yet committed. The run took 1,901 ngspice core-seconds and 553 s of wall time. A deck whose inputs match an earlier run is read again and counts no core-seconds here.

Not run: Vmin at yield (the Monte Carlo stage), the ss corner and any temperature but 25 C. The halving test covers three cells at four supplies each, so the other cells and supplies carry the deck's step with no halving of their own.
