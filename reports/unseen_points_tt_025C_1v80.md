# Unseen points at tt_025C_1v80

Each written delay and transition table is judged against direct ngspice runs at 12 points that no index holds. The bound is the larger of 5% and 2 ps.

| cell | pin | related | timing_type | table | when | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| ulv_sdff_1 | Q | CLK | rising_edge | cell_rise | any | 12 | 1.91 | 0.158, 0.0017 | 10.45 | pass |
| ulv_sdff_1 | Q | CLK | rising_edge | rise_transition | any | 12 | 0.14 | 0.08217, 0.000703 | 2.00 | pass |
| ulv_sdff_1 | Q | CLK | rising_edge | cell_fall | any | 12 | 3.39 | 0.2997, 0.00877 | 14.61 | pass |
| ulv_sdff_1 | Q | CLK | rising_edge | fall_transition | any | 12 | 0.89 | 0.01625, 0.00366 | 3.35 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | cell_rise | any | 12 | 1.54 | 0.158, 0.0017 | 9.88 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | rise_transition | any | 12 | 0.15 | 0.01625, 0.00366 | 3.90 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | cell_fall | any | 12 | 1.84 | 0.158, 0.0017 | 10.39 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | fall_transition | any | 12 | 0.19 | 0.01625, 0.0017 | 2.00 | pass |
| ulv_clkbuf_b10_1 | X | A | combinational | cell_rise | any | 12 | 0.92 | 0.158, 0.0017 | 3.92 | pass |
| ulv_clkbuf_b10_1 | X | A | combinational | rise_transition | any | 12 | 0.13 | 0.158, 0.0017 | 2.00 | pass |
| ulv_clkbuf_b10_1 | X | A | combinational | cell_fall | any | 12 | 1.67 | 0.158, 0.0017 | 5.16 | pass |
| ulv_clkbuf_b10_1 | X | A | combinational | fall_transition | any | 12 | 0.22 | 0.158, 0.00366 | 2.00 | pass |
| ulv_clkbuf_b10_8 | X | A | combinational | cell_rise | any | 12 | 2.00 | 0.158, 0.00308 | 5.01 | pass |
| ulv_clkbuf_b10_8 | X | A | combinational | rise_transition | any | 12 | 0.82 | 0.2997, 0.03295 | 4.40 | pass |
| ulv_clkbuf_b10_8 | X | A | combinational | cell_fall | any | 12 | 4.99 | 0.2997, 0.03295 | 11.63 | pass |
| ulv_clkbuf_b10_8 | X | A | combinational | fall_transition | any | 12 | 0.83 | 0.158, 0.00308 | 2.00 | pass |
| ulv_clkbuf_b15_1 | X | A | combinational | cell_rise | any | 12 | 1.06 | 0.158, 0.0017 | 3.75 | pass |
| ulv_clkbuf_b15_1 | X | A | combinational | rise_transition | any | 12 | 0.22 | 0.158, 0.0017 | 2.00 | pass |
| ulv_clkbuf_b15_1 | X | A | combinational | cell_fall | any | 12 | 1.54 | 0.158, 0.0017 | 4.59 | pass |
| ulv_clkbuf_b15_1 | X | A | combinational | fall_transition | any | 12 | 0.25 | 0.2997, 0.00877 | 3.36 | pass |
| ulv_clkbuf_b15_8 | X | A | combinational | cell_rise | any | 12 | 2.39 | 0.158, 0.00937 | 5.73 | pass |
| ulv_clkbuf_b15_8 | X | A | combinational | rise_transition | any | 12 | 0.92 | 0.2997, 0.03295 | 3.19 | pass |
| ulv_clkbuf_b15_8 | X | A | combinational | cell_fall | any | 12 | 4.66 | 0.2997, 0.03295 | 10.76 | pass |
| ulv_clkbuf_b15_8 | X | A | combinational | fall_transition | any | 12 | 3.06 | 0.7937, 0.2252 | 9.68 | pass |
| ulv_clkbuf_b20_1 | X | A | combinational | cell_rise | any | 12 | 1.21 | 0.158, 0.0017 | 3.78 | pass |
| ulv_clkbuf_b20_1 | X | A | combinational | rise_transition | any | 12 | 0.22 | 0.158, 0.00366 | 2.05 | pass |
| ulv_clkbuf_b20_1 | X | A | combinational | cell_fall | any | 12 | 1.47 | 0.158, 0.0017 | 4.32 | pass |
| ulv_clkbuf_b20_1 | X | A | combinational | fall_transition | any | 12 | 0.28 | 0.2997, 0.00877 | 3.34 | pass |
| ulv_clkbuf_b20_8 | X | A | combinational | cell_rise | any | 12 | 2.51 | 0.158, 0.00937 | 5.91 | pass |
| ulv_clkbuf_b20_8 | X | A | combinational | rise_transition | any | 12 | 0.39 | 0.08217, 0.000857 | 2.00 | pass |
| ulv_clkbuf_b20_8 | X | A | combinational | cell_fall | any | 12 | 4.47 | 0.2997, 0.03295 | 10.29 | pass |
| ulv_clkbuf_b20_8 | X | A | combinational | fall_transition | any | 12 | 3.04 | 0.7937, 0.2252 | 9.55 | pass |

## Left out of the Liberty

None.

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
