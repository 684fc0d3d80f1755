# Constraint tables against direct searches at tt_025C_1v80

Each written setup and hold table is judged against fresh searches at two grid points and two points off the grid, and against the table method's own searches at the middle of every cell of the final grid, where the table method ran. The bound is 3 ps.

| cell | pin | related | timing_type | table | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| ulv_sdff_1 | D | CLK | hold_rising | fall_constraint | 60 | 1.44 | 0.3825, 0.03384 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | hold_rising | rise_constraint | 52 | 1.37 | 0.3825, 0.1025 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | fall_constraint | 60 | 1.22 | 0.0443, 0.7689 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | rise_constraint | 64 | 1.38 | 0.4736, 0.198 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | hold_rising | fall_constraint | 94 | 1.37 | 0.6218, 0.9161 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | hold_rising | rise_constraint | 116 | 1.31 | 0.6218, 0.1205 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | setup_rising | fall_constraint | 64 | 0.70 | 0.6218, 0.7984 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | setup_rising | rise_constraint | 58 | 1.43 | 0.0315, 0.04778 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | hold_rising | fall_constraint | 68 | 1.15 | 0.04778, 0.03384 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | hold_rising | rise_constraint | 52 | 1.44 | 0.3825, 0.1025 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | fall_constraint | 60 | 1.25 | 0.8573, 0.2614 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | rise_constraint | 52 | 1.38 | 0.4129, 0.198 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | hold_rising | fall_constraint | 68 | 1.45 | 0.1177, 0.8573 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | hold_rising | rise_constraint | 24 | 1.13 | 0.0443, 0.3825 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | fall_constraint | 19 | 1.53 | 0.7395, 0.8573 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | rise_constraint | 52 | 1.38 | 0.3521, 0.198 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | setup_rising | fall_constraint | 53 | 1.31 | 0.4432, 0.3825 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | setup_rising | rise_constraint | 172 | 1.40 | 0.7984, 0.6512 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | hold_rising | fall_constraint | 68 | 1.37 | 0.6218, 0.04899 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | hold_rising | rise_constraint | 24 | 1.38 | 0.7965, 0.3825 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | setup_rising | fall_constraint | 19 | 1.55 | 0.7395, 0.8573 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | setup_rising | rise_constraint | 52 | 1.37 | 0.4129, 0.198 | 3.00 | pass |

## Left out of the Liberty

| entry | rule | worst error (ps) | bound (ps) |
|---|---|---|---|
| ulv_sdff_iso_1/SE/CLK/hold_rising/fall_constraint | gate | 3.03 | 3.00 |
| ulv_sdff_iso_1/SE/CLK/hold_rising/rise_constraint | worst final midpoint | 2.81 | 1.50 |

## Runs

- ulv_sdff_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_sdff_1` at commit 91f0ca219282, seed none, no random draw.
- ulv_sdff_iso_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_sdff_iso_1` at commit 91f0ca219282, seed none, no random draw.
- Judged by `python -m ifclockstudy judge --corner tt_025C_1v80` on the written Liberty.
- The runner takes a run folder's figures again only where a hash of all the run read (deck, netlist with its includes, model files and ngspice version) is unchanged, so a rerun at a later commit repeats only the decks whose inputs changed.
