# Unseen points, kitref at tt_025C_1v80

Each written delay and transition table is judged against direct ngspice runs at 12 points that no index holds. The bound is the larger of 5% and 2 ps.

| cell | pin | related | timing_type | table | when | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | Q | CLK | rising_edge | cell_rise | any | 12 | 1.24 | 0.17, 0.00308 | 17.49 | pass |
| sky130_fd_sc_hd__dfxtp_1 | Q | CLK | rising_edge | rise_transition | any | 12 | 0.23 | 0.03085, 0.00308 | 2.52 | pass |
| sky130_fd_sc_hd__dfxtp_1 | Q | CLK | rising_edge | cell_fall | any | 12 | 1.91 | 0.17, 0.00937 | 19.16 | pass |
| sky130_fd_sc_hd__dfxtp_1 | Q | CLK | rising_edge | fall_transition | any | 12 | 0.83 | 0.2755, 0.03295 | 7.44 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q | CLK | rising_edge | cell_rise | any | 12 | 1.23 | 0.17, 0.00308 | 17.45 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q | CLK | rising_edge | rise_transition | any | 12 | 0.23 | 0.17, 0.00308 | 2.51 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q | CLK | rising_edge | cell_fall | any | 12 | 1.93 | 0.17, 0.00937 | 19.11 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q | CLK | rising_edge | fall_transition | any | 12 | 0.73 | 0.2755, 0.03295 | 7.43 | pass |
| sky130_fd_sc_hd__clkbuf_1 | X | A | combinational | cell_rise | any | 12 | 0.98 | 0.17, 0.00308 | 6.09 | pass |
| sky130_fd_sc_hd__clkbuf_1 | X | A | combinational | rise_transition | any | 12 | 0.15 | 0.03085, 0.00308 | 2.88 | pass |
| sky130_fd_sc_hd__clkbuf_1 | X | A | combinational | cell_fall | any | 12 | 1.61 | 0.17, 0.00308 | 7.67 | pass |
| sky130_fd_sc_hd__clkbuf_1 | X | A | combinational | fall_transition | any | 12 | 0.61 | 0.17, 0.00937 | 3.18 | pass |
| sky130_fd_sc_hd__clkbuf_8 | X | A | combinational | cell_rise | any | 12 | 2.52 | 0.2755, 0.03295 | 10.60 | pass |
| sky130_fd_sc_hd__clkbuf_8 | X | A | combinational | rise_transition | any | 12 | 0.33 | 0.17, 0.00937 | 2.00 | pass |
| sky130_fd_sc_hd__clkbuf_8 | X | A | combinational | cell_fall | any | 12 | 2.23 | 0.2755, 0.03295 | 13.14 | pass |
| sky130_fd_sc_hd__clkbuf_8 | X | A | combinational | fall_transition | any | 12 | 2.23 | 0.5758, 0.2252 | 10.35 | pass |

## Left out of the Liberty

None.

## Runs

- sky130_fd_sc_hd__dfxtp_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__dfxtp_1` at commit f1eb5c93d198+changes, seed none, no random draw.
- sky130_fd_sc_hd__sdfxtp_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__sdfxtp_1` at commit f1eb5c93d198+changes, seed none, no random draw.
- sky130_fd_sc_hd__clkbuf_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__clkbuf_1` at commit f1eb5c93d198+changes, seed none, no random draw.
- sky130_fd_sc_hd__clkbuf_8: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__clkbuf_8` at commit f1eb5c93d198+changes, seed none, no random draw.
- Judged by `python -m ifclockstudy judge --corner tt_025C_1v80` on the written Liberty.
- The runner takes a run folder's figures again only where a hash of all the run read (deck, netlist with its includes, model files and ngspice version) is unchanged, so a rerun at a later commit repeats only the decks whose inputs changed.
