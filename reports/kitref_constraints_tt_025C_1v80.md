# Constraint tables against direct searches, kitref at tt_025C_1v80

Each written setup and hold table is judged against fresh searches at two grid points and two points off the grid, and against the table method's own searches at the middle of every cell of the final grid, where the table method ran. The bound is 3 ps.

| cell | pin | related | timing_type | table | when | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | D | CLK | hold_rising | fall_constraint | any | 58 | 1.06 | 0.5716, 0.03994 | 3.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D | CLK | hold_rising | rise_constraint | any | 8 | 1.49 | 0.448, 0.448 | 3.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D | CLK | setup_rising | fall_constraint | any | 46 | 1.22 | 0.0856, 0.2664 | 3.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D | CLK | setup_rising | rise_constraint | any | 94 | 1.19 | 0.3004, 0.03495 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | !SCD&!SCE | 39 | 1.13 | 0.1699, 0.1031 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | SCD&!SCE | 39 | 1.13 | 0.1699, 0.1031 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | any | 67 | 0.69 | 0.5716, 0.06898 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | any | 46 | 1.31 | 0.5716, 0.1031 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | any | 76 | 0.88 | 0.09621, 0.06898 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | any | 20 | 1.19 | 0.1433, 0.05742 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | any | 28 | 1.00 | 0.5716, 0.4242 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | any | 88 | 0.94 | 0.07463, 0.2092 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | hold_rising | fall_constraint | any | 34 | 0.75 | 0.09621, 0.2383 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | hold_rising | rise_constraint | D&!SCD | 68 | 1.19 | 0.05447, 0.1405 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising | fall_constraint | !D&SCD | 28 | 0.94 | 0.5716, 0.4242 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising | rise_constraint | any | 68 | 1.25 | 0.03084, 0.1405 | 3.00 | pass |

## Left out of the Liberty

| entry | rule | worst error (ps) | bound (ps) |
|---|---|---|---|
| sky130_fd_sc_hd__sdfxtp_1/SCD/CLK/hold_rising/rise_constraint | gate | 3.38 | 3.00 |
| sky130_fd_sc_hd__sdfxtp_1/SCE/CLK/hold_rising/rise_constraint/!D&SCD | gate | 3.84 | 3.00 |
| sky130_fd_sc_hd__sdfxtp_1/SCE/CLK/setup_rising/fall_constraint/D&!SCD | gate | 3.94 | 3.00 |

## Runs

- sky130_fd_sc_hd__dfxtp_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__dfxtp_1` at commit 6517a331def4+changes, seed none, no random draw.
- sky130_fd_sc_hd__sdfxtp_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__sdfxtp_1` at commit 6517a331def4+changes, seed none, no random draw.
- sky130_fd_sc_hd__clkbuf_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__clkbuf_1` at commit 6517a331def4+changes, seed none, no random draw.
- sky130_fd_sc_hd__clkbuf_8: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__clkbuf_8` at commit 6517a331def4+changes, seed none, no random draw.
- Judged by `python -m ifclockstudy judge --corner tt_025C_1v80` on the written Liberty.
- The runner takes a run folder's figures again only where a hash of all the run read (deck, netlist with its includes, model files and ngspice version) is unchanged, so a rerun at a later commit repeats only the decks whose inputs changed.
