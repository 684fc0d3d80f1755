# Monte Carlo of local mismatch

We ran `python -m ifclockstudy.montecarlo study --reports build/reports` at commit 23f89c3a714b with IFCLOCKSTUDY_JOBS=2 on cores 2,3. Section tt_mm of the combined models, 25 C, supplies 1.80, 0.90, 0.60 V in one session per deck. Deck d carries `.options seed=` 1000 + d. It took 2539 s of wall time and 5064 ngspice core-seconds. The report and the hand calculation were written again by `python -m ifclockstudy.montecarlo report` at commit 5f30dfed56ab.

- Samples are parallel instances of the cell, driven by the same ideal sources. Each runs the single-cell write sequence with windows of 30 nominal delays, and its second and third captures give the delay (CLK-to-Q at 5 fF, or A-to-X at 5 fF for drive 1 and 40 fF for drive 8).
- A sample with a functional failure, or whose output does not cross mid-rail inside the window, is censored and counted by name in the yield. A margin failure alone keeps its delay and counts in the margin column.
- The quantile is empirical where n(1 - p) reaches 5, else from a log-normal fit of the samples that switched, marked fitted, with the empirical 0.977 quantile beside it. Where more than 1 sample in 741 is censored there is no 3-sigma quantile.
- Shortfall is the quantile less mean + 3 sd, over the quantile. Local over global is the quantile less the nominal delay, over the ss nominal less the tt nominal at the same supply.

## ulv_sdff_1

seeds 1000, 1001, 1002, 1003

| supply | edge | nominal | ss nominal | samples | mean | sd | mean + 3 sd | 0.99865 quantile | shortfall | local over global | yield, failures | margins |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.80 V | rise | 222.5 ps | 282.7 ps | 200 | 224 ps | 5.543 ps | 240.6 ps | 241.1 ps fitted, 95% 239.2 ps to 243.1 ps, empirical 0.977 quantile 235.8 ps | 0.2% | 0.31 | 100.00%, none | none |
| 1.80 V | fall | 206.4 ps | 267.8 ps | 200 | 207.3 ps | 13.52 ps | 247.8 ps | 251 ps fitted, 95% 245.7 ps to 256.3 ps, empirical 0.977 quantile 240 ps | 1.2% | 0.73 | 100.00%, none | none |
| 0.90 V | rise | 2.536 ns | 5.419 ns | 200 | 2.86 ns | 551.8 ps | 4.515 ns | 4.628 ns fitted, 95% 4.385 ns to 4.884 ns, empirical 0.977 quantile 4.229 ns | 2.4% | 0.73 | 100.00%, none | reverse-conduction margin 1 (0.5%) |
| 0.90 V | fall | 2.833 ns | 5.73 ns | 200 | 3.033 ns | 721 ps | 5.196 ns | 5.343 ns fitted, 95% 5.013 ns to 5.695 ns, empirical 0.977 quantile 5.116 ns | 2.8% | 0.87 | 100.00%, none | reverse-conduction margin 1 (0.5%) |
| 0.60 V | rise | 152.2 ns | 790.6 ns | 200 | 299.2 ns | 296.6 ns | 1.189 us | no 3-sigma quantile: 3 of 200 censored (1.50%, over 1 in 741): output level 2, write failure 2, reverse conduction 1 | - | - | 98.50%, output level 2 (1.0%), write failure 2 (1.0%), reverse conduction 1 (0.5%) | reverse-conduction margin 43 (21.5%) |
| 0.60 V | fall | 103.1 ns | 426.6 ns | 200 | 202.7 ns | 329 ns | 1.19 us | no 3-sigma quantile: 3 of 200 censored (1.50%, over 1 in 741): output level 2, write failure 2, reverse conduction 1 | - | - | 98.50%, output level 2 (1.0%), write failure 2 (1.0%), reverse conduction 1 (0.5%) | reverse-conduction margin 43 (21.5%) |

![ulv_sdff_1](montecarlo_ulv_sdff_1.png)

## ulv_sdff_iso_1

seeds 1000, 1001, 1002, 1003

| supply | edge | nominal | ss nominal | samples | mean | sd | mean + 3 sd | 0.99865 quantile | shortfall | local over global | yield, failures | margins |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.80 V | rise | 203.6 ps | 258.3 ps | 200 | 203.8 ps | 6.215 ps | 222.4 ps | 223 ps fitted, 95% 220.8 ps to 225.2 ps, empirical 0.977 quantile 217.4 ps | 0.3% | 0.36 | 100.00%, none | none |
| 1.80 V | fall | 192.6 ps | 244.3 ps | 200 | 193.5 ps | 6.292 ps | 212.4 ps | 213.1 ps fitted, 95% 210.9 ps to 215.4 ps, empirical 0.977 quantile 207.4 ps | 0.4% | 0.40 | 100.00%, none | none |
| 0.90 V | rise | 2.182 ns | 4.558 ns | 200 | 2.304 ns | 384.1 ps | 3.456 ns | 3.554 ns fitted, 95% 3.386 ns to 3.73 ns, empirical 0.977 quantile 3.151 ns | 2.8% | 0.58 | 100.00%, none | none |
| 0.90 V | fall | 2.011 ns | 4.242 ns | 200 | 2.224 ns | 391.1 ps | 3.398 ns | 3.587 ns fitted, 95% 3.4 ns to 3.784 ns, empirical 0.977 quantile 3.526 ns | 5.3% | 0.71 | 100.00%, none | none |
| 0.60 V | rise | 85.61 ns | 378.9 ns | 200 | 142.5 ns | 153.6 ns | 603.3 ns | no 3-sigma quantile: 2 of 200 censored (1.00%, over 1 in 741): write failure 2 | - | - | 99.00%, write failure 2 (1.0%) | weak write 1 (0.5%) |
| 0.60 V | fall | 105.3 ns | 540.4 ns | 200 | 223.9 ns | 179.9 ns | 763.7 ns | no 3-sigma quantile: 2 of 200 censored (1.00%, over 1 in 741): write failure 2 | - | - | 99.00%, write failure 2 (1.0%) | weak write 1 (0.5%) |

![ulv_sdff_iso_1](montecarlo_ulv_sdff_iso_1.png)

## ulv_clkbuf_b10_1

seeds 1000

| supply | edge | nominal | ss nominal | samples | mean | sd | mean + 3 sd | 0.99865 quantile | shortfall | local over global | yield, failures | margins |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.80 V | rise | 96.96 ps | 121.4 ps | 200 | 97.27 ps | 3.034 ps | 106.4 ps | 106.7 ps fitted, 95% 105.7 ps to 107.8 ps, empirical 0.977 quantile 103.4 ps | 0.3% | 0.40 | 100.00%, none | none |
| 1.80 V | fall | 72.87 ps | 91.18 ps | 200 | 73.61 ps | 3.57 ps | 84.32 ps | 85.02 ps fitted, 95% 83.69 ps to 86.37 ps, empirical 0.977 quantile 81.97 ps | 0.8% | 0.66 | 100.00%, none | none |
| 0.90 V | rise | 972.7 ps | 2.002 ns | 200 | 1.027 ns | 168 ps | 1.531 ns | 1.633 ns fitted, 95% 1.55 ns to 1.72 ns, empirical 0.977 quantile 1.411 ns | 6.3% | 0.64 | 100.00%, none | none |
| 0.90 V | fall | 707.8 ps | 1.417 ns | 200 | 798.2 ps | 240.8 ps | 1.521 ns | 1.638 ns fitted, 95% 1.51 ns to 1.778 ns, empirical 0.977 quantile 1.531 ns | 7.2% | 1.31 | 100.00%, none | none |
| 0.60 V | rise | 36.02 ns | 139.9 ns | 200 | 58.2 ns | 54.4 ns | 221.4 ns | no 3-sigma quantile: 6 of 200 censored (3.00%, over 1 in 741): output level 6, no switch in the window 2 | - | - | 97.00%, output level 6 (3.0%), no switch in the window 2 (1.0%) | none |
| 0.60 V | fall | 35.27 ns | 171.4 ns | 200 | 63.52 ns | 61.61 ns | 248.4 ns | no 3-sigma quantile: 6 of 200 censored (3.00%, over 1 in 741): output level 6, no switch in the window 2 | - | - | 97.00%, output level 6 (3.0%), no switch in the window 2 (1.0%) | none |

![ulv_clkbuf_b10_1](montecarlo_ulv_clkbuf_b10_1.png)

## ulv_clkbuf_b10_8

seeds 1000

| supply | edge | nominal | ss nominal | samples | mean | sd | mean + 3 sd | 0.99865 quantile | shortfall | local over global | yield, failures | margins |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.80 V | rise | 117.5 ps | 138.2 ps | 200 | 117.5 ps | 1.534 ps | 122.1 ps | 122.2 ps fitted, 95% 121.7 ps to 122.7 ps, empirical 0.977 quantile 120.6 ps | 0.1% | 0.23 | 100.00%, none | none |
| 1.80 V | fall | 131.2 ps | 154.4 ps | 200 | 131.4 ps | 2.065 ps | 137.6 ps | 137.7 ps fitted, 95% 137 ps to 138.4 ps, empirical 0.977 quantile 135.5 ps | 0.1% | 0.28 | 100.00%, none | none |
| 0.90 V | rise | 1.058 ns | 1.74 ns | 200 | 1.075 ns | 81.66 ps | 1.32 ns | 1.34 ns fitted, 95% 1.308 ns to 1.373 ns, empirical 0.977 quantile 1.293 ns | 1.5% | 0.41 | 100.00%, none | none |
| 0.90 V | fall | 1.332 ns | 2.189 ns | 200 | 1.343 ns | 106.1 ps | 1.661 ns | 1.693 ns fitted, 95% 1.65 ns to 1.736 ns, empirical 0.977 quantile 1.575 ns | 1.9% | 0.42 | 100.00%, none | none |
| 0.60 V | rise | 48.97 ns | 112.1 ns | 200 | 54.67 ns | 19.58 ns | 113.4 ns | 130.2 ns fitted, 95% 117.9 ns to 143.9 ns, empirical 0.977 quantile 113 ns | 12.9% | 1.29 | 100.00%, none | none |
| 0.60 V | fall | 52.59 ns | 121.8 ns | 200 | 53 ns | 8.747 ns | 79.25 ns | 85.26 ns fitted, 95% 80.86 ns to 89.91 ns, empirical 0.977 quantile 73.32 ns | 7.1% | 0.47 | 100.00%, none | none |

![ulv_clkbuf_b10_8](montecarlo_ulv_clkbuf_b10_8.png)

## ulv_clkbuf_b15_1

seeds 1000

| supply | edge | nominal | ss nominal | samples | mean | sd | mean + 3 sd | 0.99865 quantile | shortfall | local over global | yield, failures | margins |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.80 V | rise | 73.15 ps | 90.95 ps | 200 | 73.38 ps | 2.061 ps | 79.57 ps | 79.8 ps fitted, 95% 79.07 ps to 80.53 ps, empirical 0.977 quantile 77.4 ps | 0.3% | 0.37 | 100.00%, none | none |
| 1.80 V | fall | 66.09 ps | 82.8 ps | 200 | 66.79 ps | 3.381 ps | 76.93 ps | 77.62 ps fitted, 95% 76.35 ps to 78.91 ps, empirical 0.977 quantile 74.55 ps | 0.9% | 0.69 | 100.00%, none | none |
| 0.90 V | rise | 642.2 ps | 1.236 ns | 200 | 693.2 ps | 132.6 ps | 1.091 ns | 1.148 ns fitted, 95% 1.085 ns to 1.214 ns, empirical 0.977 quantile 1.005 ns | 4.9% | 0.85 | 100.00%, none | none |
| 0.90 V | fall | 584.9 ps | 1.147 ns | 200 | 672.4 ps | 238.6 ps | 1.388 ns | 1.51 ns fitted, 95% 1.376 ns to 1.656 ns, empirical 0.977 quantile 1.426 ns | 8.0% | 1.65 | 100.00%, none | none |
| 0.60 V | rise | 28.75 ns | 116.4 ns | 200 | 53.54 ns | 60.91 ns | 236.3 ns | no 3-sigma quantile: 6 of 200 censored (3.00%, over 1 in 741): output level 6, no switch in the window 3 | - | - | 97.00%, output level 6 (3.0%), no switch in the window 3 (1.5%) | none |
| 0.60 V | fall | 33.2 ns | 162.2 ns | 200 | 61.73 ns | 62.84 ns | 250.2 ns | no 3-sigma quantile: 6 of 200 censored (3.00%, over 1 in 741): output level 6, no switch in the window 3 | - | - | 97.00%, output level 6 (3.0%), no switch in the window 3 (1.5%) | none |

![ulv_clkbuf_b15_1](montecarlo_ulv_clkbuf_b15_1.png)

## ulv_clkbuf_b15_8

seeds 1000

| supply | edge | nominal | ss nominal | samples | mean | sd | mean + 3 sd | 0.99865 quantile | shortfall | local over global | yield, failures | margins |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.80 V | rise | 100.9 ps | 116.3 ps | 200 | 101 ps | 1.657 ps | 106 ps | 106.1 ps fitted, 95% 105.5 ps to 106.7 ps, empirical 0.977 quantile 104.8 ps | 0.1% | 0.34 | 100.00%, none | none |
| 1.80 V | fall | 116.7 ps | 134.2 ps | 200 | 116.9 ps | 1.561 ps | 121.6 ps | 121.6 ps fitted, 95% 121.1 ps to 122.2 ps, empirical 0.977 quantile 120.1 ps | 0.1% | 0.28 | 100.00%, none | none |
| 0.90 V | rise | 938.9 ps | 1.503 ns | 200 | 959.2 ps | 94.42 ps | 1.242 ns | 1.271 ns fitted, 95% 1.232 ns to 1.311 ns, empirical 0.977 quantile 1.214 ns | 2.2% | 0.59 | 100.00%, none | none |
| 0.90 V | fall | 1.221 ns | 1.985 ns | 200 | 1.229 ns | 86.82 ps | 1.49 ns | 1.514 ns fitted, 95% 1.479 ns to 1.549 ns, empirical 0.977 quantile 1.41 ns | 1.6% | 0.38 | 100.00%, none | none |
| 0.60 V | rise | 52.15 ns | 114.8 ns | 200 | 58.88 ns | 23.08 ns | 128.1 ns | 151.9 ns fitted, 95% 136.2 ns to 169.5 ns, empirical 0.977 quantile 126.8 ns | 15.7% | 1.59 | 100.00%, none | none |
| 0.60 V | fall | 55.29 ns | 124.3 ns | 200 | 55.45 ns | 8.02 ns | 79.51 ns | 84.18 ns fitted, 95% 80.36 ns to 88.18 ns, empirical 0.977 quantile 73.66 ns | 5.5% | 0.42 | 100.00%, none | none |

![ulv_clkbuf_b15_8](montecarlo_ulv_clkbuf_b15_8.png)

## ulv_clkbuf_b20_1

seeds 1000

| supply | edge | nominal | ss nominal | samples | mean | sd | mean + 3 sd | 0.99865 quantile | shortfall | local over global | yield, failures | margins |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.80 V | rise | 63.48 ps | 76.87 ps | 200 | 63.77 ps | 1.951 ps | 69.63 ps | 69.86 ps fitted, 95% 69.17 ps to 70.56 ps, empirical 0.977 quantile 67.57 ps | 0.3% | 0.48 | 100.00%, none | none |
| 1.80 V | fall | 63.44 ps | 78.18 ps | 200 | 64.13 ps | 3.342 ps | 74.16 ps | 74.85 ps fitted, 95% 73.59 ps to 76.12 ps, empirical 0.977 quantile 71.81 ps | 0.9% | 0.77 | 100.00%, none | none |
| 0.90 V | rise | 549.1 ps | 1.038 ns | 200 | 605.6 ps | 146.5 ps | 1.045 ns | 1.106 ns fitted, 95% 1.034 ns to 1.184 ns, empirical 0.977 quantile 983.7 ps | 5.5% | 1.14 | 100.00%, none | none |
| 0.90 V | fall | 554 ps | 1.07 ns | 200 | 642.4 ps | 242.3 ps | 1.369 ns | 1.5 ns fitted, 95% 1.36 ns to 1.653 ns, empirical 0.977 quantile 1.413 ns | 8.7% | 1.83 | 100.00%, none | none |
| 0.60 V | rise | 29.15 ns | 122.1 ns | 200 | 56.95 ns | 68.39 ns | 262.1 ns | no 3-sigma quantile: 6 of 200 censored (3.00%, over 1 in 741): output level 6, no switch in the window 3 | - | - | 97.00%, output level 6 (3.0%), no switch in the window 3 (1.5%) | none |
| 0.60 V | fall | 33.88 ns | 163.7 ns | 200 | 62.88 ns | 63.96 ns | 254.7 ns | no 3-sigma quantile: 6 of 200 censored (3.00%, over 1 in 741): output level 6, no switch in the window 3 | - | - | 97.00%, output level 6 (3.0%), no switch in the window 3 (1.5%) | none |

![ulv_clkbuf_b20_1](montecarlo_ulv_clkbuf_b20_1.png)

## ulv_clkbuf_b20_8

seeds 1000

| supply | edge | nominal | ss nominal | samples | mean | sd | mean + 3 sd | 0.99865 quantile | shortfall | local over global | yield, failures | margins |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.80 V | rise | 95.86 ps | 110.2 ps | 200 | 96 ps | 1.863 ps | 101.6 ps | 101.7 ps fitted, 95% 101.1 ps to 102.4 ps, empirical 0.977 quantile 100.1 ps | 0.1% | 0.41 | 100.00%, none | none |
| 1.80 V | fall | 108.9 ps | 124.5 ps | 200 | 109 ps | 1.334 ps | 113 ps | 113.1 ps fitted, 95% 112.7 ps to 113.6 ps, empirical 0.977 quantile 111.7 ps | 0.1% | 0.27 | 100.00%, none | none |
| 0.90 V | rise | 909.1 ps | 1.443 ns | 200 | 931.8 ps | 109.7 ps | 1.261 ns | 1.3 ns fitted, 95% 1.253 ns to 1.349 ns, empirical 0.977 quantile 1.225 ns | 3.0% | 0.73 | 100.00%, none | none |
| 0.90 V | fall | 1.169 ns | 1.92 ns | 200 | 1.176 ns | 77.34 ps | 1.408 ns | 1.428 ns fitted, 95% 1.398 ns to 1.459 ns, empirical 0.977 quantile 1.337 ns | 1.4% | 0.34 | 100.00%, none | none |
| 0.60 V | rise | 55.83 ns | 120.7 ns | 200 | 63.46 ns | 26.17 ns | 142 ns | 172.8 ns fitted, 95% 153.9 ns to 194.1 ns, empirical 0.977 quantile 139.8 ns | 17.9% | 1.80 | 100.00%, none | none |
| 0.60 V | fall | 57.19 ns | 127.4 ns | 200 | 57.2 ns | 7.579 ns | 79.94 ns | 83.82 ns fitted, 95% 80.34 ns to 87.45 ns, empirical 0.977 quantile 74.72 ns | 4.6% | 0.38 | 100.00%, none | none |

![ulv_clkbuf_b20_8](montecarlo_ulv_clkbuf_b20_8.png)

## Hand calculation

The kit's delvto expressions give the threshold sigma of one 0.42/0.15 um device, with every global and process term at zero. The subthreshold slope d ln Id / dVgs comes from a DC sweep of the nominal device (section tt) 5 mV either side of |Vgs| = |Vds| = 0.30 V, and their product predicts the sigma of ln Id. We measure it on 200 devices of each type in one deck at section tt_mm (seed 1000).

| device | area term alone | threshold sigma | d ln Id / dVgs | Id, nominal | predicted sigma of ln Id | measured | measured over predicted |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 13.4 mV | 55.4 mV | 27.7 /V | 19.98 pA | 1.534 | 1.515 | 0.99 |
| sky130_fd_pr__pfet_01v8 | 23.3 mV | 23.3 mV | 15.2 /V | 990.5 pA | 0.354 | 0.344 | 0.97 |

ulv_clkbuf_b10_1 then runs 200 samples at 0.30 V (seed 1000) with a 1 ps edge on A and 5 fF on X, since a ramp as slow as the cell's own output lets a sample switch before A reaches mid-rail. Each edge passes through one device of each type, and each stage is weighted by the inverse of its device's nominal current.

| X edge | output stage | samples that switched | input stage share | measured sigma of ln delay | predicted | measured over predicted |
|---|---|---|---|---|---|---|
| fall | sky130_fd_pr__nfet_01v8 | 131 of 200 | 2% | 1.152 | 1.503 | 0.77 |
| rise | sky130_fd_pr__pfet_01v8 | 131 of 200 | 98% | 1.158 | 1.503 | 0.77 |

Every ratio must lie within a factor of 1.41 either way, which a factor of 2 misses. At this bias one device type carries 50 times the other's current, so the nMOS stage sets both edges of the cell and the edge whose output stage is the other type checks the nMOS again. That type's own check rests on the single devices. 69 of 200 samples did not switch, and a spread measured without that slow tail reads low.
