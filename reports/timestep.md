# Time-step halving test

For each deck kind we halve the absolute maximum step from half the first guess of CLK-to-Q until the figure moves by less than a tenth of its bound when the step is halved once more. The bounds are 5% or 2 ps for delay and transition, 3 ps for setup, and a factor of 1.35 for energy. The coarser step of the first settled pair is written to decks/timestep.toml.

## tt_025C_1v80

Run `python -m ifclockstudy timestep --corner tt_025C_1v80 --cells ulv_sdff_1` at commit 7c80503b2693+changes, on ulv_sdff_1, seed none, no random draw.

| deck kind | step (ps) | figures (ps, or fJ for energy) | moved by at half the step | settled |
|---|---|---|---|---|
| delay | 75 (chosen) | delay_rise_fast 149.887, transition_rise_fast 26.292, delay_fall_fast 140.327, transition_fall_fast 29.290, delay_rise_slow 914.200, transition_rise_slow 974.356, delay_fall_slow 587.001, transition_fall_slow 366.882 | 0.004, 0.003, 0.014, 0.006, 0.130, 0.920, 0.013, 0.102 | yes |
| delay | 37.5 | delay_rise_fast 149.884, transition_rise_fast 26.295, delay_fall_fast 140.313, transition_fall_fast 29.296, delay_rise_slow 914.071, transition_rise_slow 973.436, delay_fall_slow 586.989, transition_fall_slow 366.984 | 0.004, 0.000, 0.017, 0.002, 0.040, 0.328, 0.225, 0.540 | yes |
| delay | 18.75 | delay_rise_fast 149.887, transition_rise_fast 26.295, delay_fall_fast 140.330, transition_fall_fast 29.298, delay_rise_slow 914.031, transition_rise_slow 973.108, delay_fall_slow 586.764, transition_fall_slow 366.444 | 0.004, 0.003, 0.004, 0.003, 0.050, 0.061, 0.065, 0.441 | yes |
| delay | 9.375 | delay_rise_fast 149.883, transition_rise_fast 26.292, delay_fall_fast 140.326, transition_fall_fast 29.295, delay_rise_slow 914.081, transition_rise_slow 973.047, delay_fall_slow 586.698, transition_fall_slow 366.004 | 0.005, 0.003, 0.000, 0.002, 0.029, 0.015, 0.039, 0.074 | yes |
| delay | 4.688 | delay_rise_fast 149.888, transition_rise_fast 26.294, delay_fall_fast 140.326, transition_fall_fast 29.293, delay_rise_slow 914.110, transition_rise_slow 973.032, delay_fall_slow 586.660, transition_fall_slow 365.930 | 0.035, 0.021, 0.009, 0.034, 0.010, 0.005, 0.020, 0.030 | yes |
| delay | 2.344 | delay_rise_fast 149.853, transition_rise_fast 26.274, delay_fall_fast 140.317, transition_fall_fast 29.259, delay_rise_slow 914.120, transition_rise_slow 973.027, delay_fall_slow 586.640, transition_fall_slow 365.900 | 0.033, 0.060, 0.041, 0.035, 0.020, 0.001, 0.016, 0.007 | yes |
| delay | 1.172 | delay_rise_fast 149.820, transition_rise_fast 26.214, delay_fall_fast 140.358, transition_fall_fast 29.224, delay_rise_slow 914.100, transition_rise_slow 973.026, delay_fall_slow 586.623, transition_fall_slow 365.893 | 0.010, 0.026, 0.006, 0.012, 0.006, 0.001, 0.038, 0.003 | yes |
| delay | 0.5859 | delay_rise_fast 149.810, transition_rise_fast 26.188, delay_fall_fast 140.364, transition_fall_fast 29.212, delay_rise_slow 914.094, transition_rise_slow 973.025, delay_fall_slow 586.586, transition_fall_slow 365.890 | last step | no |
| constraint | 75 (chosen) | setup_D_rise_fast 70.831, setup_D_rise_slow 200.979 | 0.007, 0.010 | yes |
| constraint | 37.5 | setup_D_rise_fast 70.824, setup_D_rise_slow 200.969 | 0.004, 0.125 | yes |
| constraint | 18.75 | setup_D_rise_fast 70.820, setup_D_rise_slow 201.094 | 0.005, 0.030 | yes |
| constraint | 9.375 | setup_D_rise_fast 70.825, setup_D_rise_slow 201.124 | 0.003, 0.007 | yes |
| constraint | 4.688 | setup_D_rise_fast 70.828, setup_D_rise_slow 201.117 | 0.003, 0.074 | yes |
| constraint | 2.344 | setup_D_rise_fast 70.825, setup_D_rise_slow 201.043 | 0.009, 0.044 | yes |
| constraint | 1.172 | setup_D_rise_fast 70.834, setup_D_rise_slow 201.087 | 0.001, 0.027 | yes |
| constraint | 0.5859 | setup_D_rise_fast 70.833, setup_D_rise_slow 201.114 | last step | no |
| power | 75 (chosen) | energy_D_rise_fast 8.161, energy_D_rise_slow 8.835 | 0.001, 0.003 | yes |
| power | 37.5 | energy_D_rise_fast 8.160, energy_D_rise_slow 8.833 | 0.001, 0.004 | yes |
| power | 18.75 | energy_D_rise_fast 8.161, energy_D_rise_slow 8.829 | 0.002, 0.004 | yes |
| power | 9.375 | energy_D_rise_fast 8.163, energy_D_rise_slow 8.833 | 0.005, 0.004 | yes |
| power | 4.688 | energy_D_rise_fast 8.168, energy_D_rise_slow 8.837 | 0.002, 0.005 | yes |
| power | 2.344 | energy_D_rise_fast 8.170, energy_D_rise_slow 8.842 | 0.004, 0.002 | yes |
| power | 1.172 | energy_D_rise_fast 8.175, energy_D_rise_slow 8.843 | 0.003, 0.000 | yes |
| power | 0.5859 | energy_D_rise_fast 8.178, energy_D_rise_slow 8.844 | last step | no |
