# CPU time of the clean-clone CI run, by bench

The clean-clone `.ci/run` of commit d67ac3a on this 8-core machine, with nothing else running and an
empty HOME, took 74.4 minutes of wall time and 504 CPU-minutes (user 501.2, system 2.3), as
`/usr/bin/time` counted every process it started. `make signoff` gave `jurma` 5 cores, `crossed` 3
and `first_integrator` 1. The table is the CPU time of each ngspice process, read from /proc every
3 s while the run went on and summed by configuration and bench by `scripts/ci_cpu.py`; runs
shorter than 3 s (bias_startup, vcmi_loop and the bias fault) show as about 0.

The same benches on 6ed1ffc, whose only difference was the order of two rows, took 65.1 minutes
and 446 CPU-minutes (438 of them ngspice's), and the runs gave the same figures to the last digit.
So this machine's run time moves by about 13% from one run to the next; doc/runs/ci_budget.md
keeps all three runs of this issue.

| Configuration | Bench | Runs | CPU min | Longest run, min |
|---|---|---|---|---|
| jurma | mod_dc | 16 | 194.3 | 13.1 |
| crossed | ota_ac | 24 | 77.7 | 5.4 |
| jurma | stage1 | 8 | 50.7 | 6.7 |
| crossed | stage1 | 8 | 43.7 | 5.8 |
| jurma | ota_offset | 30 | 35.0 | 1.3 |
| jurma | ota_ac | 9 | 28.5 | 5.4 |
| crossed | mod_short | 4 | 16.3 | 5.2 |
| crossed | stage2 | 8 | 13.9 | 2.9 |
| jurma | comparator_offset | 30 | 10.3 | 0.4 |
| jurma | stage2 | 3 | 4.8 | 1.6 |
| crossed | chopclk | 8 | 4.6 | 0.8 |
| jurma | fault sc2_y1_swapped | 3 | 3.8 | 1.4 |
| jurma | int1_step | 1 | 2.3 | 2.3 |
| crossed | comparator | 8 | 2.0 | 0.3 |
| jurma | chopclk | 3 | 1.6 | 0.6 |
| jurma | fault chopclk_swapped | 3 | 1.3 | 0.5 |
| jurma | fault chopper_clock_stuck | 3 | 1.3 | 0.4 |
| crossed | phases | 8 | 1.1 | 0.2 |
| jurma | comparator | 3 | 0.7 | 0.3 |
| jurma | phases | 3 | 0.4 | 0.1 |
| first_integrator | ota_alone | 3 | 0.2 | 0.1 |
| other | -b build/gmid/ss_cold/sweep.sp  | 1 | 0.2 | 0.2 |
| other | -b build/gmid/tt/sweep.sp  | 1 | 0.1 | 0.1 |
| crossed | bias_startup | 7 | 0.1 | 0.0 |
| crossed | vcmi_loop | 3 | 0.0 | 0.0 |
| jurma | fault bias_startup_gate | 2 | 0.0 | 0.0 |
| jurma | bias_startup | 2 | 0.0 | 0.0 |
| jurma | vcmi_loop | 1 | 0.0 | 0.0 |
| all | | 203 | 494.7 | |
