# Unseen points at tt_025C_0v60

Each written delay and transition table is judged against direct ngspice runs at 12 points that no index holds. The bound is the larger of 5% and 2 ps.

| cell | pin | related | timing_type | table | when | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| ulv_sdff_1 | Q | CLK | rising_edge | cell_rise | any | 12 | 568.30 | 8.265, 0.00366 | 6961.72 | pass |
| ulv_sdff_1 | Q | CLK | rising_edge | rise_transition | any | 12 | 525.78 | 106.2, 0.00877 | 2683.26 | pass |
| ulv_sdff_1 | Q | CLK | rising_edge | cell_fall | any | 12 | 285.02 | 8.265, 0.00366 | 4531.68 | pass |
| ulv_sdff_1 | Q | CLK | rising_edge | fall_transition | any | 12 | 99.38 | 34.2, 0.000703 | 681.37 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | cell_rise | any | 12 | 832.19 | 249.9, 0.03258 | 18295.93 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | rise_transition | any | 12 | 123.65 | 8.265, 0.00366 | 1112.26 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | cell_fall | any | 12 | 913.69 | 249.9, 0.03258 | 19230.69 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | fall_transition | any | 12 | 54.87 | 34.2, 0.000703 | 405.20 | pass |
| ulv_clkbuf_b10_1 | X | A | combinational | cell_rise | any | 12 | 572.24 | 106.2, 0.00877 | 6111.96 | pass |
| ulv_clkbuf_b10_1 | X | A | combinational | rise_transition | any | 12 | 19.77 | 34.2, 0.000703 | 307.52 | pass |
| ulv_clkbuf_b10_1 | X | A | combinational | cell_fall | any | 12 | 1097.35 | 106.2, 0.00877 | 5395.24 | pass |
| ulv_clkbuf_b10_1 | X | A | combinational | fall_transition | any | 12 | 122.61 | 60.6, 0.0017 | 635.70 | pass |
| ulv_clkbuf_b10_8 | X | A | combinational | cell_rise | any | 12 | 185.39 | 8.265, 0.00937 | 1794.97 | pass |
| ulv_clkbuf_b10_8 | X | A | combinational | rise_transition | any | 12 | 116.10 | 60.6, 0.00937 | 588.74 | pass |
| ulv_clkbuf_b10_8 | X | A | combinational | cell_fall | any | 12 | 1918.85 | 249.9, 0.2252 | 13654.03 | pass |
| ulv_clkbuf_b10_8 | X | A | combinational | fall_transition | any | 12 | 209.80 | 106.2, 0.03295 | 1238.07 | pass |
| ulv_clkbuf_b15_1 | X | A | combinational | cell_rise | any | 12 | 986.70 | 249.9, 0.03258 | 12762.24 | pass |
| ulv_clkbuf_b15_1 | X | A | combinational | rise_transition | any | 12 | 38.20 | 60.6, 0.0017 | 384.88 | pass |
| ulv_clkbuf_b15_1 | X | A | combinational | cell_fall | any | 12 | 614.81 | 60.6, 0.0017 | 2691.72 | pass |
| ulv_clkbuf_b15_1 | X | A | combinational | fall_transition | any | 12 | 101.01 | 60.6, 0.0017 | 649.20 | pass |
| ulv_clkbuf_b15_8 | X | A | combinational | cell_rise | any | 12 | 258.59 | 8.265, 0.00937 | 1990.00 | pass |
| ulv_clkbuf_b15_8 | X | A | combinational | rise_transition | any | 12 | 310.30 | 14.51, 0.03295 | 1238.44 | pass |
| ulv_clkbuf_b15_8 | X | A | combinational | cell_fall | any | 12 | 1837.92 | 249.9, 0.2252 | 13794.39 | pass |
| ulv_clkbuf_b15_8 | X | A | combinational | fall_transition | any | 12 | 160.17 | 106.2, 0.03295 | 1251.54 | pass |
| ulv_clkbuf_b20_1 | X | A | combinational | cell_rise | any | 12 | 1021.96 | 249.9, 0.03258 | 12355.60 | pass |
| ulv_clkbuf_b20_1 | X | A | combinational | rise_transition | any | 12 | 47.55 | 60.6, 0.0017 | 368.98 | pass |
| ulv_clkbuf_b20_1 | X | A | combinational | cell_fall | any | 12 | 625.66 | 60.6, 0.0017 | 2724.00 | pass |
| ulv_clkbuf_b20_1 | X | A | combinational | fall_transition | any | 12 | 112.88 | 60.6, 0.0017 | 664.90 | pass |
| ulv_clkbuf_b20_8 | X | A | combinational | cell_rise | any | 12 | 298.37 | 8.265, 0.00937 | 2172.84 | pass |
| ulv_clkbuf_b20_8 | X | A | combinational | rise_transition | any | 12 | 334.30 | 14.51, 0.03295 | 1170.19 | pass |
| ulv_clkbuf_b20_8 | X | A | combinational | cell_fall | any | 12 | 1880.06 | 249.9, 0.2252 | 13864.34 | pass |
| ulv_clkbuf_b20_8 | X | A | combinational | fall_transition | any | 12 | 176.46 | 106.2, 0.03295 | 1257.12 | pass |

## Left out of the Liberty

None.

## Runs

- ulv_sdff_1: `python -m ifclockstudy check --corner tt_025C_0v60 --cells ulv_sdff_1` at commit 6517a331def4+changes, seed none, no random draw.
- ulv_sdff_iso_1: `python -m ifclockstudy check --corner tt_025C_0v60 --cells ulv_sdff_iso_1` at commit 6517a331def4+changes, seed none, no random draw.
- ulv_clkbuf_b10_1: `python -m ifclockstudy check --corner tt_025C_0v60 --cells ulv_clkbuf_b10_1` at commit 6517a331def4+changes, seed none, no random draw.
- ulv_clkbuf_b10_8: `python -m ifclockstudy check --corner tt_025C_0v60 --cells ulv_clkbuf_b10_8` at commit 6517a331def4+changes, seed none, no random draw.
- ulv_clkbuf_b15_1: `python -m ifclockstudy check --corner tt_025C_0v60 --cells ulv_clkbuf_b15_1` at commit 6517a331def4+changes, seed none, no random draw.
- ulv_clkbuf_b15_8: `python -m ifclockstudy check --corner tt_025C_0v60 --cells ulv_clkbuf_b15_8` at commit 6517a331def4+changes, seed none, no random draw.
- ulv_clkbuf_b20_1: `python -m ifclockstudy check --corner tt_025C_0v60 --cells ulv_clkbuf_b20_1` at commit 6517a331def4+changes, seed none, no random draw.
- ulv_clkbuf_b20_8: `python -m ifclockstudy check --corner tt_025C_0v60 --cells ulv_clkbuf_b20_8` at commit 6517a331def4+changes, seed none, no random draw.
- Judged by `python -m ifclockstudy judge --corner tt_025C_0v60` on the written Liberty.
- The runner takes a run folder's figures again only where a hash of all the run read (deck, netlist with its includes, model files and ngspice version) is unchanged, so a rerun at a later commit repeats only the decks whose inputs changed.
