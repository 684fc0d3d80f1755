# Constraint searches in one session against one process per transient

We ran one row of the committed ulv_sdff_1 D setup_rising rise_constraint table at tt_025C_1v80, at its first related_pin_transition and every constrained_pin_transition, in both side states, two ways in one run. In session is the engine's deck, one ngspice process per side state that loads the models once and runs every capture of the row. One process per transient runs the same search step for step from Python, and each capture is a new ngspice process that loads the models again, as characterisers built on PySpice run. Core-seconds are the user and system time that the kernel charged to the ngspice processes.

| way | searches | ngspice processes | transients per search | core-seconds per search | core-seconds per transient |
|---|---|---|---|---|---|
| in session | 14 | 2 | 5.14 | 0.84 | 0.163 |
| one process per transient | 14 | 72 | 5.14 | 20.35 | 3.956 |

One process per transient took 24.2 times the core-seconds of the session. The two ways found setup times that differ by at most 0.000 ps over the 14 searches. Each session here loads the models once for 7 searches, so a deck with more searches shares that load more widely.

## Run

- `python bench/constraint_sessions.py --report reports/benchmark.md` at commit add786c17ec7, ngspice-45, no random draw, 4 processes at a time on 8 cores.
