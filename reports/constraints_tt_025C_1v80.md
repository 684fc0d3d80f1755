# Constraint tables against direct searches at tt_025C_1v80

Each written setup and hold table is judged against fresh searches at two grid points and two points off the grid, and against the table method's own searches at the middle of every cell of the final grid, where the table method ran. The bound is 3 ps.

| cell | pin | related | timing_type | table | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| ulv_sdff_1 | D | CLK | hold_rising | fall_constraint | 39 | 1.13 | 0.4432, 0.6218 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | hold_rising | rise_constraint | 76 | 1.34 | 0.9161, 0.1665 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | fall_constraint | 40 | 1.16 | 0.8573, 0.2614 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | rise_constraint | 60 | 1.47 | 0.1177, 0.6806 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | hold_rising | fall_constraint | 94 | 1.12 | 0.6218, 0.2307 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | hold_rising | rise_constraint | 125 | 1.19 | 0.198, 0.09139 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | setup_rising | fall_constraint | 40 | 1.25 | 0.198, 0.8573 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | setup_rising | rise_constraint | 60 | 1.20 | 0.3218, 0.04778 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | hold_rising | fall_constraint | 39 | 1.02 | 0.4432, 0.6218 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | hold_rising | rise_constraint | 76 | 1.31 | 0.9161, 0.2295 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | fall_constraint | 44 | 1.16 | 0.8573, 0.2614 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | rise_constraint | 53 | 1.47 | 0.1177, 0.6806 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | hold_rising | fall_constraint | 67 | 1.44 | 0.0443, 0.04899 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | hold_rising | rise_constraint | 46 | 1.25 | 0.2132, 0.198 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | fall_constraint | 34 | 1.34 | 0.08618, 0.6218 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | rise_constraint | 53 | 1.31 | 0.4432, 0.198 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | setup_rising | fall_constraint | 54 | 0.95 | 0.0315, 0.6218 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | setup_rising | rise_constraint | 147 | 1.50 | 0.9161, 0.04778 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | hold_rising | fall_constraint | 85 | 1.19 | 0.8573, 0.04899 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | hold_rising | rise_constraint | 46 | 1.31 | 0.2132, 0.198 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | setup_rising | fall_constraint | 34 | 1.33 | 0.0315, 0.6218 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | setup_rising | rise_constraint | 53 | 1.44 | 0.4432, 0.198 | 3.00 | pass |

## Left out of the Liberty

| entry | rule | worst error (ps) | bound (ps) |
|---|---|---|---|
| ulv_sdff_iso_1/SE/CLK/hold_rising/fall_constraint | worst final midpoint | 2.37 | 1.50 |
| ulv_sdff_iso_1/SE/CLK/hold_rising/rise_constraint | worst final midpoint | 1.54 | 1.50 |

## Runs

- ulv_sdff_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_sdff_1` at commit c8fa4dd4ef10, seed none, no random draw.
- ulv_sdff_iso_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_sdff_iso_1` at commit c8fa4dd4ef10, seed none, no random draw.
- Judged by `python -m ifclockstudy judge --corner tt_025C_1v80` on the written Liberty.
- The runner takes a run folder's figures again only where a hash of all the run read (deck, netlist with its includes, model files and ngspice version) is unchanged, so a rerun at a later commit repeats only the decks whose inputs changed.
