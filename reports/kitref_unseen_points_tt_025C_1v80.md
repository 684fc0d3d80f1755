# Unseen points, kitref at tt_025C_1v80

Each written delay and transition table is judged against direct ngspice runs at 12 points that no index holds. The bound is the larger of 5% and 2 ps.

| cell | pin | related | timing_type | table | when | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | Q | CLK | rising_edge | cell_rise | any | 12 | 1.67 | 0.2755, 0.00877 | 21.08 | pass |
| sky130_fd_sc_hd__dfxtp_1 | Q | CLK | rising_edge | rise_transition | any | 12 | 0.15 | 0.17, 0.00366 | 2.81 | pass |
| sky130_fd_sc_hd__dfxtp_1 | Q | CLK | rising_edge | cell_fall | any | 12 | 2.02 | 0.2755, 0.00877 | 20.42 | pass |
| sky130_fd_sc_hd__dfxtp_1 | Q | CLK | rising_edge | fall_transition | any | 12 | 0.43 | 0.1043, 0.03258 | 7.36 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q | CLK | rising_edge | cell_rise | any | 12 | 1.65 | 0.2755, 0.00877 | 21.04 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q | CLK | rising_edge | rise_transition | any | 12 | 0.14 | 0.03085, 0.00366 | 2.80 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q | CLK | rising_edge | cell_fall | any | 12 | 2.06 | 0.2755, 0.00877 | 20.39 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q | CLK | rising_edge | fall_transition | any | 12 | 0.56 | 0.1043, 0.03258 | 7.35 | pass |
| sky130_fd_sc_hd__clkbuf_1 | X | A | combinational | cell_rise | any | 12 | 0.87 | 0.17, 0.0017 | 5.41 | pass |
| sky130_fd_sc_hd__clkbuf_1 | X | A | combinational | rise_transition | any | 12 | 0.97 | 0.5758, 0.03258 | 22.43 | pass |
| sky130_fd_sc_hd__clkbuf_1 | X | A | combinational | cell_fall | any | 12 | 1.31 | 0.17, 0.0017 | 7.27 | pass |
| sky130_fd_sc_hd__clkbuf_1 | X | A | combinational | fall_transition | any | 12 | 0.20 | 0.17, 0.00366 | 2.00 | pass |
| sky130_fd_sc_hd__clkbuf_8 | X | A | combinational | cell_rise | any | 12 | 2.52 | 0.2755, 0.03295 | 10.60 | pass |
| sky130_fd_sc_hd__clkbuf_8 | X | A | combinational | rise_transition | any | 12 | 0.33 | 0.17, 0.00937 | 2.00 | pass |
| sky130_fd_sc_hd__clkbuf_8 | X | A | combinational | cell_fall | any | 12 | 2.23 | 0.2755, 0.03295 | 13.14 | pass |
| sky130_fd_sc_hd__clkbuf_8 | X | A | combinational | fall_transition | any | 12 | 2.23 | 0.5758, 0.2252 | 10.35 | pass |

## Left out of the Liberty

None.

## Runs

- sky130_fd_sc_hd__dfxtp_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__dfxtp_1` at commit 6517a331def4+changes, seed none, no random draw.
- sky130_fd_sc_hd__sdfxtp_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__sdfxtp_1` at commit 6517a331def4+changes, seed none, no random draw.
- sky130_fd_sc_hd__clkbuf_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__clkbuf_1` at commit 6517a331def4+changes, seed none, no random draw.
- sky130_fd_sc_hd__clkbuf_8: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__clkbuf_8` at commit 6517a331def4+changes, seed none, no random draw.
- Judged by `python -m ifclockstudy judge --corner tt_025C_1v80` on the written Liberty.
- The runner takes a run folder's figures again only where a hash of all the run read (deck, netlist with its includes, model files and ngspice version) is unchanged, so a rerun at a later commit repeats only the decks whose inputs changed.
