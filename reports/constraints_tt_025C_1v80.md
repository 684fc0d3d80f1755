# Constraint tables against direct searches at tt_025C_1v80

Each written setup and hold table is judged against fresh searches at two grid points and two points off the grid, and against the table method's own searches at the middle of every cell of the final grid, where the table method ran. The bound is 3 ps.

| cell | pin | related | timing_type | table | when | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| ulv_sdff_1 | D | CLK | hold_rising | rise_constraint | !SI&!SE | 124 | 0.94 | 0.9309, 0.01629 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | fall_constraint | !SI&!SE | 54 | 1.28 | 0.124, 0.2337 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | rise_constraint | !SI&!SE | 114 | 1.44 | 0.08958, 0.1232 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | rise_constraint | SI&!SE | 114 | 1.38 | 0.191, 0.1232 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | hold_rising | fall_constraint | any | 186 | 0.91 | 0.951, 0.05808 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | hold_rising | rise_constraint | any | 158 | 1.25 | 0.1575, 0.01628 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | setup_rising | fall_constraint | any | 76 | 0.94 | 0.3858, 0.01859 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | setup_rising | rise_constraint | any | 76 | 1.09 | 0.03473, 0.1232 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | hold_rising | rise_constraint | !D&SE | 134 | 1.31 | 0.9452, 0.2644 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | fall_constraint | !D&SE | 121 | 1.19 | 0.563, 0.02355 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | rise_constraint | !D&SE | 104 | 1.38 | 0.2644, 0.1232 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | rise_constraint | D&SE | 114 | 1.44 | 0.191, 0.1232 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | hold_rising | rise_constraint | !SI&!SE | 84 | 1.31 | 0.563, 0.1232 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | hold_rising | rise_constraint | SI&!SE | 76 | 1.37 | 0.01629, 0.1232 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | fall_constraint | any | 84 | 1.47 | 0.01629, 0.2933 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | rise_constraint | !SI&!SE | 104 | 1.19 | 0.3858, 0.1232 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | rise_constraint | SI&!SE | 114 | 1.19 | 0.191, 0.1232 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | hold_rising | fall_constraint | D&!SI | 94 | 0.91 | 0.04786, 0.01859 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | hold_rising | rise_constraint | !D&SI | 68 | 1.00 | 0.01629, 0.8213 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | hold_rising | rise_constraint | D&!SI | 68 | 1.19 | 0.03473, 0.1232 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | setup_rising | fall_constraint | any | 53 | 1.42 | 0.782, 0.1864 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | setup_rising | rise_constraint | !D&SI | 104 | 0.69 | 0.124, 0.1232 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | setup_rising | rise_constraint | D&!SI | 68 | 1.37 | 0.01629, 0.1232 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | hold_rising | rise_constraint | !D&SE | 84 | 1.38 | 0.01629, 0.1232 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | hold_rising | rise_constraint | D&SE | 76 | 1.19 | 0.01629, 0.1232 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | setup_rising | rise_constraint | !D&SE | 104 | 1.19 | 0.2644, 0.1232 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | setup_rising | rise_constraint | D&SE | 104 | 1.06 | 0.2644, 0.1232 | 3.00 | pass |

## Left out of the Liberty

| entry | rule | worst error (ps) | bound (ps) |
|---|---|---|---|
| ulv_sdff_1/D/CLK/hold_rising/fall_constraint | gate | 10.94 | 3.00 |
| ulv_sdff_1/D/CLK/hold_rising/rise_constraint/SI&!SE | gate | 4.16 | 3.00 |
| ulv_sdff_1/D/CLK/setup_rising/fall_constraint/SI&!SE | worst final midpoint | 2.94 | 1.50 |
| ulv_sdff_1/SI/CLK/hold_rising/fall_constraint | gate | 10.94 | 3.00 |
| ulv_sdff_1/SI/CLK/hold_rising/rise_constraint/D&SE | gate | 4.06 | 3.00 |
| ulv_sdff_1/SI/CLK/setup_rising/fall_constraint/D&SE | worst final midpoint | 3.00 | 1.50 |
| ulv_sdff_iso_1/D/CLK/hold_rising/fall_constraint | gate | 8.45 | 3.00 |
| ulv_sdff_iso_1/SE/CLK/hold_rising/fall_constraint/!D&SI | gate | 3.81 | 3.00 |
| ulv_sdff_iso_1/SI/CLK/hold_rising/fall_constraint | gate | 8.33 | 3.00 |
| ulv_sdff_iso_1/SI/CLK/setup_rising/fall_constraint | worst final midpoint | 2.09 | 1.50 |

## Runs

- ulv_sdff_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_sdff_1` at commit 6517a331def4+changes, seed none, no random draw.
- ulv_sdff_iso_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_sdff_iso_1` at commit 6517a331def4+changes, seed none, no random draw.
- ulv_clkbuf_b10_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_clkbuf_b10_1` at commit 6517a331def4+changes, seed none, no random draw.
- ulv_clkbuf_b10_8: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_clkbuf_b10_8` at commit 6517a331def4+changes, seed none, no random draw.
- ulv_clkbuf_b15_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_clkbuf_b15_1` at commit 6517a331def4+changes, seed none, no random draw.
- ulv_clkbuf_b15_8: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_clkbuf_b15_8` at commit 6517a331def4+changes, seed none, no random draw.
- ulv_clkbuf_b20_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_clkbuf_b20_1` at commit 6517a331def4+changes, seed none, no random draw.
- ulv_clkbuf_b20_8: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_clkbuf_b20_8` at commit 6517a331def4+changes, seed none, no random draw.
- Judged by `python -m ifclockstudy judge --corner tt_025C_1v80` on the written Liberty.
- The runner takes a run folder's figures again only where a hash of all the run read (deck, netlist with its includes, model files and ngspice version) is unchanged, so a rerun at a later commit repeats only the decks whose inputs changed.
