# Unseen points at tt_025C_0v60

Each written delay and transition table is judged against direct ngspice runs at points that no index holds, 12 spread over every interval and the middle of every slew interval in the lightest and the heaviest load interval. The bound is the larger of 5% and 2 ps.

| cell | pin | related | timing_type | table | when | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| ulv_sdff_1 | Q | CLK | rising_edge | cell_rise | any | 24 | 1138.85 | 228, 0.00079 | 13863.66 | pass |
| ulv_sdff_1 | Q | CLK | rising_edge | rise_transition | any | 24 | 525.78 | 106.2, 0.00877 | 2683.26 | pass |
| ulv_sdff_1 | Q | CLK | rising_edge | cell_fall | any | 24 | 967.55 | 228, 0.00079 | 11512.84 | pass |
| ulv_sdff_1 | Q | CLK | rising_edge | fall_transition | any | 24 | 108.07 | 117.5, 0.00079 | 711.75 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | cell_rise | any | 24 | 900.55 | 228, 0.00079 | 11309.74 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | rise_transition | any | 24 | 123.65 | 8.265, 0.00366 | 1112.26 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | cell_fall | any | 24 | 945.35 | 228, 0.00079 | 12300.63 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | fall_transition | any | 24 | 54.87 | 34.2, 0.000703 | 405.20 | pass |
| ulv_clkbuf_b10_1 | X | A | combinational | cell_rise | any | 28 | 1505.10 | 228, 0.00079 | 8482.35 | pass |
| ulv_clkbuf_b10_1 | X | A | combinational | rise_transition | any | 28 | 259.40 | 228, 0.00079 | 495.43 | pass |
| ulv_clkbuf_b10_1 | X | A | combinational | cell_fall | any | 28 | 2494.17 | 228, 0.00079 | 6158.65 | pass |
| ulv_clkbuf_b10_1 | X | A | combinational | fall_transition | any | 28 | 134.48 | 228, 0.00079 | 597.60 | pass |
| ulv_clkbuf_b10_8 | X | A | combinational | cell_rise | any | 32 | 115.91 | 8.265, 0.00308 | 1606.77 | pass |
| ulv_clkbuf_b10_8 | X | A | combinational | rise_transition | any | 32 | 107.91 | 173.2, 0.00101 | 407.95 | pass |
| ulv_clkbuf_b10_8 | X | A | combinational | cell_fall | any | 32 | 753.35 | 264.5, 0.00308 | 9623.81 | pass |
| ulv_clkbuf_b10_8 | X | A | combinational | fall_transition | any | 32 | 157.94 | 167.8, 0.03295 | 1250.46 | pass |
| ulv_clkbuf_b15_1 | X | A | combinational | cell_rise | any | 28 | 1628.30 | 228, 0.00079 | 8583.49 | pass |
| ulv_clkbuf_b15_1 | X | A | combinational | rise_transition | any | 28 | 165.85 | 136.2, 0.0017 | 413.19 | pass |
| ulv_clkbuf_b15_1 | X | A | combinational | cell_fall | any | 28 | 2505.08 | 228, 0.00079 | 5611.16 | pass |
| ulv_clkbuf_b15_1 | X | A | combinational | fall_transition | any | 28 | 122.28 | 60.6, 0.00079 | 385.09 | pass |
| ulv_clkbuf_b15_8 | X | A | combinational | cell_rise | any | 30 | 258.59 | 8.265, 0.00937 | 1990.00 | pass |
| ulv_clkbuf_b15_8 | X | A | combinational | rise_transition | any | 30 | 320.83 | 204.3, 0.03295 | 1246.79 | pass |
| ulv_clkbuf_b15_8 | X | A | combinational | cell_fall | any | 30 | 155.32 | 8.265, 0.00937 | 2138.47 | pass |
| ulv_clkbuf_b15_8 | X | A | combinational | fall_transition | any | 30 | 148.76 | 136.2, 0.00101 | 403.82 | pass |
| ulv_clkbuf_b20_1 | X | A | combinational | cell_rise | any | 26 | 1626.85 | 228, 0.00079 | 8747.76 | pass |
| ulv_clkbuf_b20_1 | X | A | combinational | rise_transition | any | 26 | 301.64 | 228, 0.0017 | 540.72 | pass |
| ulv_clkbuf_b20_1 | X | A | combinational | cell_fall | any | 26 | 2497.18 | 228, 0.00079 | 5699.47 | pass |
| ulv_clkbuf_b20_1 | X | A | combinational | fall_transition | any | 26 | 188.81 | 228, 0.00079 | 651.21 | pass |
| ulv_clkbuf_b20_8 | X | A | combinational | cell_rise | any | 30 | 298.37 | 8.265, 0.00937 | 2172.84 | pass |
| ulv_clkbuf_b20_8 | X | A | combinational | rise_transition | any | 30 | 376.32 | 204.3, 0.03295 | 1176.45 | pass |
| ulv_clkbuf_b20_8 | X | A | combinational | cell_fall | any | 30 | 141.20 | 8.265, 0.00937 | 2200.12 | pass |
| ulv_clkbuf_b20_8 | X | A | combinational | fall_transition | any | 30 | 159.29 | 173.2, 0.00308 | 497.91 | pass |

## Left out of the Liberty

None.

## Runs

- ulv_sdff_1: `python -m ifclockstudy check --corner tt_025C_0v60 --cells ulv_sdff_1` at commit 5cc476a46a6a, seed none, no random draw.
- ulv_sdff_iso_1: `python -m ifclockstudy check --corner tt_025C_0v60 --cells ulv_sdff_iso_1` at commit 5cc476a46a6a, seed none, no random draw.
- ulv_clkbuf_b10_1: `python -m ifclockstudy check --corner tt_025C_0v60 --cells ulv_clkbuf_b10_1` at commit 5cc476a46a6a, seed none, no random draw.
- ulv_clkbuf_b10_8: `python -m ifclockstudy check --corner tt_025C_0v60 --cells ulv_clkbuf_b10_8` at commit 5cc476a46a6a, seed none, no random draw.
- ulv_clkbuf_b15_1: `python -m ifclockstudy check --corner tt_025C_0v60 --cells ulv_clkbuf_b15_1` at commit 5cc476a46a6a, seed none, no random draw.
- ulv_clkbuf_b15_8: `python -m ifclockstudy check --corner tt_025C_0v60 --cells ulv_clkbuf_b15_8` at commit 5cc476a46a6a, seed none, no random draw.
- ulv_clkbuf_b20_1: `python -m ifclockstudy check --corner tt_025C_0v60 --cells ulv_clkbuf_b20_1` at commit 5cc476a46a6a, seed none, no random draw.
- ulv_clkbuf_b20_8: `python -m ifclockstudy check --corner tt_025C_0v60 --cells ulv_clkbuf_b20_8` at commit 5cc476a46a6a, seed none, no random draw.
- Judged by `python -m ifclockstudy judge --corner tt_025C_0v60` on the written Liberty.
- The runner takes a run folder's figures again only where a hash of all the run read (deck, netlist with its includes, model files and ngspice version) is unchanged, so a rerun at a later commit repeats only the decks whose inputs changed.
