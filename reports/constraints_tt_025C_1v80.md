# Constraint tables against direct searches at tt_025C_1v80

Each written setup and hold table is judged against fresh searches at two grid points and two points off the grid, and against the table method's own searches at the centre and the edge midpoints of every cell of the final grid, where the table method ran. The bound is 3 ps.

| cell | pin | related | timing_type | table | when | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| ulv_sdff_1 | D | CLK | hold_rising | fall_constraint | !SI&!SE | 237 | 1.25 | 0.2337, 0.04498 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | hold_rising | fall_constraint | SI&!SE | 262 | 1.43 | 0.3871, 0.03831 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | hold_rising | rise_constraint | !SI&!SE | 324 | 1.38 | 0.03831, 0.8216 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | hold_rising | rise_constraint | SI&!SE | 389 | 1.25 | 0.1779, 0.0445 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | fall_constraint | !SI&!SE | 321 | 1.25 | 0.3858, 0.02355 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | fall_constraint | SI&!SE | 293 | 1.19 | 0.08713, 0.02355 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | rise_constraint | !SI&!SE | 187 | 1.33 | 0.01629, 0.1779 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | rise_constraint | SI&!SE | 212 | 1.50 | 0.1579, 0.7574 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | hold_rising | fall_constraint | any | 423 | 1.50 | 0.927, 0.06596 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | hold_rising | rise_constraint | any | 460 | 1.13 | 0.954, 0.1373 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | setup_rising | fall_constraint | any | 187 | 1.13 | 0.03598, 0.716 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | hold_rising | fall_constraint | !D&SE | 265 | 1.25 | 0.0104, 0.3826 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | hold_rising | fall_constraint | D&SE | 293 | 1.25 | 0.5883, 0.2895 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | hold_rising | rise_constraint | !D&SE | 262 | 1.37 | 0.975, 0.563 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | hold_rising | rise_constraint | D&SE | 389 | 1.25 | 0.1779, 0.0104 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | fall_constraint | !D&SE | 321 | 1.25 | 0.3858, 0.02355 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | fall_constraint | D&SE | 265 | 1.13 | 0.8216, 0.09922 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | rise_constraint | !D&SE | 187 | 1.50 | 0.3137, 0.1779 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | rise_constraint | D&SE | 187 | 1.44 | 0.01629, 0.1779 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | hold_rising | fall_constraint | !SI&!SE | 265 | 1.25 | 0.0367, 0.3826 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | hold_rising | fall_constraint | SI&!SE | 237 | 1.50 | 0.975, 0.3826 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | hold_rising | rise_constraint | !SI&!SE | 212 | 1.00 | 0.975, 0.06623 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | hold_rising | rise_constraint | SI&!SE | 162 | 1.25 | 0.975, 0.1779 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | fall_constraint | !SI&!SE | 137 | 1.16 | 0.08713, 0.2337 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | fall_constraint | SI&!SE | 265 | 1.12 | 0.975, 0.3751 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | rise_constraint | !SI&!SE | 187 | 1.50 | 0.1579, 0.7574 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | rise_constraint | SI&!SE | 209 | 1.31 | 0.01629, 0.1779 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | hold_rising | fall_constraint | !D&SI | 121 | 1.25 | 0.975, 0.5865 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | hold_rising | fall_constraint | D&!SI | 324 | 0.88 | 0.02436, 0.02301 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | hold_rising | rise_constraint | !D&SI | 162 | 1.25 | 0.0104, 0.8213 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | hold_rising | rise_constraint | D&!SI | 237 | 0.75 | 0.215, 0.04623 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | setup_rising | fall_constraint | !D&SI | 162 | 1.00 | 0.1127, 0.3081 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | setup_rising | fall_constraint | D&!SI | 265 | 1.25 | 0.06155, 0.1779 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | setup_rising | rise_constraint | !D&SI | 187 | 1.25 | 0.1579, 0.7574 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | setup_rising | rise_constraint | D&!SI | 377 | 0.77 | 0.01629, 0.1779 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | hold_rising | fall_constraint | !D&SE | 265 | 1.25 | 0.1295, 0.3826 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | hold_rising | fall_constraint | D&SE | 265 | 1.19 | 0.05282, 0.5433 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | hold_rising | rise_constraint | !D&SE | 187 | 1.25 | 0.975, 0.1779 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | hold_rising | rise_constraint | D&SE | 162 | 1.38 | 0.04729, 0.1779 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | setup_rising | fall_constraint | !D&SE | 137 | 1.12 | 0.08713, 0.2337 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | setup_rising | fall_constraint | D&SE | 265 | 1.00 | 0.1638, 0.3751 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | setup_rising | rise_constraint | !D&SE | 212 | 1.50 | 0.1579, 0.975 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | setup_rising | rise_constraint | D&SE | 209 | 1.25 | 0.3137, 0.1779 | 3.00 | pass |

## Left out of the Liberty

| entry | rule | worst error (ps) | bound (ps) |
|---|---|---|---|
| ulv_sdff_1/SE/CLK/setup_rising/rise_constraint | gate | 4.19 | 3.00 |

## Runs

- ulv_sdff_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_sdff_1` at commit 90c66559978c, seed none, no random draw.
- ulv_sdff_iso_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_sdff_iso_1` at commit 90c66559978c, seed none, no random draw.
- Judged by `python -m ifclockstudy judge --corner tt_025C_1v80` on the written Liberty.
- The runner takes a run folder's figures again only where a hash of all the run read (deck, netlist with its includes, model files and ngspice version) is unchanged, so a rerun at a later commit repeats only the decks whose inputs changed.
