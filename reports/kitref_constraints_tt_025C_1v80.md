# Constraint tables against direct searches, kitref at tt_025C_1v80

Each written setup and hold table is judged against fresh searches at two grid points and two points off the grid, and against the table method's own searches at the middle of every cell of the final grid, where the table method ran. The bound is 3 ps.

| cell | pin | related | timing_type | table | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | D | CLK | hold_rising | fall_constraint | 32 | 1.37 | 0.17, 0.1127 | 3.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D | CLK | hold_rising | rise_constraint | 20 | 1.25 | 0.17, 0.5315 | 3.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D | CLK | setup_rising | fall_constraint | 22 | 1.44 | 0.6053, 0.2032 | 3.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D | CLK | setup_rising | rise_constraint | 39 | 1.19 | 0.5315, 0.1935 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | 46 | 1.13 | 0.17, 0.1579 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | 40 | 1.06 | 0.5315, 0.07098 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | 39 | 1.42 | 0.17, 0.2535 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | 16 | 1.48 | 0.07265, 0.1196 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | 16 | 1.44 | 0.07265, 0.6053 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | 24 | 0.88 | 0.09783, 0.3005 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | 12 | 1.39 | 0.5315, 0.2032 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | 29 | 1.13 | 0.3005, 0.6053 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | hold_rising | fall_constraint | 16 | 1.26 | 0.5315, 0.6053 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | hold_rising | rise_constraint | 84 | 1.28 | 0.4209, 0.5684 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising | fall_constraint | 68 | 1.44 | 0.09783, 0.1579 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising | rise_constraint | 39 | 1.38 | 0.09783, 0.5315 | 3.00 | pass |

## Left out of the Liberty

None.

## Runs

- sky130_fd_sc_hd__dfxtp_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__dfxtp_1` at commit a4f19c73e844, seed none, no random draw.
- sky130_fd_sc_hd__sdfxtp_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__sdfxtp_1` at commit a4f19c73e844, seed none, no random draw.
- sky130_fd_sc_hd__clkbuf_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__clkbuf_1` at commit a4f19c73e844, seed none, no random draw.
- sky130_fd_sc_hd__clkbuf_8: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__clkbuf_8` at commit a4f19c73e844, seed none, no random draw.
- Judged by `python -m ifclockstudy judge --corner tt_025C_1v80` on the written Liberty.
- The runner takes a run folder's figures again only where a hash of all the run read (deck, netlist with its includes, model files and ngspice version) is unchanged, so a rerun at a later commit repeats only the decks whose inputs changed.
