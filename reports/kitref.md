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
| tt_025C_1v80 | hold_rising | fall_constraint | 234 | 12.69 | 23.85 | 12.4 | 87.19 |
| tt_025C_1v80 | hold_rising | rise_constraint | 285 | -12.55 | 13.25 | 11.3 | 72.73 |
| tt_025C_1v80 | setup_rising | fall_constraint | 232 | 3.29 | 13.72 | 5.1 | 50.95 |
| tt_025C_1v80 | setup_rising | rise_constraint | 314 | 12.98 | 20.21 | 14.2 | 127.36 |

Signoff's figure kit_median_error_tt_025C_1v80_constraints_pct is 9.8.

## Runs

Figures from `signoff run signoff/kitref.toml` in a worktree of commit f23441a, on the Liberty of the two flip-flops that `python -m ifclockstudy all --corner tt_025C_1v80` wrote at commit 738ca99, with the tables of arcs split by side state grown again from its run folders at commit 696dc12 and the tables that the settled-start screen found short grown again at commit f23441a (sdfxtp_1's D setup and hold, SCD setup and SCE setup, dfxtp_1's D hold fall and D setup fall), and the Liberty of the two buffers written at commit f23441a, unchanged from commit 6517a33 (no random draw). The signoff run read the flip-flops' Liberty and both buffers' from build/lib of that run. That run holds no ss_n40C_1v28 Liberty, since the corner is left out; its median of 13.3% comes from the signoff run at commit 958f454 and stands in signoff/pending. We regenerate this file with `python -m ifclockstudy kitref-report --reports reports --note ...` after a signoff run.
