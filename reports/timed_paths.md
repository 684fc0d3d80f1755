# Timed paths

We time one path in OpenSTA with our Liberty and simulate the same path at transistor level in ngspice. The path is a clock tree of ulv_clkbuf_b15_8 into two ulv_sdff_1, with three levels to the launching flip-flop and two to the capturing one, and four ulv_clkbuf_b15_1 between Q and D (sta/timed_path.v). Every net carries the lumped capacitance of sta/timed_path.spef in both tools.

Run `python -m ifclockstudy paths` at commit 75d16e80f365, seed none, no random draw.

## Design

| nets | capacitance (fF) |
|---|---|
| clk_capture, clk_launch, clk_launch_2, clk_root | 15 |
| d_1, d_2, d_3, d_capture, q_launch | 3 |
| clk | 2 |
| din, q_capture | 1 |

A clock net's 15 fF is 5 fF of wire and 10 fF for the side branches that it also drives. Each load pin is joined to its net by a 1 milliohm link in the SPEF, since OpenSTA times a net whose pins no resistance joins on its wire capacitance alone, and ngspice joins them directly.

The clock port ramps straight across the 20 to 80% thresholds with the middle entry of the library's slew index. SI and SE are tied low. The launching flip-flop holds 0 and D is high at the first edge, which launches rising data. D falls with the clock port half a period later, and the next edge launches falling data.

## Measurement

| figure | OpenSTA | ngspice |
|---|---|---|
| launch clock | arrival at launch/CLK | 50% at launch/CLK less 50% at the clock port |
| CLK-to-Q | arrival at launch/Q less the launch clock | 50% at launch/Q less 50% at launch/CLK |
| data arrival | arrival at capture/D | 50% at capture/D less 50% at the clock port |
| capture clock | arrival at capture/CLK without the period | 50% at capture/CLK less 50% at the clock port |

OpenSTA reads the SPEF, writes the path's SDF and reads it back before it reports, and any warning or error fails the gate. We report the max and min analyses and both data edges separately, without taking a worst. Each figure must lie within 10% of the simulated one.

## tt_025C_1v80

Maximum time step 75.0 ps, clock period 2,000.0 ps. Pass, worst error -3.10% (max launch_clock (rise data)).

| figure | OpenSTA | ngspice | error | verdict |
|---|---|---|---|---|
| max launch_clock (rise data) | 279.1 ps | 288.0 ps | -3.10% | pass |
| max launch_clock (fall data) | 279.1 ps | 288.0 ps | -3.09% | pass |
| max capture_clock (rise data) | 194.9 ps | 199.2 ps | -2.18% | pass |
| max capture_clock (fall data) | 194.9 ps | 199.2 ps | -2.19% | pass |
| max rise clock_to_q | 215.2 ps | 217.0 ps | -0.83% | pass |
| max rise data_arrival | 827.5 ps | 840.4 ps | -1.54% | pass |
| max fall clock_to_q | 200.2 ps | 200.7 ps | -0.26% | pass |
| max fall data_arrival | 776.1 ps | 787.3 ps | -1.41% | pass |
| min launch_clock (rise data) | 279.1 ps | 288.0 ps | -3.10% | pass |
| min launch_clock (fall data) | 279.1 ps | 288.0 ps | -3.09% | pass |
| min capture_clock (rise data) | 194.9 ps | 199.2 ps | -2.18% | pass |
| min capture_clock (fall data) | 194.9 ps | 199.2 ps | -2.19% | pass |
| min rise clock_to_q | 215.2 ps | 217.0 ps | -0.83% | pass |
| min rise data_arrival | 827.5 ps | 840.4 ps | -1.54% | pass |
| min fall clock_to_q | 200.2 ps | 200.7 ps | -0.26% | pass |
| min fall data_arrival | 776.1 ps | 787.3 ps | -1.41% | pass |

| check | OpenSTA slack | slack on the simulated arrivals | library time |
|---|---|---|---|
| setup rise | 1,289.8 ps | 1,281.2 ps | 77.6 ps |
| setup fall | 1,192.9 ps | 1,186.1 ps | 225.8 ps |
| hold rise | 625.4 ps | 633.9 ps | 7.3 ps |
| hold fall | 648.9 ps | 655.7 ps | -67.7 ps |

Halving the step to 37.5 ps moves the simulated figures by at most 0.002% (fall_capture_clock), against 1%.

## tt_025C_0v60

Maximum time step 55.11 ns, clock period 1,000.00 ns. Pass, worst error -5.69% (max fall data_arrival).

| figure | OpenSTA | ngspice | error | verdict |
|---|---|---|---|---|
| max launch_clock (rise data) | 165.06 ns | 171.54 ns | -3.78% | pass |
| max launch_clock (fall data) | 165.06 ns | 171.54 ns | -3.78% | pass |
| max capture_clock (rise data) | 116.31 ns | 119.74 ns | -2.87% | pass |
| max capture_clock (fall data) | 116.31 ns | 119.75 ns | -2.88% | pass |
| max rise clock_to_q | 145.48 ns | 148.30 ns | -1.90% | pass |
| max rise data_arrival | 454.50 ns | 475.43 ns | -4.40% | pass |
| max fall clock_to_q | 96.97 ns | 99.26 ns | -2.31% | pass |
| max fall data_arrival | 433.94 ns | 460.14 ns | -5.69% | pass |
| min launch_clock (rise data) | 165.06 ns | 171.54 ns | -3.78% | pass |
| min launch_clock (fall data) | 165.06 ns | 171.54 ns | -3.78% | pass |
| min capture_clock (rise data) | 116.31 ns | 119.74 ns | -2.87% | pass |
| min capture_clock (fall data) | 116.31 ns | 119.75 ns | -2.88% | pass |
| min rise clock_to_q | 145.48 ns | 148.30 ns | -1.90% | pass |
| min rise data_arrival | 454.50 ns | 475.43 ns | -4.40% | pass |
| min fall clock_to_q | 96.97 ns | 99.26 ns | -2.31% | pass |
| min fall data_arrival | 433.94 ns | 460.14 ns | -5.69% | pass |

| check | OpenSTA slack | slack on the simulated arrivals | library time |
|---|---|---|---|
| setup rise | no check | no check | not in the Liberty |
| setup fall | no check | no check | not in the Liberty |
| hold rise | no check | no check | not in the Liberty |
| hold fall | no check | no check | not in the Liberty |

The tt_025C_0v60 Liberty of ulv_sdff_1 has no setup or hold table, so there is no slack to compare.

Halving the step to 27.56 ns moves the simulated figures by at most 0.008% (fall_clock_to_q), against 1%.

## Not covered

- Slack is a figure and no gate. The slack on the simulated arrivals takes OpenSTA's library setup or hold time, so it differs from OpenSTA's only by the arrivals.
- At tt_025C_0v60 the Liberty holds no setup rise, setup fall, hold rise, hold fall check on D, so those have no slack. signoff/pending lists what was left out.
- The scan paths through SI and SE, and corners other than the ones above, are not timed.

## Cost

0.0 core-seconds of ngspice, where a deck reused from an earlier run counts none, 0.2 s of OpenSTA and 0.4 s of wall time.
