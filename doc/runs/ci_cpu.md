# CPU time of the clean-clone CI run, by bench

The clean-clone `.ci/run` of commit 08271ed on this 8-core machine, with nothing else running and an
empty HOME, took 87.7 minutes of wall time and 577 CPU-minutes (user 573.5, system 3.0), as
`/usr/bin/time` counted every process it started. `make signoff` gave `jurma` 5 cores, `crossed` 3
and `first_integrator` 1. The table is the CPU time of each ngspice process, read from /proc every
3 s while the run went on and summed by configuration and bench by `scripts/ci_cpu.py`; runs
shorter than 3 s (bias_startup, vcmi_loop and the bias fault) show as about 0. The `model` and
`agreement` benches run their own decks, which are listed under them. Their model runs in Icarus
(`vvp`, about 20 CPU-seconds a model run) and their Python scripts are not in the table.

The transistor benches gave the same figures to the last digit as the runs of 6ed1ffc, 1c6c22a and
d67ac3a (doc/runs/ci_budget.md keeps those).

| Configuration | Bench | Runs | CPU min | Longest run, min |
|---|---|---|---|---|
| jurma | mod_dc | 16 | 187.7 | 12.9 |
| crossed | ota_ac | 24 | 68.0 | 4.8 |
| jurma | stage1 | 8 | 44.6 | 5.9 |
| crossed | stage1 | 8 | 43.5 | 5.9 |
| jurma | ota_offset | 30 | 30.5 | 1.2 |
| jurma | agreement (mod_dc) | 3 | 30.2 | 11.2 |
| jurma | ota_ac | 9 | 26.1 | 4.8 |
| jurma | model (model_stages) | 13 | 22.6 | 1.9 |
| crossed | model (model_stages) | 8 | 15.6 | 2.8 |
| crossed | mod_short | 4 | 15.5 | 5.1 |
| crossed | stage2 | 8 | 13.0 | 2.5 |
| jurma | comparator_offset | 30 | 9.4 | 0.4 |
| jurma | agreement (model_stages) | 3 | 5.2 | 1.9 |
| jurma | model (model_ota) | 13 | 5.0 | 0.5 |
| jurma | fault sc2_cs2v_unit (model_stages) | 3 | 4.5 | 1.6 |
| jurma | stage2 | 3 | 3.9 | 1.4 |
| crossed | chopclk | 8 | 3.6 | 0.7 |
| jurma | model (model_comparators) | 13 | 3.6 | 0.3 |
| crossed | model (model_ota) | 8 | 3.3 | 0.6 |
| jurma | fault sc2_y1_swapped | 3 | 3.1 | 1.3 |
| jurma | int1_step | 1 | 2.3 | 2.3 |
| crossed | model (model_comparators) | 8 | 2.1 | 0.3 |
| crossed | comparator | 8 | 1.7 | 0.3 |
| jurma | chopclk | 3 | 1.4 | 0.5 |
| jurma | fault chopper_clock_stuck | 3 | 1.2 | 0.5 |
| jurma | agreement (model_ota) | 3 | 1.2 | 0.5 |
| jurma | fault chopclk_swapped | 3 | 1.1 | 0.4 |
| jurma | fault sc2_cs2v_unit (model_ota) | 3 | 1.0 | 0.4 |
| crossed | phases | 8 | 0.9 | 0.2 |
| jurma | agreement (model_comparators) | 3 | 0.8 | 0.3 |
| jurma | fault sc2_cs2v_unit (model_comparators) | 3 | 0.7 | 0.3 |
| jurma | comparator | 3 | 0.7 | 0.2 |
| jurma | phases | 3 | 0.4 | 0.1 |
| other | -b build/gmid/ss_cold/sweep.sp | 1 | 0.2 | 0.2 |
| other | -b build/gmid/tt/sweep.sp | 1 | 0.1 | 0.1 |
| first_integrator | ota_alone | 3 | 0.1 | 0.0 |
| crossed | bias_startup | 6 | 0.1 | 0.0 |
| jurma | fault bias_startup_gate | 2 | 0.0 | 0.0 |
| jurma | bias_startup | 3 | 0.0 | 0.0 |
| crossed | vcmi_loop | 3 | 0.0 | 0.0 |
| all | | 286 | 555.0 | |
