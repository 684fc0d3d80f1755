# Constraint tables against direct searches at tt_025C_1v80

Each written setup and hold table is judged against fresh searches at two grid points and two points off the grid, and against the table method's own searches at the middle of every cell of the final grid, where the table method ran. The bound is 3 ps.

| cell | pin | related | timing_type | table | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| ulv_sdff_1 | D | CLK | hold_rising | fall_constraint | 102 | 1.27 | 0.3218, 0.04899 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | hold_rising | rise_constraint | 60 | 1.19 | 0.6218, 0.3218 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | fall_constraint | 102 | 2.12 | 0.3218, 0.07936 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | rise_constraint | 29 | 1.41 | 0.2132, 0.3825 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | hold_rising | fall_constraint | 84 | 1.09 | 0.6218, 0.04899 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | hold_rising | rise_constraint | 60 | 1.42 | 0.9161, 0.04778 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | setup_rising | fall_constraint | 32 | 1.24 | 0.198, 0.8573 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | setup_rising | rise_constraint | 44 | 1.21 | 0.4432, 0.04778 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | hold_rising | fall_constraint | 102 | 1.28 | 0.3218, 0.04899 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | hold_rising | rise_constraint | 60 | 1.15 | 0.6218, 0.3218 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | fall_constraint | 88 | 2.14 | 0.3218, 0.07936 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | rise_constraint | 29 | 1.42 | 0.2132, 0.3825 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | hold_rising | fall_constraint | 76 | 1.42 | 0.0443, 0.04899 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | hold_rising | rise_constraint | 24 | 1.27 | 0.0443, 0.3825 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | fall_constraint | 22 | 1.16 | 0.3825, 0.2614 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | rise_constraint | 34 | 1.13 | 0.1177, 0.8573 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | hold_rising | fall_constraint | 147 | 1.87 | 0.7984, 0.7984 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | hold_rising | rise_constraint | 116 | 2.62 | 0.3503, 0.3066 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | setup_rising | fall_constraint | 28 | 1.05 | 0.3825, 0.1399 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | setup_rising | rise_constraint | 103 | 2.15 | 0.4281, 0.9161 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | hold_rising | fall_constraint | 76 | 1.38 | 0.0443, 0.04899 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | hold_rising | rise_constraint | 24 | 1.30 | 0.7965, 0.3825 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | setup_rising | fall_constraint | 19 | 1.48 | 0.7395, 0.8573 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | setup_rising | rise_constraint | 34 | 1.12 | 0.2132, 0.198 | 3.00 | pass |

## Left out of the Liberty

None.

## Runs

- ulv_sdff_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_sdff_1` at commit 7c80503b2693, seed none, no random draw.
- ulv_sdff_iso_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_sdff_iso_1` at commit 7c80503b2693, seed none, no random draw.
- Judged by `python -m ifclockstudy judge --corner tt_025C_1v80` on the written Liberty.
- The runner takes a run folder's figures again where its deck text is identical to the one rendered, so a rerun at a later commit repeats only the decks that changed.
