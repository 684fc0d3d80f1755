# Setup and hold from the settled start

Each committed setup and hold table was searched again at every grid point and cell centre from the settled start, with the pin at its pre-capture level from the operating point, starting at the table's value and taking it where the cell passes there. A point is short where the cell needs at least one search step more than the 0.25 ps resolution above the table. A table is grown again where a grid point is short or a centre needs more than the 1.5 ps write rule above the table.

Run: `python bench/settled_history.py --liberty` on the four 1.8 V flip-flop libraries as committed at commit a667689, with IFCLOCKSTUDY_JOBS=6 (11,224 core-seconds, no random draw), written again from the same run folders by the bench of commit b550887

| cell | pin | timing type | table | when | side state | grid points short | worst (ps) | at (ns) | centres short | worst (ps) | at (ns) | needs growing again |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__sdfxtp_1 | D | hold_rising | fall_constraint | - | !SCD&!SCE | 33 of 42 | 1.13 | 0.07097, 0.679 | 22 of 30 | 1.75 | 0.294, 0.1031 | yes |
| sky130_fd_sc_hd__sdfxtp_1 | D | hold_rising | fall_constraint | - | SCD&!SCE | 32 of 42 | 1.00 | 0.07097, 0.679 | 23 of 30 | 1.75 | 0.294, 0.1031 | yes |
| sky130_fd_sc_hd__sdfxtp_1 | D | hold_rising | rise_constraint | - | !SCD&!SCE | 0 of 64 | 0.25 | 0.217, 0.679 | 9 of 49 | 0.50 | 0.1699, 0.5129 | no |
| sky130_fd_sc_hd__sdfxtp_1 | D | hold_rising | rise_constraint | - | SCD&!SCE | 0 of 64 | 0.25 | 0.217, 0.679 | 9 of 49 | 0.50 | 0.1699, 0.5129 | no |
| sky130_fd_sc_hd__sdfxtp_1 | D | setup_rising | fall_constraint | - | !SCD&!SCE | 49 of 49 | 1.50 | 0.0223, 0.0223 | 16 of 36 | 1.00 | 0.1197, 0.5315 | yes |
| sky130_fd_sc_hd__sdfxtp_1 | D | setup_rising | fall_constraint | - | SCD&!SCE | 49 of 49 | 1.50 | 0.0223, 0.0223 | 16 of 36 | 1.00 | 0.1197, 0.5315 | yes |
| sky130_fd_sc_hd__sdfxtp_1 | D | setup_rising | rise_constraint | - | !SCD&!SCE | 0 of 64 | 0.25 | 0.1197, 0.5807 | 4 of 49 | 0.50 | 0.04664, 0.1579 | no |
| sky130_fd_sc_hd__sdfxtp_1 | D | setup_rising | rise_constraint | - | SCD&!SCE | 0 of 64 | 0.25 | 0.1197, 0.5807 | 4 of 49 | 0.50 | 0.04664, 0.1579 | no |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | hold_rising | fall_constraint | - | !D&SCE | 0 of 30 | 0.00 | 0.06956, 0.679 | 0 of 20 | 0.00 | 0.1699, 0.6053 | no |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | hold_rising | fall_constraint | - | D&SCE | 0 of 30 | 0.00 | 0.06956, 0.679 | 0 of 20 | 0.00 | 0.1699, 0.6053 | no |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | hold_rising | rise_constraint | - | !D&SCE | 0 of 42 | 0.00 | 0.0223, 0.679 | 0 of 30 | 0.00 | 0.03495, 0.3388 | no |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | hold_rising | rise_constraint | - | D&SCE | 0 of 42 | 0.00 | 0.0223, 0.679 | 0 of 30 | 0.00 | 0.03495, 0.3388 | no |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | setup_rising | fall_constraint | - | !D&SCE | 9 of 30 | 2.25 | 0.679, 0.384 | 3 of 20 | 1.00 | 0.5716, 0.2031 | yes |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | setup_rising | fall_constraint | - | D&SCE | 30 of 30 | 3.75 | 0.0223, 0.4823 | 20 of 20 | 3.00 | 0.2672, 0.2031 | yes |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | setup_rising | rise_constraint | - | !D&SCE | 49 of 49 | 1.00 | 0.0223, 0.384 | 26 of 36 | 1.00 | 0.05475, 0.3237 | yes |
| sky130_fd_sc_hd__sdfxtp_1 | SCD | setup_rising | rise_constraint | - | D&SCE | 0 of 49 | 0.00 | 0.0223, 0.0223 | 0 of 36 | 0.00 | 0.05475, 0.6298 | no |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | hold_rising | fall_constraint | !D&SCD | !D&SCD | 0 of 42 | 0.00 | 0.0223, 0.384 | 0 of 30 | 0.00 | 0.09531, 0.5315 | no |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | hold_rising | fall_constraint | D&!SCD | D&!SCD | 0 of 64 | 0.00 | 0.0223, 0.679 | 0 of 49 | 0.00 | 0.1197, 0.5315 | no |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | hold_rising | rise_constraint | !D&SCD | !D&SCD | 0 of 49 | 0.00 | 0.0223, 0.384 | 0 of 36 | 0.00 | 0.07463, 0.6298 | no |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | hold_rising | rise_constraint | D&!SCD | D&!SCD | 0 of 81 | 0.00 | 0.0223, 0.4823 | 0 of 64 | 0.00 | 0.03084, 0.09012 | no |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | setup_rising | fall_constraint | !D&SCD | !D&SCD | 30 of 30 | 4.00 | 0.0223, 0.679 | 20 of 20 | 3.12 | 0.2672, 0.5315 | yes |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | setup_rising | fall_constraint | D&!SCD | D&!SCD | 64 of 64 | 1.50 | 0.0223, 0.4823 | 40 of 49 | 2.25 | 0.1359, 0.2031 | yes |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | setup_rising | rise_constraint | !D&SCD | !D&SCD | 64 of 64 | 6.25 | 0.3174, 0.679 | 49 of 49 | 6.00 | 0.04664, 0.6298 | yes |
| sky130_fd_sc_hd__sdfxtp_1 | SCE | setup_rising | rise_constraint | D&!SCD | D&!SCD | 81 of 81 | 8.25 | 0.07097, 0.0223 | 64 of 64 | 7.50 | 0.09531, 0.03622 | yes |
| sky130_fd_sc_hd__dfxtp_1 | D | hold_rising | fall_constraint | - |  | 31 of 56 | 1.00 | 0.0223, 0.679 | 36 of 42 | 1.50 | 0.1683, 0.6298 | yes |
| sky130_fd_sc_hd__dfxtp_1 | D | hold_rising | rise_constraint | - |  | 0 of 49 | 0.25 | 0.0223, 0.3174 | 5 of 36 | 0.63 | 0.3004, 0.04664 | no |
| sky130_fd_sc_hd__dfxtp_1 | D | setup_rising | fall_constraint | - |  | 48 of 48 | 1.25 | 0.0223, 0.1487 | 15 of 35 | 1.00 | 0.2672, 0.3115 | yes |
| sky130_fd_sc_hd__dfxtp_1 | D | setup_rising | rise_constraint | - |  | 0 of 56 | 0.25 | 0.1521, 0.0223 | 14 of 42 | 0.75 | 0.05475, 0.5716 | no |
| ulv_sdff_1 | D | hold_rising | fall_constraint | !SI&!SE | !SI&!SE | 0 of 90 | 0.00 | 0.06002, 0.8023 | 5 of 72 | 0.75 | 0.03521, 0.04498 | no |
| ulv_sdff_1 | D | hold_rising | fall_constraint | SI&!SE | SI&!SE | 0 of 99 | 0.25 | 0.1775, 0.975 | 20 of 80 | 1.25 | 0.3871, 0.03831 | no |
| ulv_sdff_1 | D | hold_rising | rise_constraint | !SI&!SE | !SI&!SE | 2 of 121 | 0.50 | 0.975, 0.2644 | 24 of 100 | 0.87 | 0.1779, 0.02319 | yes |
| ulv_sdff_1 | D | hold_rising | rise_constraint | SI&!SE | SI&!SE | 10 of 144 | 0.75 | 0.9329, 0.4578 | 41 of 121 | 1.00 | 0.954, 0.1383 | yes |
| ulv_sdff_1 | D | setup_rising | fall_constraint | !SI&!SE | !SI&!SE | 120 of 120 | 2.75 | 0.0104, 0.975 | 98 of 99 | 2.37 | 0.04876, 0.9103 | yes |
| ulv_sdff_1 | D | setup_rising | fall_constraint | SI&!SE | SI&!SE | 0 of 110 | 0.25 | 0.8071, 0.1295 | 6 of 90 | 0.50 | 0.1894, 0.3751 | no |
| ulv_sdff_1 | D | setup_rising | rise_constraint | !SI&!SE | !SI&!SE | 0 of 72 | 0.00 | 0.0104, 0.0104 | 17 of 56 | 1.25 | 0.01629, 0.1779 | no |
| ulv_sdff_1 | D | setup_rising | rise_constraint | SI&!SE | SI&!SE | 81 of 81 | 2.25 | 0.0104, 0.975 | 60 of 64 | 2.50 | 0.01629, 0.8662 | yes |
| ulv_sdff_1 | SE | hold_rising | fall_constraint | - | !D&SI | 0 of 156 | 0.00 | 0.0104, 0.716 | 0 of 132 | 0.00 | 0.03831, 0.7808 | no |
| ulv_sdff_1 | SE | hold_rising | fall_constraint | - | D&!SI | 0 of 156 | 0.00 | 0.0104, 0.716 | 20 of 132 | 1.25 | 0.1779, 0.0213 | no |
| ulv_sdff_1 | SE | hold_rising | rise_constraint | - | !D&SI | 0 of 169 | 0.25 | 0.09972, 0.05506 | 21 of 144 | 0.75 | 0.1444, 0.1632 | no |
| ulv_sdff_1 | SE | hold_rising | rise_constraint | - | D&!SI | 0 of 169 | 0.00 | 0.457, 0.0104 | 0 of 144 | 0.00 | 0.2337, 0.1185 | no |
| ulv_sdff_1 | SE | setup_rising | fall_constraint | - | !D&SI | 46 of 72 | 1.00 | 0.215, 0.1593 | 19 of 56 | 1.25 | 0.1894, 0.08483 | yes |
| ulv_sdff_1 | SE | setup_rising | fall_constraint | - | D&!SI | 0 of 72 | 0.00 | 0.0104, 0.0104 | 0 of 56 | 0.00 | 0.08712, 0.3826 | no |
| ulv_sdff_1 | SI | hold_rising | fall_constraint | !D&SE | !D&SE | 0 of 100 | 0.00 | 0.1593, 0.8023 | 5 of 81 | 0.50 | 0.02901, 0.0606 | no |
| ulv_sdff_1 | SI | hold_rising | fall_constraint | D&SE | D&SE | 0 of 110 | 0.25 | 0.02678, 0.457 | 25 of 90 | 0.75 | 0.3871, 0.04623 | no |
| ulv_sdff_1 | SI | hold_rising | rise_constraint | !D&SE | !D&SE | 0 of 99 | 0.25 | 0.975, 0.3137 | 12 of 80 | 0.75 | 0.1779, 0.1383 | no |
| ulv_sdff_1 | SI | hold_rising | rise_constraint | D&SE | D&SE | 5 of 144 | 0.75 | 0.975, 0.4578 | 33 of 121 | 1.00 | 0.1779, 0.03598 | yes |
| ulv_sdff_1 | SI | setup_rising | fall_constraint | !D&SE | !D&SE | 120 of 120 | 2.50 | 0.0104, 0.8455 | 98 of 99 | 2.38 | 0.04876, 0.6512 | yes |
| ulv_sdff_1 | SI | setup_rising | fall_constraint | D&SE | D&SE | 0 of 100 | 0.25 | 0.06155, 0.1295 | 4 of 81 | 0.50 | 0.04876, 0.3751 | no |
| ulv_sdff_1 | SI | setup_rising | rise_constraint | !D&SE | !D&SE | 0 of 72 | 0.25 | 0.04729, 0.7574 | 18 of 56 | 1.25 | 0.01629, 0.1779 | no |
| ulv_sdff_1 | SI | setup_rising | rise_constraint | D&SE | D&SE | 72 of 72 | 2.25 | 0.0104, 0.975 | 56 of 56 | 2.50 | 0.01629, 0.8662 | yes |
| ulv_sdff_iso_1 | D | hold_rising | fall_constraint | !SI&!SE | !SI&!SE | 0 of 100 | 0.00 | 0.0367, 0.6297 | 1 of 81 | 0.50 | 0.02355, 0.05727 | no |
| ulv_sdff_iso_1 | D | hold_rising | fall_constraint | SI&!SE | SI&!SE | 0 of 90 | 0.25 | 0.2933, 0.6297 | 24 of 72 | 1.00 | 0.1704, 0.05727 | no |
| ulv_sdff_iso_1 | D | hold_rising | rise_constraint | !SI&!SE | !SI&!SE | 0 of 81 | 0.25 | 0.02218, 0.457 | 0 of 64 | 0.25 | 0.07406, 0.4012 | no |
| ulv_sdff_iso_1 | D | hold_rising | rise_constraint | SI&!SE | SI&!SE | 0 of 63 | 0.00 | 0.0104, 0.2337 | 0 of 48 | 0.00 | 0.03473, 0.8213 | no |
| ulv_sdff_iso_1 | D | setup_rising | fall_constraint | !SI&!SE | !SI&!SE | 54 of 54 | 2.50 | 0.06155, 0.975 | 40 of 40 | 2.37 | 0.1894, 0.9103 | yes |
| ulv_sdff_iso_1 | D | setup_rising | fall_constraint | SI&!SE | SI&!SE | 0 of 100 | 0.00 | 0.06155, 0.716 | 8 of 81 | 1.00 | 0.1894, 0.3751 | no |
| ulv_sdff_iso_1 | D | setup_rising | rise_constraint | !SI&!SE | !SI&!SE | 0 of 72 | 0.25 | 0.04729, 0.457 | 19 of 56 | 1.25 | 0.01629, 0.1779 | no |
| ulv_sdff_iso_1 | D | setup_rising | rise_constraint | SI&!SE | SI&!SE | 80 of 80 | 2.25 | 0.3137, 0.975 | 62 of 63 | 2.50 | 0.01629, 0.8662 | yes |
| ulv_sdff_iso_1 | SE | hold_rising | fall_constraint | !D&SI | !D&SI | 0 of 48 | 0.00 | 0.0104, 0.975 | 0 of 35 | 0.00 | 0.04762, 0.5865 | no |
| ulv_sdff_iso_1 | SE | hold_rising | fall_constraint | D&!SI | D&!SI | 0 of 121 | 0.00 | 0.0104, 0.975 | 0 of 100 | 0.25 | 0.02436, 0.02301 | no |
| ulv_sdff_iso_1 | SE | hold_rising | rise_constraint | !D&SI | !D&SI | 0 of 63 | 0.00 | 0.0104, 0.3453 | 0 of 48 | 0.00 | 0.01629, 0.2895 | no |
| ulv_sdff_iso_1 | SE | hold_rising | rise_constraint | D&!SI | D&!SI | 0 of 90 | 0.00 | 0.02218, 0.0104 | 0 of 72 | 0.00 | 0.01629, 0.2895 | no |
| ulv_sdff_iso_1 | SE | setup_rising | fall_constraint | !D&SI | !D&SI | 46 of 63 | 1.00 | 0.0104, 0.1593 | 32 of 48 | 1.25 | 0.02745, 0.08483 | yes |
| ulv_sdff_iso_1 | SE | setup_rising | fall_constraint | D&!SI | D&!SI | 100 of 100 | 1.75 | 0.4578, 0.975 | 69 of 81 | 2.00 | 0.1894, 0.1779 | yes |
| ulv_sdff_iso_1 | SE | setup_rising | rise_constraint | !D&SI | !D&SI | 64 of 72 | 0.75 | 0.0104, 0.7574 | 44 of 56 | 1.25 | 0.01629, 0.1779 | yes |
| ulv_sdff_iso_1 | SE | setup_rising | rise_constraint | D&!SI | D&!SI | 140 of 140 | 1.25 | 0.0104, 0.975 | 116 of 117 | 1.75 | 0.01629, 0.1779 | yes |
| ulv_sdff_iso_1 | SI | hold_rising | fall_constraint | !D&SE | !D&SE | 0 of 100 | 0.00 | 0.0104, 0.8023 | 1 of 81 | 0.50 | 0.02355, 0.02901 | no |
| ulv_sdff_iso_1 | SI | hold_rising | fall_constraint | D&SE | D&SE | 0 of 100 | 0.25 | 0.06894, 0.975 | 24 of 81 | 1.00 | 0.3751, 0.02901 | no |
| ulv_sdff_iso_1 | SI | hold_rising | rise_constraint | !D&SE | !D&SE | 0 of 72 | 0.25 | 0.215, 0.1221 | 0 of 56 | 0.25 | 0.07406, 0.6728 | no |
| ulv_sdff_iso_1 | SI | hold_rising | rise_constraint | D&SE | D&SE | 0 of 63 | 0.00 | 0.0104, 0.457 | 0 of 48 | 0.00 | 0.01629, 0.4012 | no |
| ulv_sdff_iso_1 | SI | setup_rising | fall_constraint | !D&SE | !D&SE | 54 of 54 | 2.50 | 0.06155, 0.975 | 40 of 40 | 2.38 | 0.1894, 0.9103 | yes |
| ulv_sdff_iso_1 | SI | setup_rising | fall_constraint | D&SE | D&SE | 0 of 100 | 0.12 | 0.6681, 0.975 | 9 of 81 | 0.75 | 0.1383, 0.3751 | no |
| ulv_sdff_iso_1 | SI | setup_rising | rise_constraint | !D&SE | !D&SE | 0 of 81 | 0.25 | 0.0104, 0.5883 | 11 of 64 | 0.75 | 0.01629, 0.2895 | no |
| ulv_sdff_iso_1 | SI | setup_rising | rise_constraint | D&SE | D&SE | 80 of 80 | 2.00 | 0.215, 0.975 | 62 of 63 | 2.50 | 0.01629, 0.8662 | yes |
