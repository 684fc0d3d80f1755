# Duty-cycle distortion at the sinks of a clock tree

## Set-up

Each variant's drive-8 buffer builds a tree of 4 levels at fanout 4, 256 sinks in all. Every sink is a flip-flop clock input with 5 fF of wire. One extra buffer of the same variant drives the root from a straight ramp, so the root sees a real buffer edge. The ramp takes the transition (20% to 80%) that a probe edge measured at the root, so the clock's edge is the library's own. Distortion is the sink's high time less the root's high time, both between 50% crossings, of a 50% clock.

The four sinks of one leaf net are whole ulv_sdff_1 cells with D, SI and SE tied low. The other 252 sinks are ulv_sdff_1_clock_input (decks/), the flip-flop's two local clock inverters with the gates of its pass-gates and keepers on clkn and clkp. Their channels sit at VPWR, as the storage nodes do with D low. 256 whole flip-flops would need about 8 GB, and this tree takes 4.2 GB. A leaf net of clock-input sinks is measured beside the whole flip-flops (last table).

Each variant is one ngspice deck that loops over the supplies in its control language. At each supply a probe edge measures the tree delay. The rising and the falling edge are then simulated alone, and then 2 pulses of a clock whose period is 6 times the slower tree delay, of which the last is measured. The maximum step is 1/10 of one buffer's delay (the probe's tree delay over its 4 levels). Below 0.50 V a variant goes on down the supply grid until its pulse collapses: a sink or the root does not come within a tenth of the swing of each rail, or a sink's high time is under 25% of the period. A collapse is named, and no distortion is read there.

## Distortion by beta ratio and supply

| supply (V) | beta 1.0 | beta 1.5 | beta 2.0 | least |
|---|---|---|---|---|
| 1.80 | +109.9 ps (+8.70%) | +74.63 ps (+6.51%) | +45.77 ps (+4.20%) | 2.0 |
| 1.20 | +399.4 ps (+11.46%) | +287.3 ps (+9.29%) | +204.2 ps (+7.03%) | 2.0 |
| 0.90 | +1.728 ns (+12.42%) | +1.379 ns (+10.64%) | +1.119 ns (+8.87%) | 2.0 |
| 0.70 | +11.21 ns (+9.56%) | +10.36 ns (+8.37%) | +9.183 ns (+7.10%) | 2.0 |
| 0.60 | +17.82 ns (+3.45%) | +9.874 ns (+1.78%) | -400.1 ps (-0.07%) | 2.0 |
| 0.50 | -274.8 ns (-8.04%) | -371.6 ns (-9.42%) | -468.8 ns (-10.61%) | 1.0 |
| 0.45 | -1.142 us (-11.58%) | -1.438 us (-12.57%) | -1.718 us (-13.39%) | 1.0 |
| 0.40 | -3.731 us (-13.00%) | -4.632 us (-13.82%) | -5.449 us (-14.43%) | 1.0 |
| 0.35 | -10.76 us (-12.91%) | -13.57 us (-13.78%) | -16.01 us (-14.34%) | 1.0 |
| 0.30 | -28.44 us (-11.76%) | -36.91 us (-12.80%) | -43.97 us (-13.41%) | 1.0 |
| 0.25 | -56.89 us (-8.35%) | -80.24 us (-9.82%) | -97.99 us (-10.53%) | 1.0 |
| 0.20 | pulse collapse | pulse collapse | pulse collapse |  |

The percentage is of the half period. A positive distortion widens the high phase, as the sink falls later after the root than it rises.

![Distortion against supply](dcd.png)

Distortion as a share of the half period against supply (log scale). A cross marks a collapsed pulse.

## Where the pulse collapsed

- Beta 1.0 at 0.20 V, no full swing: before a rising edge the flip-flop sinks sat 0.0682 V from ground.
- Beta 1.5 at 0.20 V, no full swing: before a rising edge the flip-flop sinks sat 0.0564 V from ground.
- Beta 2.0 at 0.20 V, no full swing: before a rising edge the clock-input sinks sat 0.0568 V from ground.

The level before an edge is the DC operating point, so no longer window changes it.

## Best beta ratio against the paper

| supply (V) | least distortion | at beta | the paper's optimum |
|---|---|---|---|
| 1.80 | +45.77 ps | 2.0 | 1.5 at high voltage |
| 0.60 | -400.1 ps | 2.0 | 2.0 at ULV |
| 0.25 | -56.89 us | 1.0 |  |

A 28nm 0.6V Low-Power DSP for Mobile Applications (text on the ULV cell library) finds the clock cells' optimal beta ratio rising from 1.5 at high voltage to 2.0 at ULV, and ties the rise to the growing difference in drive current between pMOS and nMOS at ultra-low supply. It keeps 1.5 for its clock buffers to meet performance at high voltage. We set its ULV beside 0.60 V, the supply of its title. The last row is the lowest supply at which every variant still has a pulse, where the paper gives no optimum.

Our least distortion is at beta 2.0 from 1.80 V to 0.60 V and at beta 1.0 from 0.50 V to 0.25 V. Since at 1.80 V the largest beta built wins and at 0.25 V the smallest, the optimum there may lie beyond the built range, which no variant covers.

The table gives the pMOS on current over the nMOS on current at equal width (0.84 um, L = 0.15 um, gate and drain at the opposite rail). It is under 1 from 1.80 V to 0.60 V and above 1 from 0.50 V down, so at low supply the nMOS edges are the slow ones, and a wider pMOS adds to the load they drive.

| supply (V) | 1.80 | 1.20 | 0.90 | 0.70 | 0.60 | 0.50 | 0.45 | 0.40 | 0.35 | 0.30 | 0.25 | 0.20 | 0.15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pMOS over nMOS | 0.40 | 0.33 | 0.35 | 0.57 | 0.93 | 2.19 | 3.80 | 6.88 | 12.69 | 23.17 | 40.42 | 63.83 | 84.37 |

tests/test_dcd.py drives each device's on current at 0.50 V back into it, and its node must return to the supply within 1 mV.

## Second simulation

The same deck simulates the rising and the falling edge alone at every supply, and their arrivals (root 50% to sink 50%) give the distortion again as the fall delay less the rise delay. It must agree with the high-time figure within 1 ps plus 2% of the distortion. The gate is each variant's point at 1.80 V. The other supplies are reported here and not gated.

| beta | supply (V) | tree rise delay | tree fall delay | period | high-time distortion | fall less rise | miss | bound | agrees |
|---|---|---|---|---|---|---|---|---|---|
| 1.0 | 1.80 | 311 ps | 420.9 ps | 2.525 ns | +109.9 ps | +109.9 ps | 0.0099 ps | 3.198 ps | yes |
| 1.0 | 1.20 | 762.4 ps | 1.162 ns | 6.971 ns | +399.4 ps | +399.4 ps | 0.0306 ps | 8.988 ps | yes |
| 1.0 | 0.90 | 2.909 ns | 4.637 ns | 27.82 ns | +1.728 ns | +1.728 ns | 0.121 ps | 35.55 ps | yes |
| 1.0 | 0.70 | 27.88 ns | 39.1 ns | 234.6 ns | +11.21 ns | +11.22 ns | 6.38 ps | 225.3 ps | yes |
| 1.0 | 0.60 | 154.3 ns | 172.1 ns | 1.033 us | +17.82 ns | +17.81 ns | 8 ps | 357.4 ps | yes |
| 1.0 | 0.50 | 1.14 us | 864.8 ns | 6.839 us | -274.8 ns | -275 ns | 178.7 ps | 5.498 ns | yes |
| 1.0 | 0.45 | 3.287 us | 2.145 us | 19.72 us | -1.142 us | -1.143 us | 165 ps | 22.85 ns | yes |
| 1.0 | 0.40 | 9.565 us | 5.833 us | 57.39 us | -3.731 us | -3.732 us | 929 ps | 74.61 ns | yes |
| 1.0 | 0.35 | 27.8 us | 17.05 us | 166.8 us | -10.76 us | -10.76 us | 8.51 ns | 215.3 ns | yes |
| 1.0 | 0.30 | 80.61 us | 52.16 us | 483.7 us | -28.44 us | -28.45 us | 5.84 ns | 568.9 ns | yes |
| 1.0 | 0.25 | 227.1 us | 170.2 us | 1.363 ms | -56.89 us | -56.89 us | 200 ps | 1.138 us | yes |
| 1.5 | 1.80 | 307.8 ps | 382.4 ps | 2.294 ns | +74.63 ps | +74.61 ps | 0.0204 ps | 2.493 ps | yes |
| 1.5 | 1.20 | 743.9 ps | 1.031 ns | 6.187 ns | +287.3 ps | +287.3 ps | 0.0357 ps | 6.746 ps | yes |
| 1.5 | 0.90 | 2.94 ns | 4.32 ns | 25.92 ns | +1.379 ns | +1.379 ns | 0.005 ps | 28.58 ps | yes |
| 1.5 | 0.70 | 30.92 ns | 41.27 ns | 247.6 ns | +10.36 ns | +10.36 ns | 2.15 ps | 208.2 ps | yes |
| 1.5 | 0.60 | 175.3 ns | 185.2 ns | 1.111 us | +9.874 ns | +9.87 ns | 4 ps | 198.5 ps | yes |
| 1.5 | 0.50 | 1.315 us | 943.8 ns | 7.892 us | -371.6 ns | -371.5 ns | 155.7 ps | 7.433 ns | yes |
| 1.5 | 0.45 | 3.811 us | 2.374 us | 22.87 us | -1.438 us | -1.438 us | 304 ps | 28.76 ns | yes |
| 1.5 | 0.40 | 11.17 us | 6.538 us | 67.02 us | -4.632 us | -4.632 us | 153 ps | 92.63 ns | yes |
| 1.5 | 0.35 | 32.83 us | 19.26 us | 197 us | -13.57 us | -13.57 us | 1.19 ns | 271.4 ns | yes |
| 1.5 | 0.30 | 96.08 us | 59.14 us | 576.5 us | -36.91 us | -36.94 us | 33.77 ns | 738.1 ns | yes |
| 1.5 | 0.25 | 272.3 us | 192 us | 1.634 ms | -80.24 us | -80.31 us | 67.7 ns | 1.605 us | yes |
| 2.0 | 1.80 | 317.7 ps | 363.5 ps | 2.181 ns | +45.77 ps | +45.76 ps | 0.0146 ps | 1.915 ps | yes |
| 2.0 | 1.20 | 764.2 ps | 968.3 ps | 5.81 ns | +204.2 ps | +204.1 ps | 0.077 ps | 5.083 ps | yes |
| 2.0 | 0.90 | 3.084 ns | 4.202 ns | 25.21 ns | +1.119 ns | +1.119 ns | 0.022 ps | 23.37 ps | yes |
| 2.0 | 0.70 | 33.91 ns | 43.1 ns | 258.6 ns | +9.183 ns | +9.185 ns | 2.14 ps | 184.7 ps | yes |
| 2.0 | 0.60 | 194.6 ns | 194.2 ns | 1.168 us | -400.1 ps | -420.9 ps | 20.8 ps | 9.002 ps | no |
| 2.0 | 0.50 | 1.472 us | 1.004 us | 8.835 us | -468.8 ns | -468.8 ns | 16 ps | 9.377 ns | yes |
| 2.0 | 0.45 | 4.277 us | 2.56 us | 25.66 us | -1.718 us | -1.717 us | 692 ps | 34.36 ns | yes |
| 2.0 | 0.40 | 12.59 us | 7.143 us | 75.54 us | -5.449 us | -5.448 us | 879 ps | 109 ns | yes |
| 2.0 | 0.35 | 37.21 us | 21.2 us | 223.3 us | -16.01 us | -16.01 us | 3.51 ns | 320.2 ns | yes |
| 2.0 | 0.30 | 109.3 us | 65.33 us | 655.6 us | -43.97 us | -43.94 us | 31.6 ns | 879.4 ns | yes |
| 2.0 | 0.25 | 310.3 us | 212.3 us | 1.862 ms | -97.99 us | -98.02 us | 28.2 ns | 1.96 us | yes |

- Beta 2.0 at 0.60 V misses by 20.8 ps against 9.002 ps. Its distortion (-400.1 ps) lies near zero on a period of 1.168 us, so the bound is almost its 1 ps term alone, 8.6e-07 of the period. At 0.50 V halving the step moved the two figures by 40 ps and 118.2 ps, so at these time scales the deck resolves tens of picoseconds, not one.

CI runs the check at beta 1.5 and 1.80 V alone (`python -m ifclockstudy.dcd check`), a deck of its own with the same tree. Distortion 74.632 ps, fall less rise 74.612 ps, miss 0.020 ps against 2.493 ps. With the two delays swapped the miss is 149.2 ps and the check fails, as it must, and the check itself fails where a swap would pass. The deck took 532 core-seconds. It holds the sweep's whole tree, and a sweep deck held about 4.2 GB of resident memory.

## Time-step halving

The beta 1.5 deck repeats 1.80 V and 0.50 V at half the step with the same probe, so the step halves exactly. At 1.80 V the distortion must move by less than 0.1 ps, a tenth of the 1 ps agreement bound. At the other supply the bound is a tenth of that point's whole agreement bound.

| supply (V) | step | distortion | at half the step | moved | fall less rise moved | bound | settled |
|---|---|---|---|---|---|---|---|
| 1.80 | 7.695 ps | +74.63 ps | +74.61 ps | 0.023 ps | 0.0068 ps | 0.1 ps | yes |
| 0.50 | 32.89 ns | -371.6 ns | -371.6 ns | 40 ps | 118.2 ps | 743.3 ps | yes |

## Whole flip-flops against clock-input sinks

| beta | supply (V) | whole flip-flop sink | clock-input sink | clock-input less whole |
|---|---|---|---|---|
| 1.0 | 1.80 | +109.9 ps | +109.9 ps | +0.002 ps |
| 1.0 | 1.20 | +399.4 ps | +399.4 ps | +0.004 ps |
| 1.0 | 0.90 | +1.728 ns | +1.728 ns | +0 ps |
| 1.0 | 0.70 | +11.21 ns | +11.21 ns | +0 ps |
| 1.0 | 0.60 | +17.82 ns | +17.82 ns | +0.1 ps |
| 1.0 | 0.50 | -274.8 ns | -274.8 ns | -1 ps |
| 1.0 | 0.45 | -1.142 us | -1.142 us | -4 ps |
| 1.0 | 0.40 | -3.731 us | -3.731 us | -20 ps |
| 1.0 | 0.35 | -10.76 us | -10.77 us | -110 ps |
| 1.0 | 0.30 | -28.44 us | -28.44 us | -1.1 ns |
| 1.0 | 0.25 | -56.89 us | -56.89 us | +2.3 ns |
| 1.5 | 1.80 | +74.63 ps | +74.63 ps | +0.002 ps |
| 1.5 | 1.20 | +287.3 ps | +287.3 ps | +0.003 ps |
| 1.5 | 0.90 | +1.379 ns | +1.379 ns | +0.01 ps |
| 1.5 | 0.70 | +10.36 ns | +10.36 ns | +0 ps |
| 1.5 | 0.60 | +9.874 ns | +9.874 ns | +0 ps |
| 1.5 | 0.50 | -371.6 ns | -371.6 ns | +0 ps |
| 1.5 | 0.45 | -1.438 us | -1.438 us | -4 ps |
| 1.5 | 0.40 | -4.632 us | -4.632 us | -20 ps |
| 1.5 | 0.35 | -13.57 us | -13.57 us | -110 ps |
| 1.5 | 0.30 | -36.91 us | -36.91 us | -1 ns |
| 1.5 | 0.25 | -80.24 us | -80.24 us | +1.5 ns |
| 2.0 | 1.80 | +45.77 ps | +45.77 ps | +0.002 ps |
| 2.0 | 1.20 | +204.2 ps | +204.2 ps | +0.003 ps |
| 2.0 | 0.90 | +1.119 ns | +1.119 ns | +0.01 ps |
| 2.0 | 0.70 | +9.183 ns | +9.183 ns | +0.1 ps |
| 2.0 | 0.60 | -400.1 ps | -400 ps | +0.1 ps |
| 2.0 | 0.50 | -468.8 ns | -468.8 ns | -1 ps |
| 2.0 | 0.45 | -1.718 us | -1.718 us | -10 ps |
| 2.0 | 0.40 | -5.449 us | -5.449 us | -20 ps |
| 2.0 | 0.35 | -16.01 us | -16.01 us | -120 ps |
| 2.0 | 0.30 | -43.97 us | -43.97 us | -1 ns |
| 2.0 | 0.25 | -97.99 us | -97.99 us | +1.4 ns |

ngspice's measure returns 7 significant digits, so a high time of hundreds of microseconds is read to a nanosecond or so.

## Run

Every figure here and the plot come from `python -m ifclockstudy.dcd sweep --betas b10 b15 b20 --reports reports` at commit 02dfd2b8af42, no random draw, with IFCLOCKSTUDY_JOBS=4 on cores 0,1,2,3. '+changes' marks a run whose own files were not yet committed. The run took 6,522 ngspice core-seconds (check 532, ulv_clkbuf_b10_8 1,866, ulv_clkbuf_b15_8 2,235, ulv_clkbuf_b20_8 1,885, devices 4) and 2,235 s of wall time. The check deck ran in the same pool, beside the three sweep decks.
