# Constraint tables against direct searches, kitref at tt_025C_1v80

Each written setup and hold table is judged against fresh searches at two grid points and two points off the grid, and against the table method's own searches at the middle of every cell of the final grid, where the table method ran. The bound is 3 ps.

| cell | pin | related | timing_type | table | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | D | CLK | hold_rising | fall_constraint | 36 | 1.31 | 0.04748, 0.113 | 3.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D | CLK | hold_rising | rise_constraint | 20 | 1.25 | 0.07265, 0.1705 | 3.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D | CLK | setup_rising | fall_constraint | 39 | 1.25 | 0.07265, 0.06764 | 3.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D | CLK | setup_rising | rise_constraint | 34 | 1.34 | 0.5325, 0.1943 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 52 | 0.87 | 0.6063, 0.04497 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 40 | 1.00 | 0.5325, 0.07123 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 44 | 1.19 | 0.04748, 0.254 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 16 | 1.42 | 0.07265, 0.1201 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 16 | 1.25 | 0.07265, 0.6063 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 24 | 0.88 | 0.09783, 0.3015 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 12 | 1.42 | 0.5325, 0.2037 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 29 | 1.13 | 0.1705, 0.2598 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | hold_rising | fall_constraint | 16 | 1.44 | 0.5325, 0.4588 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | hold_rising | rise_constraint | 67 | 1.31 | 0.4588, 0.4956 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising | fall_constraint | 67 | 1.48 | 0.1943, 0.06764 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising | rise_constraint | 44 | 1.44 | 0.3433, 0.5325 | 3.00 | pass |

## Left out of the Liberty

None.

## Runs

- sky130_fd_sc_hd__dfxtp_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__dfxtp_1` at commit 6627e5c088d4, seed none, no random draw.
- sky130_fd_sc_hd__sdfxtp_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__sdfxtp_1` at commit 6627e5c088d4, seed none, no random draw.
- sky130_fd_sc_hd__clkbuf_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__clkbuf_1` at commit 6627e5c088d4, seed none, no random draw.
- sky130_fd_sc_hd__clkbuf_8: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__clkbuf_8` at commit 6627e5c088d4, seed none, no random draw.
- Judged by `python -m ifclockstudy judge --corner tt_025C_1v80` on the written Liberty.
- The runner takes a run folder's figures again only where a hash of all the run read (deck, netlist with its includes, model files and ngspice version) is unchanged, so a rerun at a later commit repeats only the decks whose inputs changed.
