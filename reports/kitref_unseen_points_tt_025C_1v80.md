# Unseen points, kitref at tt_025C_1v80

Each written delay and transition table is judged against direct ngspice runs at points that no index holds, 12 spread over every interval and the middle of every slew interval in the lightest and the heaviest load interval. The bound is the larger of 5% and 2 ps.

| cell | pin | related | timing_type | table | when | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | Q | CLK | rising_edge | cell_rise | any | 24 | 2.38 | 0.5315, 0.00079 | 20.34 | pass |
| sky130_fd_sc_hd__dfxtp_1 | Q | CLK | rising_edge | rise_transition | any | 24 | 0.15 | 0.17, 0.00366 | 2.81 | pass |
| sky130_fd_sc_hd__dfxtp_1 | Q | CLK | rising_edge | cell_fall | any | 24 | 2.36 | 0.5315, 0.00079 | 20.89 | pass |
| sky130_fd_sc_hd__dfxtp_1 | Q | CLK | rising_edge | fall_transition | any | 24 | 0.54 | 0.03085, 0.0366 | 8.19 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q | CLK | rising_edge | cell_rise | any | 24 | 2.38 | 0.5315, 0.00079 | 20.31 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q | CLK | rising_edge | rise_transition | any | 24 | 0.14 | 0.03085, 0.00366 | 2.80 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q | CLK | rising_edge | cell_fall | any | 24 | 2.37 | 0.5315, 0.00079 | 20.87 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | Q | CLK | rising_edge | fall_transition | any | 24 | 0.56 | 0.1043, 0.03258 | 7.35 | pass |
| sky130_fd_sc_hd__clkbuf_1 | X | A | combinational | cell_rise | any | 24 | 1.79 | 0.5315, 0.00079 | 6.60 | pass |
| sky130_fd_sc_hd__clkbuf_1 | X | A | combinational | rise_transition | any | 24 | 0.97 | 0.5758, 0.03258 | 22.43 | pass |
| sky130_fd_sc_hd__clkbuf_1 | X | A | combinational | cell_fall | any | 24 | 2.25 | 0.5315, 0.00079 | 12.22 | pass |
| sky130_fd_sc_hd__clkbuf_1 | X | A | combinational | fall_transition | any | 24 | 0.26 | 0.5315, 0.00079 | 2.00 | pass |
| sky130_fd_sc_hd__clkbuf_8 | X | A | combinational | cell_rise | any | 24 | 2.60 | 0.5315, 0.00101 | 10.82 | pass |
| sky130_fd_sc_hd__clkbuf_8 | X | A | combinational | rise_transition | any | 24 | 0.33 | 0.17, 0.00937 | 2.00 | pass |
| sky130_fd_sc_hd__clkbuf_8 | X | A | combinational | cell_fall | any | 24 | 2.91 | 0.5315, 0.00101 | 15.96 | pass |
| sky130_fd_sc_hd__clkbuf_8 | X | A | combinational | fall_transition | any | 24 | 2.23 | 0.5758, 0.2252 | 10.35 | pass |

## Left out of the Liberty

None.

## Runs

- sky130_fd_sc_hd__dfxtp_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__dfxtp_1` at commit f23441a2d0de, seed none, no random draw.
- sky130_fd_sc_hd__sdfxtp_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__sdfxtp_1` at commit f23441a2d0de, seed none, no random draw.
- sky130_fd_sc_hd__clkbuf_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__clkbuf_1` at commit f23441a2d0de, seed none, no random draw.
- sky130_fd_sc_hd__clkbuf_8: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__clkbuf_8` at commit f23441a2d0de, seed none, no random draw.
- Judged by `python -m ifclockstudy judge --corner tt_025C_1v80` on the written Liberty.
- The runner takes a run folder's figures again only where a hash of all the run read (deck, netlist with its includes, model files and ngspice version) is unchanged, so a rerun at a later commit repeats only the decks whose inputs changed.
