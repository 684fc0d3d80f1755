# Kit reference library against the kit's tables

Our characteriser ran on sky130_fd_sc_hd__dfxtp_1, __sdfxtp_1, __clkbuf_1 and __clkbuf_8, extracted from the kit's layout with C-only parasitics. Signoff's reference check compares each entry of our Liberty with the kit's table at the same point. Errors are ours less the kit's, over the kit's. The bound on the median of the delays and transitions is 10% at each corner.

## Delays and transitions

| corner | entries | median of the absolute error (%) | worst (%) | cell furthest off | its median (%) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 700 | 6.1 | 20.1 | sky130_fd_sc_hd__clkbuf_1 | 10.3 |

### By arc kind

| corner | arc kind | entries | median error (%) | median of the absolute error (%) | worst (%) |
|---|---|---|---|---|---|
| tt_025C_1v80 | cell_rise | 175 | 1.3 | 6.4 | 17.3 |
| tt_025C_1v80 | cell_fall | 175 | 3.8 | 4.2 | 15.0 |
| tt_025C_1v80 | rise_transition | 175 | 12.5 | 14.8 | 20.1 |
| tt_025C_1v80 | fall_transition | 175 | -0.6 | 4.3 | 11.4 |

## Constraints

The kit's setup and hold may be defined otherwise than ours (10% CLK-to-Q push-out, and the larger value over the side states), so these medians are figures, not a gate.

| corner | timing_type | table | entries | median error (ps) | median of the absolute error (ps) | median of the absolute error (%) | worst (ps) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | hold_rising | fall_constraint | 165 | 16.69 | 16.76 | 8.5 | 36.24 |
| tt_025C_1v80 | hold_rising | rise_constraint | 375 | -14.08 | 14.08 | 11.0 | 93.47 |
| tt_025C_1v80 | setup_rising | fall_constraint | 182 | -1.86 | 9.35 | 4.1 | 30.79 |
| tt_025C_1v80 | setup_rising | rise_constraint | 368 | 12.10 | 12.10 | 9.8 | 43.55 |

Signoff's figure kit_median_error_tt_025C_1v80_constraints_pct is 8.5.

## Runs

Figures from `signoff run signoff/kitref.toml` at commit 9cfa1f0, on the Liberty that `python -m ifclockstudy all --library kitref` wrote at commit f1eb5c9 (no random draw), committed in libs/tt_025C_1v80 and copied to build/lib for the run. Its report gave kit_median_error_tt_025C_1v80_extracted_pct 6.122 and kit_median_error_tt_025C_1v80_constraints_pct 8.463. That run holds no ss_n40C_1v28 Liberty, since the corner is left out; its median of 13.3% comes from the signoff run at commit 958f454 and stands in signoff/pending. We regenerate this file with `python -m ifclockstudy kitref-report --reports reports --note ...` after a signoff run.
