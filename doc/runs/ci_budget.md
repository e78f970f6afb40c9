# The sign-off's run time against its budget

The sign-off aims at 35 minutes on 8 cores before the model (the section "Corners and run-time
budget" of the architecture). It is not met. This record keeps the three attempts made on it, what
each won, and why the budget is out of reach with the runs that the locked rows and the review ask
for, at the cost of one whole-modulator run today.

## What one run costs

- A `mod_dc` run (308 clocks, extracted first integrator) at the deck's own tolerances took 10.9
  CPU-minutes at tt and 16.4 at ff_cold with at most 3 runs at once (`make numerics`, commit
  b9bb789). The 16 `mod_dc` runs of the clean-clone CI of 8fc74f4 took 196 CPU-minutes.
- Runs that share the machine cost more each. `scripts/core_share.sh` ran the stage2 deck at tt of
  the CI of 8fc74f4 as 1, 4, 8 and 16 copies at once, at commit e6fa612 with nothing else heavy
  running: 68.6, 72.9, 75.7 and 91.3 CPU-seconds a copy, and 8 copies ended in 90 s of wall time,
  16 in 198 s. So a run costs about 1.1 times its CPU alone with 8 at once and 1.33 times with 16,
  and the three configurations side by side (up to 16 runs) lose about a fifth of the machine
  against 8 runs at once.

## The floor set by the runs that must stay

Whole-modulator runs in CI are those of the locked rows (9), the 5 mismatch samples and the 2 worst
input common-mode runs: 16 `mod_dc` runs, 196 CPU-minutes as CI counted them, which is 24.5 minutes
of 8 cores with no core ever idle. The 16 `stage1` runs that hold the leak row at every corner and
on the mismatch samples run at the reference's tolerances, and the 33 `ota_ac` runs hold the locked
OTA rows at 11 corners and three input common modes. Before this record's third attempt those two
took 119 and 115 CPU-minutes, another 29 minutes of 8 cores. Any time-step option that would cut the
`mod_dc` runs moves the DC code, leak1 or c further from the reference than the bounds allow.

## Attempts

### 1. Runs out of CI (commit 8fc74f4)

The input common-mode ends kept only the worst run of each figure, the full DC window at ss_hot and
ff_cold became `make sweep`, and the crossings run the short `mod_short` in place of `mod_dc`. The
clean-clone CI took 71.3 minutes and 527 CPU-minutes (doc/runs/ci_cpu.md), with the lock's three
corners and two more crossings than the run before it, which had taken 52 minutes.

### 2. Time-step options on whole-modulator runs

- trtol 14, trtol 10, bypass, trtol 14 with bypass and chgtol 1e-13 were each run at tt and ff_cold
  against reference runs at reltol 1e-4 and trtol 3.5 (`make numerics`, commit b9bb789,
  doc/runs/numerics.md). They cut 1 to 45% of the CPU time, and none kept the code within 0.02 %FS,
  leak1 within 1e-4 and c within 1e-3 of the reference.
- Gear integration (`.option method=gear`) was run once on `mod_short` at ss_hot, +0.5 FS, beside the
  same deck with the trapezoidal rule, at commit 2f641c7: 208 CPU-seconds against 146. It is slower,
  so it was not judged against the reference.

### 3. The benches that are not whole-modulator runs, and the cores (e6fa612 to d67ac3a)

- `stage1` runs 48 clocks in place of 66, fitting 32 clocks from clock 14 in place of 40 from clock
  24. The bias settles within 3.3 us at every corner (bias_startup), 10 clocks. Refitted on the 16
  records of the CI of 8fc74f4, leak1 moves by at most 2.3e-5 and a1 by 2.6e-5
  (doc/runs/stage1_window.md). The 16 runs took 84 CPU-minutes in the CI of 6ed1ffc against 119.
- `ota_ac` took 184 CPU-seconds alone at tt. Its four operating points, which ngspice solves again
  before each ac run and reaches only by gmin stepping, take 37 s each (5765 Newton iterations),
  reading the netlists 14 s and the four sweeps a few seconds. We tried, on the tt deck of the CI
  of 8fc74f4, run by hand with `ngspice -b`:
  - the transient operating point (`optran 0 0 0 100n 10u 0`): 4 s, but it stops with the DC servos
    unsettled, output common mode 0.9 V off, and the bench's own operating-point check refused it
    at tt, ss_cold with INCM 0.8 V and ff_hot with INCM 1.0 V;
  - spice3 gmin stepping with 10 steps, with and without the first Newton run: it failed, and so did
    source stepping after it;
  - the KLU solver: it cannot take the deck's `.nodeset` lines, and without them gmin and source
    stepping failed;
  - a second `op` without `reset`: ngspice starts it again from the junction guesses, and it took as
    long as the first.
  - `.nodeset` on every node at the values of the solved tt point: the operating point took 193
    Newton iterations and 1.4 s at tt, and 22 iterations at ff_hot with INCM 1.0 V, but at ss_cold
    the tt values sent it back to gmin stepping. So only the corner's own solution makes a good
    start, and a deck can't take one found at run time: neither `reset` nor `mc_source` reads an
    included file again, which we checked on a two-resistor deck. A command bench that solves the
    point once and writes the nodesets for a second ngspice run would cut a run to about 75 s, but
    it would take the locked OTA rows off the checks that signoff makes of a deck's log.
  None is kept, so `ota_ac` is unchanged.
- `make signoff` gives `signoff run` a share of the cores for each configuration (`-j`). Before,
  each configuration took every core, and up to 16 runs shared 8.
  - With 5 in 8 to `jurma`, 3 to `crossed` and 1 to `first_integrator`, the clean-clone CI of
    6ed1ffc (with the shorter `stage1`) took 65.1 minutes and 446 CPU-minutes, against 71.3 and
    527. `crossed` ended after 49 minutes and `jurma` after 60: its CPU time was 300 minutes to
    `crossed`'s 140, and its `mod_dc` run for the lowest summing node at INCM 1.0 V started only
    after 48 minutes, because its row stood after the block benches' rows.
  - That row now stands beside the other input common-mode run.
  - With 6 in 8 to `jurma` and 3 in 8 to `crossed`, the clean-clone CI of 1c6c22a took 68.2
    minutes and 473 CPU-minutes. Nine runs shared eight cores, so every `mod_dc` run took 13 to 17
    minutes of wall time against about 11.5, and `crossed` ended after 62 minutes. The share went
    back to 5 and 3 in 8.
  - With 5 and 3 in 8 and the rows in their new order, the clean-clone CI of d67ac3a took 74.4
    minutes and 504 CPU-minutes. Its runs gave the same figures as those of 6ed1ffc to the last
    digit, but each took more CPU time (`mod_dc` 194 CPU-minutes against 181), so the machine's
    speed, not the order, made the difference: run time here moves by about 13% from one run
    to the next.
  - At 5 in 8, `jurma`'s 300 CPU-minutes alone take 60 minutes, while `crossed` ends after about
    49 and leaves its cores idle. A static share can't do better than that without moving work
    between the configurations.

## Where it stands

After the third attempt the best clean-clone CI took 65.1 minutes and 446 CPU-minutes (6ed1ffc),
and the last 74.4 minutes and 504 CPU-minutes (d67ac3a, doc/runs/ci_cpu.md), against 71.3 and 527
before. The budget stays in `signoff/pending` as `ci_budget`, with its best figure. It needs a cheaper whole-modulator
run that still holds the reference, which none of the options above gives.

## With the model

With the model, its mismatch samples, its crossed corners, the agreement runs and the model's fault,
the sign-off aims at 45 minutes on 8 cores. The clean-clone CI of 08271ed took 87.7 minutes and 577
CPU-minutes (doc/runs/ci_cpu.md), against 74.4 and 504 for d67ac3a, whose transistor benches gave the
same figures. The model brought:

| Runs | Count | CPU-minutes of ngspice in CI |
|---|---|---|
| `model` at tt, ss_cold and ff_hot and 10 mismatch samples at tt | 13 | 31 |
| `model` at the 8 corners of `crossed` | 8 | 21 |
| `agreement` (`mod_dc` at +0.5 FS and the model's block runs) at tt, ss_cold and ff_hot | 3 | 37 |
| the fault `sc2_cs2v_unit` (`model` at tt, ss_cold and ff_hot) | 3 | 6 |
| total | 27 | 96 |

The runs in Icarus add about 20 CPU-seconds to each of the 24 `model` runs, some 8 CPU-minutes, and
little to `agreement`, whose model runs 308 clocks.

- The first version of the model bench (CI of c9b96ee, stopped after 48 minutes once its cost was
  seen) took about 4 CPU-minutes a run. Its OTA deck swept OTA1's held output over ±1.2 V in 10 mV
  steps for the swing, and under the sign-off's HSPICE-compatible settings (`ngbehavior=hsa`) every
  point of a DC sweep there starts with gmin stepping, so the deck took 100 to 150 s against 10 s
  without those settings. The sweep now covers only the two ends in 50 mV steps (27 s), and the
  comparator deck searches from one side only (16 s), since both sides found the same threshold
  within 0.125 mV on all 30 samples of `comparator_offset`.
- One model run is meant to take at most 3 CPU-minutes. At tt it took 2.6 alone on a quiet
  machine. In CI its ngspice runs took 2.2 to 2.7 CPU-minutes at tt, ss_cold, ff_hot and the
  mismatch samples and 2.1 to 2.7 at six of the crossed corners, and Icarus about 0.35 more, so up
  to 3.1. At ff_cold and sf_cold it misses: 3.7 and 3.1 CPU-minutes of ngspice in CI, and 4.1 and
  3.7 CPU-minutes in all alone on a quiet machine, the whole-modulator stage run 166 s of ff_cold's
  against 81 s at tt. This stays open in `signoff/pending` as `model_run_budget`.
- `jurma` took 387 CPU-minutes of ngspice on its 5 cores and `crossed` 167 on its 3, so `jurma`
  alone needs 77 minutes and sets the wall time, while `crossed` ended after about 60.
- On 2 cores we estimate about 4.8 hours (577 CPU-minutes over 2 cores). It was not run.

The budget with the model is missed by the same margin as before it: the 16 `mod_dc` runs and the 3
`mod_dc` runs of `agreement` cost 218 CPU-minutes, 27 minutes of 8 cores with no core idle, before
any other bench.
