# Constraint tables against direct searches, kitref at tt_025C_1v80

Each written setup and hold table is judged against fresh searches at two grid points and two points off the grid, and against the table method's own searches at the middle of every cell of the final grid, where the table method ran. The bound is 3 ps.

| cell | pin | related | timing_type | table | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | D | CLK | hold_rising | fall_constraint | 44 | 1.13 | 0.1468, 0.2943 | 3.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D | CLK | hold_rising | rise_constraint | 20 | 1.25 | 0.07265, 0.1705 | 3.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D | CLK | setup_rising | rise_constraint | 20 | 1.50 | 0.07265, 0.1705 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 44 | 1.25 | 0.2598, 0.06764 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 64 | 1.00 | 0.5325, 0.07123 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 76 | 1.06 | 0.1705, 0.03489 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 16 | 1.42 | 0.07265, 0.1201 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 19 | 1.47 | 0.07265, 0.6063 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 32 | 1.25 | 0.1943, 0.3015 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 12 | 1.42 | 0.5325, 0.2037 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 29 | 1.13 | 0.1705, 0.07123 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | hold_rising | fall_constraint | 16 | 1.44 | 0.5325, 0.6063 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising | fall_constraint | 124 | 1.48 | 0.09783, 0.1583 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising | rise_constraint | 20 | 1.06 | 0.5325, 0.1691 | 3.00 | pass |

## Left out of the Liberty

| entry | rule | worst error (ps) | bound (ps) |
|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1/D/CLK/setup_rising/fall_constraint | worst final midpoint | 2.38 | 1.50 |
| sky130_fd_sc_hd__sdfxtp_1/SCE/CLK/hold_rising/rise_constraint | worst final midpoint | 2.15 | 1.50 |

## Runs

- sky130_fd_sc_hd__dfxtp_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__dfxtp_1` at commit 91f0ca219282+changes, seed none, no random draw.
- sky130_fd_sc_hd__sdfxtp_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__sdfxtp_1` at commit 91f0ca219282+changes, seed none, no random draw.
- sky130_fd_sc_hd__clkbuf_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__clkbuf_1` at commit 91f0ca219282+changes, seed none, no random draw.
- sky130_fd_sc_hd__clkbuf_8: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__clkbuf_8` at commit 91f0ca219282+changes, seed none, no random draw.
- Judged by `python -m ifclockstudy judge --corner tt_025C_1v80` on the written Liberty.
- The runner takes a run folder's figures again only where a hash of all the run read (deck, netlist with its includes, model files and ngspice version) is unchanged, so a rerun at a later commit repeats only the decks whose inputs changed.
