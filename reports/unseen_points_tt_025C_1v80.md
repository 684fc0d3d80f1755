# Unseen points at tt_025C_1v80

Each written delay and transition table is judged against direct ngspice runs at points that no index holds, 12 spread over every interval and the middle of every slew interval in the lightest and the heaviest load interval. The bound is the larger of 5% and 2 ps.

| cell | pin | related | timing_type | table | when | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| ulv_sdff_1 | Q | CLK | rising_edge | cell_rise | any | 24 | 3.48 | 0.716, 0.00079 | 12.29 | pass |
| ulv_sdff_1 | Q | CLK | rising_edge | rise_transition | any | 24 | 0.19 | 0.336, 0.00079 | 2.00 | pass |
| ulv_sdff_1 | Q | CLK | rising_edge | cell_fall | any | 24 | 3.21 | 0.716, 0.00079 | 11.60 | pass |
| ulv_sdff_1 | Q | CLK | rising_edge | fall_transition | any | 24 | 0.89 | 0.01625, 0.00366 | 3.35 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | cell_rise | any | 24 | 3.24 | 0.716, 0.00079 | 11.92 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | rise_transition | any | 24 | 0.15 | 0.01625, 0.00366 | 3.90 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | cell_fall | any | 24 | 3.32 | 0.716, 0.00079 | 12.47 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | fall_transition | any | 24 | 0.19 | 0.158, 0.00079 | 2.00 | pass |
| ulv_clkbuf_b10_1 | X | A | combinational | cell_rise | any | 26 | 1.60 | 0.336, 0.00079 | 3.89 | pass |
| ulv_clkbuf_b10_1 | X | A | combinational | rise_transition | any | 26 | 0.42 | 0.8455, 0.0017 | 2.36 | pass |
| ulv_clkbuf_b10_1 | X | A | combinational | cell_fall | any | 26 | 2.19 | 0.336, 0.00079 | 6.59 | pass |
| ulv_clkbuf_b10_1 | X | A | combinational | fall_transition | any | 26 | 0.39 | 0.336, 0.00079 | 2.00 | pass |
| ulv_clkbuf_b10_8 | X | A | combinational | cell_rise | any | 24 | 3.50 | 0.716, 0.00101 | 7.63 | pass |
| ulv_clkbuf_b10_8 | X | A | combinational | rise_transition | any | 24 | 0.43 | 0.0741, 0.00101 | 2.00 | pass |
| ulv_clkbuf_b10_8 | X | A | combinational | cell_fall | any | 24 | 4.99 | 0.2997, 0.03295 | 11.63 | pass |
| ulv_clkbuf_b10_8 | X | A | combinational | fall_transition | any | 24 | 0.90 | 0.158, 0.00101 | 2.00 | pass |
| ulv_clkbuf_b15_1 | X | A | combinational | cell_rise | any | 24 | 2.48 | 0.716, 0.00079 | 4.82 | pass |
| ulv_clkbuf_b15_1 | X | A | combinational | rise_transition | any | 24 | 0.55 | 0.716, 0.00079 | 2.00 | pass |
| ulv_clkbuf_b15_1 | X | A | combinational | cell_fall | any | 24 | 1.48 | 0.158, 0.00079 | 4.22 | pass |
| ulv_clkbuf_b15_1 | X | A | combinational | fall_transition | any | 24 | 0.50 | 0.716, 0.00079 | 2.00 | pass |
| ulv_clkbuf_b15_8 | X | A | combinational | cell_rise | any | 24 | 3.46 | 0.716, 0.00101 | 8.30 | pass |
| ulv_clkbuf_b15_8 | X | A | combinational | rise_transition | any | 24 | 0.92 | 0.2997, 0.03295 | 3.19 | pass |
| ulv_clkbuf_b15_8 | X | A | combinational | cell_fall | any | 24 | 4.66 | 0.2997, 0.03295 | 10.76 | pass |
| ulv_clkbuf_b15_8 | X | A | combinational | fall_transition | any | 24 | 3.06 | 0.7937, 0.2252 | 9.68 | pass |
| ulv_clkbuf_b20_1 | X | A | combinational | cell_rise | any | 24 | 2.32 | 0.716, 0.00079 | 5.26 | pass |
| ulv_clkbuf_b20_1 | X | A | combinational | rise_transition | any | 24 | 0.55 | 0.716, 0.00079 | 2.00 | pass |
| ulv_clkbuf_b20_1 | X | A | combinational | cell_fall | any | 24 | 1.84 | 0.336, 0.00079 | 5.16 | pass |
| ulv_clkbuf_b20_1 | X | A | combinational | fall_transition | any | 24 | 0.48 | 0.716, 0.00079 | 2.00 | pass |
| ulv_clkbuf_b20_8 | X | A | combinational | cell_rise | any | 24 | 2.51 | 0.158, 0.00937 | 5.91 | pass |
| ulv_clkbuf_b20_8 | X | A | combinational | rise_transition | any | 24 | 0.39 | 0.08217, 0.000857 | 2.00 | pass |
| ulv_clkbuf_b20_8 | X | A | combinational | cell_fall | any | 24 | 4.47 | 0.2997, 0.03295 | 10.29 | pass |
| ulv_clkbuf_b20_8 | X | A | combinational | fall_transition | any | 24 | 3.04 | 0.7937, 0.2252 | 9.55 | pass |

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
