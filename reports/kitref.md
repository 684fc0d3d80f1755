# Kit reference library against the kit's tables

Our characteriser ran on sky130_fd_sc_hd__dfxtp_1, __sdfxtp_1, __clkbuf_1 and __clkbuf_8, extracted from the kit's layout with C-only parasitics. Signoff's reference check compares each delay and transition entry of our Liberty with the kit's table at the same point. Errors are ours less the kit's, over the kit's. The bound on the median is 10% at each corner.

## Medians

| corner | entries | median of the absolute error (%) | worst (%) | cell furthest off | its median (%) |
|---|---|---|---|---|---|
| ss_n40C_1v28 | 616 | 13.3 | 29.3 | sky130_fd_sc_hd__dfxtp_1 | 16.1 |
| tt_025C_1v80 | 700 | 6.1 | 20.0 | sky130_fd_sc_hd__clkbuf_1 | 10.3 |

## By arc kind

| corner | arc kind | entries | median error (%) | median of the absolute error (%) | worst (%) |
|---|---|---|---|---|---|
| ss_n40C_1v28 | cell_rise | 154 | -14.3 | 14.3 | 26.1 |
| ss_n40C_1v28 | cell_fall | 154 | 2.7 | 6.0 | 15.1 |
| ss_n40C_1v28 | rise_transition | 154 | 17.5 | 21.9 | 26.9 |
| ss_n40C_1v28 | fall_transition | 154 | -7.4 | 10.1 | 29.3 |
| tt_025C_1v80 | cell_rise | 175 | 1.3 | 6.4 | 17.4 |
| tt_025C_1v80 | cell_fall | 175 | 3.8 | 4.2 | 15.1 |
| tt_025C_1v80 | rise_transition | 175 | 12.6 | 14.8 | 20.0 |
| tt_025C_1v80 | fall_transition | 175 | -0.6 | 4.3 | 11.4 |

## Constraints

Our kit Liberty holds no setup or hold table, so no constraint median is given.

## Runs

Figures from `signoff run signoff/kitref.toml` at commit 958f454, with the Liberty of both corners that `python -m ifclockstudy all --library kitref --corner CORNER` wrote at that commit (no random draw). Its report gave kit_median_error_tt_025C_1v80_extracted_pct 6.125 and kit_median_error_ss_n40C_1v28_extracted_pct 13.312. We regenerate this file with `python -m ifclockstudy kitref-report --reports reports --note ...` after a signoff run.
