# Time-step halving test

For each deck kind we halve the absolute maximum step from half the CLK-to-Q that the probe measures until the figure moves by less than a tenth of its bound when the step is halved once more. The bounds are 5% or 2 ps for delay and transition, 3 ps for setup, and a factor of 1.35 for energy. Each setup search is repeated 6 times with its edges shifted by a further 1/6 of the step, and a constraint step settles only where three standard deviations of the repeats lie under 1.5 ps. A section whose table has no column for the repeats was run before they were added, and its figures come from one search each. The coarser step of the first settled pair is written to decks/timestep.toml.

## ss_n40C_1v28

Run `python -m ifclockstudy timestep --corner ss_n40C_1v28 --cells sky130_fd_sc_hd__dfxtp_1` at commit c3606cf09b5d+changes, on sky130_fd_sc_hd__dfxtp_1, seed none, no random draw.

| deck kind | step (ps) | figures (ps, or fJ for energy) | moved by at half the step | settled |
|---|---|---|---|---|
| delay | 750 (chosen) | delay_rise_fast 1665.091, transition_rise_fast 141.529, delay_fall_fast 1839.700, transition_fall_fast 70.421, delay_rise_slow 8375.715, transition_rise_slow 3409.646, delay_fall_slow 6493.802, transition_fall_slow 465.559 | 0.056, 0.073, 0.028, 0.002, 1.382, 0.050, 0.045, 0.005 | yes |
| delay | 375 | delay_rise_fast 1665.035, transition_rise_fast 141.456, delay_fall_fast 1839.672, transition_fall_fast 70.423, delay_rise_slow 8374.333, transition_rise_slow 3409.596, delay_fall_slow 6493.847, transition_fall_slow 465.564 | 0.010, 0.034, 0.013, 0.058, 0.739, 2.078, 0.269, 0.025 | yes |
| delay | 187.5 | delay_rise_fast 1665.045, transition_rise_fast 141.490, delay_fall_fast 1839.685, transition_fall_fast 70.365, delay_rise_slow 8373.594, transition_rise_slow 3407.518, delay_fall_slow 6494.116, transition_fall_slow 465.539 | 0.010, 0.001, 0.003, 0.059, 1.061, 0.298, 1.435, 0.124 | yes |
| delay | 93.75 | delay_rise_fast 1665.035, transition_rise_fast 141.489, delay_fall_fast 1839.682, transition_fall_fast 70.424, delay_rise_slow 8374.655, transition_rise_slow 3407.220, delay_fall_slow 6495.551, transition_fall_slow 465.415 | 0.023, 0.004, 0.018, 0.000, 0.120, 0.064, 0.363, 0.232 | yes |
| delay | 46.88 | delay_rise_fast 1665.058, transition_rise_fast 141.485, delay_fall_fast 1839.664, transition_fall_fast 70.424, delay_rise_slow 8374.775, transition_rise_slow 3407.284, delay_fall_slow 6495.914, transition_fall_slow 465.647 | 0.100, 0.005, 0.008, 0.005, 0.270, 0.029, 0.046, 0.759 | yes |
| delay | 23.44 | delay_rise_fast 1664.958, transition_rise_fast 141.490, delay_fall_fast 1839.656, transition_fall_fast 70.419, delay_rise_slow 8374.505, transition_rise_slow 3407.313, delay_fall_slow 6495.868, transition_fall_slow 464.888 | 0.043, 0.019, 0.147, 0.000, 0.135, 0.014, 0.401, 0.159 | yes |
| delay | 11.72 | delay_rise_fast 1664.915, transition_rise_fast 141.509, delay_fall_fast 1839.803, transition_fall_fast 70.419, delay_rise_slow 8374.640, transition_rise_slow 3407.327, delay_fall_slow 6495.467, transition_fall_slow 464.729 | 0.321, 0.143, 0.038, 0.080, 0.053, 0.009, 0.004, 0.098 | yes |
| delay | 5.859 | delay_rise_fast 1665.236, transition_rise_fast 141.367, delay_fall_fast 1839.841, transition_fall_fast 70.339, delay_rise_slow 8374.693, transition_rise_slow 3407.336, delay_fall_slow 6495.463, transition_fall_slow 464.631 | last step | no |
| constraint | 750 (chosen) | setup_D_rise_fast 514.207, setup_D_rise_slow 1615.253 | 0.023, 0.196 | yes |
| constraint | 375 | setup_D_rise_fast 514.231, setup_D_rise_slow 1615.058 | 0.018, 0.200 | yes |
| constraint | 187.5 | setup_D_rise_fast 514.213, setup_D_rise_slow 1615.258 | 0.016, 0.007 | yes |
| constraint | 93.75 | setup_D_rise_fast 514.197, setup_D_rise_slow 1615.250 | 0.041, 0.400 | no |
| constraint | 46.88 | setup_D_rise_fast 514.156, setup_D_rise_slow 1614.850 | 0.280, 0.404 | no |
| constraint | 23.44 | setup_D_rise_fast 514.436, setup_D_rise_slow 1614.446 | 0.069, 0.155 | yes |
| constraint | 11.72 | setup_D_rise_fast 514.367, setup_D_rise_slow 1614.601 | 0.270, 0.151 | yes |
| constraint | 5.859 | setup_D_rise_fast 514.637, setup_D_rise_slow 1614.752 | last step | no |
| power | 750 (chosen) | energy_D_rise_fast 6.425, energy_D_rise_slow 6.199 | 0.000, 0.001 | yes |
| power | 375 | energy_D_rise_fast 6.425, energy_D_rise_slow 6.199 | 0.000, 0.001 | yes |
| power | 187.5 | energy_D_rise_fast 6.425, energy_D_rise_slow 6.200 | 0.000, 0.006 | yes |
| power | 93.75 | energy_D_rise_fast 6.425, energy_D_rise_slow 6.206 | 0.000, 0.002 | yes |
| power | 46.88 | energy_D_rise_fast 6.425, energy_D_rise_slow 6.208 | 0.001, 0.003 | yes |
| power | 23.44 | energy_D_rise_fast 6.426, energy_D_rise_slow 6.211 | 0.004, 0.004 | yes |
| power | 11.72 | energy_D_rise_fast 6.430, energy_D_rise_slow 6.215 | 0.004, 0.001 | yes |
| power | 5.859 | energy_D_rise_fast 6.434, energy_D_rise_slow 6.216 | last step | no |

## tt_025C_0v60

Run `python -m ifclockstudy timestep --corner tt_025C_0v60 --cells ulv_sdff_1` at commit e23ddd858b94, on ulv_sdff_1, seed none, no random draw. The probe's CLK-to-Q was 110,225 ps.

| deck kind | step (ps) | figures (ps, or fJ for energy) | moved by at half the step | three standard deviations of the repeats (ps) | settled |
|---|---|---|---|---|---|
| delay | 5.511e+04 (chosen) | delay_rise_fast 125456.400, transition_rise_fast 17738.850, delay_fall_fast 81837.850, transition_fall_fast 12140.570, delay_rise_slow 820509.100, transition_rise_slow 271939.300, delay_fall_slow 765894.000, transition_fall_slow 300429.600 | 0.300, 21.120, 3.100, 7.360, 395.200, 343.700, 182.200, 839.000 | not run | yes |
| delay | 2.756e+04 | delay_rise_fast 125456.100, transition_rise_fast 17717.730, delay_fall_fast 81840.950, transition_fall_fast 12133.210, delay_rise_slow 820113.900, transition_rise_slow 271595.600, delay_fall_slow 765711.800, transition_fall_slow 301268.600 | 29.000, 31.920, 9.080, 7.050, 452.600, 78.600, 378.800, 82.100 | not run | yes |
| delay | 1.378e+04 | delay_rise_fast 125427.100, transition_rise_fast 17749.650, delay_fall_fast 81831.870, transition_fall_fast 12140.260, delay_rise_slow 820566.500, transition_rise_slow 271517.000, delay_fall_slow 766090.600, transition_fall_slow 301350.700 | 10.900, 33.360, 8.750, 0.150, 84.200, 6.300, 124.700, 76.700 | not run | yes |
| delay | 6889 | delay_rise_fast 125438.000, transition_rise_fast 17783.010, delay_fall_fast 81840.620, transition_fall_fast 12140.410, delay_rise_slow 820650.700, transition_rise_slow 271510.700, delay_fall_slow 766215.300, transition_fall_slow 301427.400 | 30.900, 56.780, 5.130, 0.380, 150.300, 13.000, 66.600, 9.300 | not run | yes |
| delay | 3445 | delay_rise_fast 125468.900, transition_rise_fast 17726.230, delay_fall_fast 81835.490, transition_fall_fast 12140.790, delay_rise_slow 820801.000, transition_rise_slow 271523.700, delay_fall_slow 766281.900, transition_fall_slow 301436.700 | 54.400, 108.220, 13.970, 4.780, 104.200, 2.000, 11.000, 7.500 | not run | no |
| delay | 1722 | delay_rise_fast 125523.300, transition_rise_fast 17618.010, delay_fall_fast 81849.460, transition_fall_fast 12136.010, delay_rise_slow 820905.200, transition_rise_slow 271525.700, delay_fall_slow 766292.900, transition_fall_slow 301444.200 | 137.800, 75.650, 54.610, 59.870, 10.900, 0.800, 28.300, 0.700 | not run | yes |
| delay | 861.1 | delay_rise_fast 125661.100, transition_rise_fast 17542.360, delay_fall_fast 81904.070, transition_fall_fast 12076.140, delay_rise_slow 820916.100, transition_rise_slow 271526.500, delay_fall_slow 766264.600, transition_fall_slow 301444.900 | 40.500, 10.590, 35.020, 20.310, 37.900, 0.300, 9.300, 0.200 | not run | yes |
| delay | 430.6 | delay_rise_fast 125701.600, transition_rise_fast 17531.770, delay_fall_fast 81939.090, transition_fall_fast 12055.830, delay_rise_slow 820878.200, transition_rise_slow 271526.800, delay_fall_slow 766255.300, transition_fall_slow 301445.100 | 14.800, 7.610, 6.210, 4.070, 6.500, 0.100, 14.000, 0.100 | not run | yes |
| delay | 215.3 | delay_rise_fast 125716.400, transition_rise_fast 17539.380, delay_fall_fast 81945.300, transition_fall_fast 12051.760, delay_rise_slow 820871.700, transition_rise_slow 271526.900, delay_fall_slow 766241.300, transition_fall_slow 301445.200 | last step | not run | no |
| constraint | 5.511e+04 | setup_D_rise_fast 78971.716, setup_D_rise_slow 248862.021 | 55.335, 258.152 | fast 36.876, slow 59.749 | no |
| constraint | 2.756e+04 | setup_D_rise_fast 79027.050, setup_D_rise_slow 249120.172 | 50.888, 372.816 | fast 53.230, slow 36.921 | no |
| constraint | 1.378e+04 | setup_D_rise_fast 78976.162, setup_D_rise_slow 249492.988 | 24.913, 151.277 | fast 78.266, slow 52.404 | no |
| constraint | 6889 | setup_D_rise_fast 79001.076, setup_D_rise_slow 249341.711 | 2.607, 90.423 | fast 26.650, slow 16.225 | no |
| constraint | 3445 | setup_D_rise_fast 79003.682, setup_D_rise_slow 249432.134 | 51.403, 164.091 | fast 53.877, slow 1.903 | no |
| constraint | 1722 | setup_D_rise_fast 79055.086, setup_D_rise_slow 249596.225 | 1.671, 13.529 | fast 26.932, slow 0.017 | no |
| constraint | 861.1 | setup_D_rise_fast 79056.757, setup_D_rise_slow 249609.754 | 36.298, 14.685 | fast 2.057, slow 0.042 | no |
| constraint | 430.6 (chosen) | setup_D_rise_fast 79020.460, setup_D_rise_slow 249624.439 | 8.483, 10.144 | fast 0.716, slow 0.043 | no |
| constraint | 215.3 | setup_D_rise_fast 79011.976, setup_D_rise_slow 249614.295 | last step | fast 1.798, slow 0.046 | no |
| power | 5.511e+04 (chosen) | energy_D_rise_fast 0.734, energy_D_rise_slow 0.708 | 0.000, 0.000 | not run | yes |
| power | 2.756e+04 | energy_D_rise_fast 0.734, energy_D_rise_slow 0.708 | 0.000, 0.002 | not run | yes |
| power | 1.378e+04 | energy_D_rise_fast 0.734, energy_D_rise_slow 0.710 | 0.000, 0.000 | not run | yes |
| power | 6889 | energy_D_rise_fast 0.734, energy_D_rise_slow 0.710 | 0.000, 0.001 | not run | yes |
| power | 3445 | energy_D_rise_fast 0.734, energy_D_rise_slow 0.711 | 0.001, 0.001 | not run | yes |
| power | 1722 | energy_D_rise_fast 0.735, energy_D_rise_slow 0.712 | 0.001, 0.001 | not run | yes |
| power | 861.1 | energy_D_rise_fast 0.736, energy_D_rise_slow 0.712 | 0.001, 0.000 | not run | yes |
| power | 430.6 | energy_D_rise_fast 0.737, energy_D_rise_slow 0.712 | 0.000, 0.000 | not run | yes |
| power | 215.3 | energy_D_rise_fast 0.737, energy_D_rise_slow 0.712 | last step | not run | no |

The constraint figures settled at no step. The chosen step is the first of the halving whose repeats lie within 1.5 ps, and there a figure still moves by 10.1 ps when the step is halved, against a tenth of the bound. This stands unmet on signoff/pending.

## tt_025C_1v80

Run `python -m ifclockstudy timestep --corner tt_025C_1v80 --cells ulv_sdff_1` at commit c3606cf09b5d+changes, on ulv_sdff_1, seed none, no random draw.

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
| constraint | 75 (chosen) | setup_D_rise_fast 70.830, setup_D_rise_slow 200.977 | 0.005, 0.009 | yes |
| constraint | 37.5 | setup_D_rise_fast 70.825, setup_D_rise_slow 200.969 | 0.004, 0.125 | yes |
| constraint | 18.75 | setup_D_rise_fast 70.821, setup_D_rise_slow 201.094 | 0.004, 0.030 | yes |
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
