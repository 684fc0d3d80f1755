# Constraint tables against direct searches, kitref at tt_025C_1v80

Each written setup and hold table is judged against fresh searches at two grid points and two points off the grid, and against the table method's own searches at the centre and the edge midpoints of every cell of the final grid, where the table method ran. The bound is 3 ps.

| cell | pin | related | timing_type | table | when | points | worst error (ps) | at (index_1, index_2) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | D | CLK | hold_rising | fall_constraint | any | 143 | 1.12 | 0.5716, 0.0223 | 3.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D | CLK | hold_rising | rise_constraint | any | 4 | 0.38 | 0.5948, 0.5716 | 3.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D | CLK | setup_rising | fall_constraint | any | 121 | 1.31 | 0.1683, 0.1031 | 3.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D | CLK | setup_rising | rise_constraint | any | 4 | 0.55 | 0.05475, 0.05475 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | hold_rising | fall_constraint | any | 105 | 1.31 | 0.1683, 0.1031 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | hold_rising | rise_constraint | any | 165 | 0.75 | 0.06956, 0.2484 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | fall_constraint | any | 124 | 1.47 | 0.5716, 0.1031 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | D | CLK | setup_rising | rise_constraint | any | 165 | 0.75 | 0.5716, 0.679 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | hold_rising | fall_constraint | any | 4 | 0.13 | 0.0223, 0.679 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | hold_rising | rise_constraint | any | 4 | 0.91 | 0.5314, 0.6298 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | fall_constraint | any | 57 | 1.38 | 0.07098, 0.5315 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | CLK | setup_rising | rise_constraint | any | 124 | 1.13 | 0.1196, 0.5807 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | hold_rising | fall_constraint | !D&SCD | 4 | 0.50 | 0.5716, 0.6298 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | hold_rising | fall_constraint | D&!SCD | 4 | 0.70 | 0.03853, 0.03937 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | hold_rising | rise_constraint | !D&SCD | 4 | 0.37 | 0.5716, 0.6298 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | hold_rising | rise_constraint | D&!SCD | 4 | 0.22 | 0.5948, 0.6298 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising | fall_constraint | !D&SCD | 73 | 1.38 | 0.07098, 0.679 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising | fall_constraint | D&!SCD | 212 | 0.91 | 0.05475, 0.03937 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising | rise_constraint | !D&SCD | 165 | 0.88 | 0.2672, 0.679 | 3.00 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | CLK | setup_rising | rise_constraint | D&!SCD | 212 | 1.00 | 0.679, 0.1579 | 3.00 | pass |

## Left out of the Liberty

None.

## Runs

- sky130_fd_sc_hd__dfxtp_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__dfxtp_1` at commit f23441a2d0de, seed none, no random draw.
- sky130_fd_sc_hd__sdfxtp_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__sdfxtp_1` at commit f23441a2d0de, seed none, no random draw.
- sky130_fd_sc_hd__clkbuf_1: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__clkbuf_1` at commit f23441a2d0de, seed none, no random draw.
- sky130_fd_sc_hd__clkbuf_8: `python -m ifclockstudy check --corner tt_025C_1v80 --cells sky130_fd_sc_hd__clkbuf_8` at commit f23441a2d0de, seed none, no random draw.
- Judged by `python -m ifclockstudy judge --corner tt_025C_1v80` on the written Liberty.
- The runner takes a run folder's figures again only where a hash of all the run read (deck, netlist with its includes, model files and ngspice version) is unchanged, so a rerun at a later commit repeats only the decks whose inputs changed.
