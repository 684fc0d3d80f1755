# Unseen points at tt_025C_1v80

Each written delay and transition table is judged against direct ngspice runs at 12 points that no index holds. The bound is the larger of 5% and 2 ps.

| cell | pin | related | timing_type | table | when | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| ulv_sdff_1 | Q | CLK | rising_edge | cell_rise | any | 12 | 1.69 | 0.198, 0.0017 | 10.81 | pass |
| ulv_sdff_1 | Q | CLK | rising_edge | rise_transition | any | 12 | 0.17 | 0.1122, 0.000703 | 2.00 | pass |
| ulv_sdff_1 | Q | CLK | rising_edge | cell_fall | any | 12 | 2.40 | 0.198, 0.00366 | 11.49 | pass |
| ulv_sdff_1 | Q | CLK | rising_edge | fall_transition | any | 12 | 0.89 | 0.02745, 0.00366 | 3.35 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | cell_rise | any | 12 | 1.33 | 0.198, 0.0017 | 10.23 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | rise_transition | any | 12 | 0.14 | 0.198, 0.00366 | 3.90 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | cell_fall | any | 12 | 1.61 | 0.198, 0.0017 | 10.73 | pass |
| ulv_sdff_iso_1 | Q | CLK | rising_edge | fall_transition | any | 12 | 0.19 | 0.02745, 0.0017 | 2.00 | pass |

## Left out of the Liberty

None.

## Runs

- ulv_sdff_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_sdff_1` at commit f1eb5c93d198+changes, seed none, no random draw.
- ulv_sdff_iso_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells ulv_sdff_iso_1` at commit f1eb5c93d198+changes, seed none, no random draw.
- Judged by `python -m ifclockstudy judge --corner tt_025C_1v80` on the written Liberty.
- The runner takes a run folder's figures again only where a hash of all the run read (deck, netlist with its includes, model files and ngspice version) is unchanged, so a rerun at a later commit repeats only the decks whose inputs changed.
