# Constraint tables against direct searches at tt_025C_1v80

Each written setup and hold table is judged against fresh searches at two grid points and two points off the grid, and against the table method's own searches at the middle of every cell of the final grid, where the table method ran. The bound is 3 ps.

| cell | pin | related | timing_type | table | when | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| ulv_sdff_1 | D | CLK | hold_rising | fall_constraint | any | 84 | 1.06 | 0.198, 0.06984 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | hold_rising | rise_constraint | !SI&!SE | 114 | 0.97 | 0.06984, 0.1889 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | hold_rising | rise_constraint | SI&!SE | 112 | 1.44 | 0.1591, 0.02742 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | fall_constraint | SI&!SE | 84 | 1.25 | 0.8382, 0.1121 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | rise_constraint | !SI&!SE | 60 | 1.25 | 0.02742, 0.5167 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | rise_constraint | SI&!SE | 53 | 1.44 | 0.02742, 0.8017 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | hold_rising | rise_constraint | any | 144 | 1.03 | 0.06984, 0.2353 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | setup_rising | fall_constraint | any | 68 | 1.06 | 0.1024, 0.1591 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | setup_rising | rise_constraint | any | 85 | 1.09 | 0.07671, 0.566 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | hold_rising | fall_constraint | any | 92 | 1.25 | 0.198, 0.06984 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | hold_rising | rise_constraint | !D&SE | 94 | 1.38 | 0.1591, 0.02742 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | hold_rising | rise_constraint | D&SE | 112 | 1.38 | 0.1591, 0.02742 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | fall_constraint | D&SE | 92 | 1.28 | 0.2244, 0.1121 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | rise_constraint | !D&SE | 60 | 1.25 | 0.02742, 0.5167 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | rise_constraint | D&SE | 53 | 1.44 | 0.02742, 0.8017 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | hold_rising | rise_constraint | !SI&!SE | 67 | 0.69 | 0.333, 0.8382 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | hold_rising | rise_constraint | SI&!SE | 67 | 0.75 | 0.02742, 0.8382 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | fall_constraint | any | 39 | 1.12 | 0.1024, 0.2614 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | rise_constraint | !SI&!SE | 104 | 0.56 | 0.1614, 0.1839 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | rise_constraint | SI&!SE | 94 | 0.69 | 0.198, 0.8787 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | hold_rising | fall_constraint | D&!SI | 76 | 0.62 | 0.3119, 0.4189 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | hold_rising | rise_constraint | !D&SI | 76 | 1.19 | 0.3119, 0.1591 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | hold_rising | rise_constraint | D&!SI | 60 | 1.44 | 0.053, 0.3626 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | setup_rising | rise_constraint | !D&SI | 85 | 1.06 | 0.08349, 0.1591 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | setup_rising | rise_constraint | D&!SI | 68 | 1.13 | 0.02742, 0.1591 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | hold_rising | rise_constraint | !D&SE | 67 | 0.75 | 0.02742, 0.8382 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | hold_rising | rise_constraint | D&SE | 67 | 0.75 | 0.02742, 0.8382 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | setup_rising | fall_constraint | any | 104 | 0.87 | 0.333, 0.03738 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | setup_rising | rise_constraint | !D&SE | 94 | 0.69 | 0.198, 0.566 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | setup_rising | rise_constraint | D&SE | 104 | 0.75 | 0.053, 0.03065 | 3.00 | pass |

## Left out of the Liberty

| entry | rule | worst error (ps) | bound (ps) |
|---|---|---|---|
| ulv_sdff_1/D/CLK/setup_rising/fall_constraint/!SI&!SE | worst final midpoint | 2.44 | 1.50 |
| ulv_sdff_1/SE/CLK/hold_rising/fall_constraint | gate | 5.66 | 3.00 |
| ulv_sdff_1/SI/CLK/setup_rising/fall_constraint/!D&SE | worst final midpoint | 2.44 | 1.50 |
| ulv_sdff_iso_1/D/CLK/hold_rising/fall_constraint | gate | 6.62 | 3.00 |
| ulv_sdff_iso_1/SE/CLK/hold_rising/fall_constraint/!D&SI | gate | 5.44 | 3.00 |
| ulv_sdff_iso_1/SE/CLK/setup_rising/fall_constraint | worst final midpoint | 2.06 | 1.50 |
| ulv_sdff_iso_1/SI/CLK/hold_rising/fall_constraint | gate | 6.69 | 3.00 |

## Runs

- ulv_sdff_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_sdff_1` at commit f1eb5c93d198+changes, seed none, no random draw.
- ulv_sdff_iso_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_sdff_iso_1` at commit f1eb5c93d198+changes, seed none, no random draw.
- Judged by `python -m ifclockstudy judge --corner tt_025C_1v80` on the written Liberty.
- The runner takes a run folder's figures again only where a hash of all the run read (deck, netlist with its includes, model files and ngspice version) is unchanged, so a rerun at a later commit repeats only the decks whose inputs changed.
