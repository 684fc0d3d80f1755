# Unseen points at tt_025C_0v60

Each written delay and transition table is judged against direct ngspice runs at 12 points that no index holds. The bound is the larger of 5% and 2 ps.

| cell | pin | related | timing_type | table | when | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| ulv_sdff_1 | Q | CLK | rising_edge | cell_rise | any | 12 | 563.50 | 9.89, 0.00366 | 7018.62 | pass |
| ulv_sdff_1 | Q | CLK | rising_edge | rise_transition | any | 12 | 579.19 | 111.6, 0.00877 | 2684.18 | pass |
| ulv_sdff_1 | Q | CLK | rising_edge | cell_fall | any | 12 | 257.84 | 9.89, 0.0017 | 4090.61 | pass |
| ulv_sdff_1 | Q | CLK | rising_edge | fall_transition | any | 12 | 87.09 | 38.08, 0.000703 | 681.05 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | cell_rise | any | 12 | 862.61 | 251.7, 0.03258 | 18360.09 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | rise_transition | any | 12 | 102.92 | 65.5, 0.00366 | 1113.20 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | cell_fall | any | 12 | 799.76 | 251.7, 0.03258 | 19287.91 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | fall_transition | any | 12 | 54.00 | 38.08, 0.000703 | 405.20 | pass |

## Left out of the Liberty

None.

## Runs

- ulv_sdff_1: `python -m ifclockstudy check --corner tt_025C_0v60 --cells ulv_sdff_1` at commit 6bf002058b20, seed none, no random draw.
- ulv_sdff_iso_1: `python -m ifclockstudy check --corner tt_025C_0v60 --cells ulv_sdff_iso_1` at commit 6bf002058b20, seed none, no random draw.
- Judged by `python -m ifclockstudy judge --corner tt_025C_0v60` on the written Liberty.
- The runner takes a run folder's figures again only where a hash of all the run read (deck, netlist with its includes, model files and ngspice version) is unchanged, so a rerun at a later commit repeats only the decks whose inputs changed.
