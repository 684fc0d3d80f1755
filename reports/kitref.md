# Kit reference library against the kit's tables

Our characteriser ran on sky130_fd_sc_hd__dfxtp_1, __sdfxtp_1, __clkbuf_1 and __clkbuf_8, extracted from the kit's layout with C-only parasitics. Signoff's reference check compares each entry of our Liberty with the kit's table at the same point. Errors are ours less the kit's, over the kit's. The bound on the median of the delays and transitions is 10% at each corner.

## Delays and transitions

| corner | entries | median of the absolute error (%) | worst (%) | cell furthest off | its median (%) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 784 | 6.1 | 20.1 | sky130_fd_sc_hd__clkbuf_1 | 10.3 |

### By arc kind

| corner | arc kind | entries | median error (%) | median of the absolute error (%) | worst (%) |
|---|---|---|---|---|---|
| tt_025C_1v80 | cell_rise | 196 | 1.3 | 5.1 | 17.3 |
| tt_025C_1v80 | cell_fall | 196 | 5.3 | 5.5 | 15.0 |
| tt_025C_1v80 | rise_transition | 196 | 12.6 | 14.7 | 20.1 |
| tt_025C_1v80 | fall_transition | 196 | 0.6 | 3.6 | 11.4 |

## Constraints

The kit's setup and hold may be defined otherwise than ours (10% CLK-to-Q push-out, and the larger value over the side states), so these medians are figures, not a gate.

| corner | timing_type | table | entries | median error (ps) | median of the absolute error (ps) | median of the absolute error (%) | worst (ps) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | hold_rising | fall_constraint | 234 | 12.06 | 23.59 | 12.4 | 87.19 |
| tt_025C_1v80 | hold_rising | rise_constraint | 285 | -12.55 | 13.25 | 11.3 | 72.73 |
| tt_025C_1v80 | setup_rising | fall_constraint | 221 | 1.70 | 13.88 | 5.0 | 50.03 |
| tt_025C_1v80 | setup_rising | rise_constraint | 314 | 10.70 | 18.95 | 13.7 | 130.23 |

Signoff's figure kit_median_error_tt_025C_1v80_constraints_pct is 9.4.

## Runs

Figures from `signoff run signoff/kitref.toml` at commit 51ee95a, on the Liberty that `python -m ifclockstudy all --corner tt_025C_1v80 --cells sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__sdfxtp_1` wrote at commit 738ca99 for the two flip-flops, with the tables of arcs split by side state grown again from its run folders at commit 696dc12, and `python -m ifclockstudy all --corner tt_025C_1v80 --library kitref` wrote at commit 6517a33 for the two buffers (no random draw), committed in libs/tt_025C_1v80 and copied to build/lib for the run. sdfxtp_1's SCE setup rise and SCE hold fall are now written per side state, where the run at commit 94dffae had them left out. That run holds no ss_n40C_1v28 Liberty, since the corner is left out; its median of 13.3% comes from the signoff run at commit 958f454 and stands in signoff/pending. We regenerate this file with `python -m ifclockstudy kitref-report --reports reports --note ...` after a signoff run.
