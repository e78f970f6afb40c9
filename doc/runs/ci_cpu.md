# CPU time of the clean-clone CI run, by bench

The clean-clone `.ci/run` of commit 8fc74f4 on this 8-core machine, with nothing else running and an
empty HOME, took 71.3 minutes of wall time and 527 CPU-minutes (user 524.1, system 2.6), as
`/usr/bin/time` counted every process it started. The table is the CPU time of each ngspice process,
read from /proc every 3 s while the run went on and summed by configuration and bench; runs shorter
than 3 s (bias_startup, vcmi_loop and the bias fault) show as about 0. The three configurations ran
side by side, with up to 16 ngspice processes on the 8 cores, so each run's CPU time is about twice
what it takes alone (a `mod_dc` run at tt takes 5 to 6 CPU-minutes on a quiet machine,
doc/runs/mod_dc_times.txt).

| Configuration | Bench | Runs | CPU min | Longest run, min |
|---|---|---|---|---|
| jurma | mod_dc | 16 | 196.1 | 13.9 |
| crossed | ota_ac | 24 | 87.8 | 5.9 |
| crossed | stage1 | 8 | 64.5 | 8.9 |
| jurma | stage1 | 8 | 54.5 | 8.1 |
| jurma | ota_offset | 30 | 28.2 | 1.1 |
| jurma | ota_ac | 9 | 27.0 | 4.6 |
| crossed | mod_short | 4 | 17.6 | 5.5 |
| crossed | stage2 | 8 | 14.5 | 3.1 |
| jurma | comparator_offset | 30 | 7.9 | 0.3 |
| crossed | chopclk | 8 | 4.3 | 0.8 |
| jurma | stage2 | 3 | 3.2 | 1.2 |
| jurma | fault sc2_y1_swapped | 3 | 3.1 | 1.1 |
| jurma | int1_step | 1 | 1.9 | 1.9 |
| crossed | comparator | 8 | 1.8 | 0.3 |
| jurma | chopclk | 3 | 1.2 | 0.5 |
| crossed | phases | 8 | 1.2 | 0.2 |
| jurma | fault chopper_clock_stuck | 3 | 1.2 | 0.4 |
| jurma | fault chopclk_swapped | 3 | 1.1 | 0.4 |
| jurma | comparator | 3 | 0.6 | 0.2 |
| jurma | phases | 3 | 0.3 | 0.1 |
| first_integrator | ota_alone | 3 | 0.2 | 0.1 |
| other | -b build/gmid/tt/sweep.sp  | 1 | 0.2 | 0.2 |
| crossed | bias_startup | 12 | 0.1 | 0.0 |
| other | -b build/gmid/ss_cold/sweep.sp  | 1 | 0.1 | 0.1 |
| jurma | bias_startup | 4 | 0.1 | 0.0 |
| crossed | vcmi_loop | 4 | 0.0 | 0.0 |
| jurma | fault bias_startup_gate | 2 | 0.0 | 0.0 |
| jurma | vcmi_loop | 1 | 0.0 | 0.0 |
| all | | 211 | 518.5 | |
