# Constraint tables against direct searches at tt_025C_1v80

Each written setup and hold table is judged against fresh searches at two grid points and two points off the grid, and against the table method's own searches at the centre and the edge midpoints of every cell of the final grid, where the table method ran. The bound is 3 ps.

| cell | pin | related | timing_type | table | when | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| ulv_sdff_1 | D | CLK | hold_rising | fall_constraint | !SI&!SE | 237 | 1.25 | 0.2337, 0.04498 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | hold_rising | fall_constraint | SI&!SE | 262 | 1.43 | 0.3871, 0.03831 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | hold_rising | rise_constraint | !SI&!SE | 293 | 1.25 | 0.975, 0.563 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | hold_rising | rise_constraint | SI&!SE | 389 | 1.25 | 0.1779, 0.0445 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | fall_constraint | !SI&!SE | 349 | 1.05 | 0.08713, 0.02355 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | fall_constraint | SI&!SE | 265 | 1.19 | 0.8216, 0.02355 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | rise_constraint | !SI&!SE | 212 | 1.25 | 0.6681, 0.06623 | 3.00 | pass |
| ulv_sdff_1 | D | CLK | setup_rising | rise_constraint | SI&!SE | 187 | 1.30 | 0.01629, 0.1779 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | hold_rising | fall_constraint | any | 4 | 0.38 | 0.951, 0.9103 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | hold_rising | rise_constraint | any | 4 | 0.45 | 0.03273, 0.03273 | 3.00 | pass |
| ulv_sdff_1 | SE | CLK | setup_rising | fall_constraint | any | 187 | 1.25 | 0.03598, 0.975 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | hold_rising | fall_constraint | !D&SE | 4 | 0.92 | 0.02901, 0.02555 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | hold_rising | fall_constraint | D&SE | 4 | 0.24 | 0.01859, 0.01832 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | hold_rising | rise_constraint | !D&SE | 262 | 1.25 | 0.1779, 0.06155 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | hold_rising | rise_constraint | D&SE | 389 | 1.13 | 0.1779, 0.1127 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | fall_constraint | !D&SE | 287 | 1.25 | 0.3858, 0.04786 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | fall_constraint | D&SE | 265 | 1.12 | 0.8216, 0.02355 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | rise_constraint | !D&SE | 187 | 1.50 | 0.3137, 0.1779 | 3.00 | pass |
| ulv_sdff_1 | SI | CLK | setup_rising | rise_constraint | D&SE | 187 | 1.44 | 0.01629, 0.1779 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | hold_rising | fall_constraint | !SI&!SE | 4 | 0.44 | 0.02355, 0.02005 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | hold_rising | fall_constraint | SI&!SE | 4 | 0.43 | 0.02355, 0.02005 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | hold_rising | rise_constraint | !SI&!SE | 4 | 0.30 | 0.01629, 0.06623 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | hold_rising | rise_constraint | SI&!SE | 4 | 0.55 | 0.01629, 0.06623 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | fall_constraint | !SI&!SE | 137 | 1.36 | 0.08713, 0.2337 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | fall_constraint | SI&!SE | 265 | 1.12 | 0.975, 0.3751 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | rise_constraint | !SI&!SE | 187 | 1.50 | 0.1579, 0.975 | 3.00 | pass |
| ulv_sdff_iso_1 | D | CLK | setup_rising | rise_constraint | SI&!SE | 209 | 1.50 | 0.0104, 0.1779 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | hold_rising | fall_constraint | !D&SI | 4 | 0.61 | 0.8662, 0.8455 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | hold_rising | fall_constraint | D&!SI | 4 | 0.88 | 0.02436, 0.02301 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | hold_rising | rise_constraint | !D&SI | 4 | 0.68 | 0.8216, 0.8213 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | hold_rising | rise_constraint | D&!SI | 4 | 0.48 | 0.8216, 0.8662 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | setup_rising | fall_constraint | !D&SI | 162 | 1.00 | 0.1127, 0.1593 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | setup_rising | fall_constraint | D&!SI | 265 | 1.25 | 0.3137, 0.1779 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | setup_rising | rise_constraint | !D&SI | 187 | 1.25 | 0.1579, 0.975 | 3.00 | pass |
| ulv_sdff_iso_1 | SE | CLK | setup_rising | rise_constraint | D&!SI | 377 | 0.75 | 0.4578, 0.1779 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | hold_rising | fall_constraint | !D&SE | 4 | 0.78 | 0.02355, 0.02901 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | hold_rising | fall_constraint | D&SE | 4 | 0.81 | 0.02355, 0.02901 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | hold_rising | rise_constraint | !D&SE | 4 | 0.42 | 0.01629, 0.06623 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | hold_rising | rise_constraint | D&SE | 4 | 0.56 | 0.8216, 0.8213 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | setup_rising | fall_constraint | !D&SE | 137 | 1.22 | 0.08713, 0.2337 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | setup_rising | fall_constraint | D&SE | 265 | 1.00 | 0.1638, 0.3751 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | setup_rising | rise_constraint | !D&SE | 187 | 1.50 | 0.1579, 0.975 | 3.00 | pass |
| ulv_sdff_iso_1 | SI | CLK | setup_rising | rise_constraint | D&SE | 187 | 1.50 | 0.1579, 0.975 | 3.00 | pass |

## Left out of the Liberty

None.

## Runs

- ulv_sdff_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_sdff_1` at commit f23441a2d0de, seed none, no random draw.
- ulv_sdff_iso_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_sdff_iso_1` at commit f23441a2d0de, seed none, no random draw.
- ulv_clkbuf_b10_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_clkbuf_b10_1` at commit f94ba688db0e, seed none, no random draw.
- ulv_clkbuf_b10_8: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_clkbuf_b10_8` at commit f94ba688db0e, seed none, no random draw.
- ulv_clkbuf_b15_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_clkbuf_b15_1` at commit f94ba688db0e, seed none, no random draw.
- ulv_clkbuf_b15_8: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_clkbuf_b15_8` at commit f94ba688db0e, seed none, no random draw.
- ulv_clkbuf_b20_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_clkbuf_b20_1` at commit f94ba688db0e, seed none, no random draw.
- ulv_clkbuf_b20_8: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_clkbuf_b20_8` at commit f94ba688db0e, seed none, no random draw.
- Judged by `python -m ifclockstudy judge --corner tt_025C_1v80` on the written Liberty.
- The runner takes a run folder's figures again only where a hash of all the run read (deck, netlist with its includes, model files and ngspice version) is unchanged, so a rerun at a later commit repeats only the decks whose inputs changed.
