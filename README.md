# JURMA

JURMA is a column-parallel sigma-delta modulator macro for infrared focal-plane readout, built in
SKY130 and sitting at the foot of each column after the pixel's capacitive transimpedance
amplifier (CTIA). It is a cascaded 1-1 MASH of two fully differential switched-capacitor
integrators at 3 MHz with single-bit quantizers, an oversampling ratio of 64 and a 23.4 kHz band.
The second stage digitises the first stage's quantization error, and a digital combiner cancels
that error with a coefficient set by a 5-bit trim pin spanning 0.90 to 1.10 of nominal.

```
            VREFP VREFN VCM                       VREFP VREFN
               |                                       |
 INP ---+   +--------+   +------+  V1   +--------+   +------+  V2   +------+
        +---| sc1    |---| ota  |---+---| sc2    |---| ota  |-------| cmp  |--- Y2
 INN ---+   | Cs1,Ci1|   | CMFB |   |   | Cs2v,  |   | CMFB |       +------+
            | DAC1   |   +------+   |   | Cs2y,  |   +------+
            +--------+              |   | DAC2   |
                 ^       +------+   |   +--------+
                 +-- Y1 -| cmp  |---+        ^
                         +------+-- Y1 ------+
 OTA1 sits inside jurma_chop, which swaps its inputs and outputs at every falling edge of P1;
 CMP1 is clocked from P1D, so that its reset comes after the swap
 PHI1, PHI2 --> jurma_phases --> early, late and inverted phases for every switch
 jurma_bias (beta multiplier, start-up) --> OTA reference currents, VCMI
 Y1, Y2 --> combiner, g = round(1024 (0.90 + 0.20 code/31)) / 1024 --> windowed DC code
```

## Results

The first integrator (`jurma_ota`, used by both stages, OTA1's chopper `jurma_chop` and
`jurma_sc1`) is drawn by the scripts in `layout/`. It has no DRC error in the kit's KLayout deck or
Magic's rules, and matches its schematic in LVS. Every transistor figure below comes from the
capacitance-extracted netlists of the three drawn cells with the other blocks as schematics
(junction areas and estimated wire loads). Each was taken from the clean-clone `.ci/run` of
commit d67ac3a, which ran `signoff run` on `signoff/jurma.toml` (the locked corners tt, ss_cold
and ff_hot) and `signoff/crossed.toml` (ss_hot, ff_cold and six crossings). The runs of 6ed1ffc and
1c6c22a gave the same figures to the last digit. The SNDR and noise rows are from the model, in the
section after the next.

| Figure | tt | Worst over the corners | Limit | Bench |
|---|---|---|---|---|
| Windowed DC code error at -0.5, 0, +0.5 FS | +0.012, 0.000, +0.000 %FS | +0.024 %FS (ff_hot, 0 FS); +0.037 %FS (ss_cold, INCM 0.8 V, -0.5 FS) | within ±0.5 %FS | `mod_dc` |
| DC code error at 0 FS, five mismatch samples | 0.000 to +0.024 %FS | | within ±0.5 %FS | `mod_dc` |
| Analog power (VDDA, references and VCM) | 447 uW | | at most 550 uW at tt | `mod_dc` |
| Stage-1 leak, 1 - p1, `stage1` at reltol 1e-4 | +2.3e-4 | +4.3e-4 (ff_hot), +4.1e-4 (sf_cold) | within ±6e-4 | `stage1` |
| Stage-1 leak, five mismatch samples | +2.1e-4 to +2.3e-4 | | within ±6e-4 | `stage1` |
| Stage-1 a1 and fit residual | 0.4994, 1.4e-5 FS | 0.4991 (fs_hot), 1.4e-4 FS (fs_hot) | 0.495 to 0.505, 2e-4 FS | `stage1` |
| Stage-1 leak in the whole modulator's fit, ±0.5 FS | +7e-5, +1.2e-4 | +5.6e-4 (ff_hot, +0.5 FS) | within ±1e-3 | `mod_dc`, `mod_short` |
| Code of 1/c from both stage fits | 16 | 16 at every corner | 1 to 30 | `mod_dc`, `mod_short`, `stage2` |
| DC error the stage-1 fit predicts at ss_hot and ff_cold, ±0.5 FS | | +0.022 %FS (ff_cold, -0.5 FS) | within ±0.5 %FS | `mod_short` |
| OTA DC gain into the integrator load, worst of two | 68.0 dB | 61.4 dB (fs_hot, INCM 1.0 V); 64.9 dB (sf_cold) | at least 60 dB | `ota_ac` |
| OTA unity-gain bandwidth, worst of two | 42.9 MHz | 33.1 MHz (ff_hot_lowv, INCM 1.0 V) | at least 25 MHz | `ota_ac` |
| Differential phase margin, worst of four loads | 74.1 deg | 69.6 deg (ss_cold_rclow) | at least 60 deg | `ota_ac` |
| CMFB phase margin, worst of four loads | 70.2 deg | 68.7 deg (ff_hot_lowv) | at least 45 deg | `ota_ac` |
| Summing node, lowest | +0.151 V | +0.003 V (ss_cold, INCM 1.0 V) | at least -0.3 V | `mod_dc` |
| Summing node, highest | 0.703 V | 0.756 V (ss_cold, INCM 0.8 V), 0.770 V in the largest step | at most 0.8 V at ss_cold, 0.95 V at tt, 1.0 V at ff_hot | `mod_dc`, `int1_step` |
| VCMI follower phase margin | 84.9 deg | 84.0 deg (ff_cold) | at least 60 deg | `vcmi_loop` |
| OTA1 offset through its chopper, mean ± 3 sigma of 30 samples | -0.08 to +0.15 mV | | ±2.5 mV | `ota_offset` |
| Comparator offset, mean ± 3 sigma of 30 samples | -23.1 to +21.7 mV | | ±30 mV | `comparator_offset` |
| Chopper: last edge after P1 falls, input switches first on opening and closing | 1.52, 0.17, 0.21 ns | 2.13 ns (ss_cold); 0.13 ns, 0.15 ns (ff_cold) | at most 4 ns; at least 0.1 ns each | `chopclk` |
| Chopper: margins to stage 2's top plate, CMP1's reset and P2 | 0.61, 1.54, 3.36 ns | 0.47 ns (ff_cold), 0.78 ns (ss_cold_rclow), 2.82 ns (ss_cold_rclow) | at least 0.1, 0.5 and 1 ns | `chopclk` |
| Phase non-overlap | 1.65 ns | 1.53 ns (ff_hot_lowv) | at least 1 ns | `phases` |
| Comparator delay, decision errors | 0.96 ns, 0 | 1.37 ns (ss_cold, ss_cold_rclow), 0 | at most 10 ns, none | `comparator` |
| Bias settling after a 1 us supply ramp | 2.6 us | 3.3 us (ff_hot_lowv) | at most 10 us | `bias_startup` |
| Reference current | 10.2 uA | 7.2 uA (ss_cold) | at least 5 uA | `bias_startup` |

The worst column is taken over the three locked corners and, for every bench that runs there, the
eight corners of `signoff/crossed.toml`. The OTA rows there include both ends of the 0.8 to 1.0 V
input common-mode range. `mod_dc` ran at INCM 0.9 V and, for the input common-mode range, at the
worst run of each figure in the sweep (below). The drawn OTA alone, with an ideal 10 uA reference
and 1 pF a side, gives at least 60 dB and 25 MHz at tt, ss_cold and ff_hot
(`signoff/first_integrator.toml`, row `ota_alone_gain`). `doc/jurma_ota_layout.png`,
`doc/jurma_chop_layout.png` and `doc/jurma_sc1_layout.png` show the three cells (`make layout-png`).

OTA1 is chopped to meet its offset budget: its lvt input pair alone gives a sigma of about 1.7 mV,
against the 0.83 mV that 3 sigma of 2.5 mV allows. The chopper swaps OTA1's inputs and outputs as
P1 falls, its input switches opening and closing before its output switches. CMP1 is clocked from
P1D, so that it resets a few ns after the swap. Clocked from P1 as before, its reset kick on V1 and
the summing nodes came just as the input switches opened, and each swap froze a V1-dependent charge
on the input pair's gates, which made stage 1's integrator grow (D2 of the design review).

## Stage 1's leak

leak1 = 1 - p1 is the stage-1 fit's departure from a perfect integrator. A leak of ±6e-4 costs the
MASH under 0.5 dB, and the chopped version's -2e-3 cost 2 to 5 dB. The `stage1` bench runs the whole
modulator at 0.53 FS for 32 fitted clocks at reltol 1e-4 and trtol 3.5, and its fit takes the
chopper's state as a regressor.

| Corner | Before: CMP1 on P1, 2/0.15 input switches | After: `stage1`, CI run of d67ac3a |
|---|---|---|
| tt | -1.98e-3 (`stage1`); -2.0e-3 to -2.2e-3 (`mod_dc`) | +2.3e-4 |
| ss_cold | within -1.2e-3 to -2.6e-3 (`mod_dc`) | +1.8e-4 |
| ff_hot | within -1.2e-3 to -2.6e-3 (`mod_dc`) | +4.3e-4 |
| ss_hot | -1.2e-3 (`mod_dc`) | +1.2e-4 |
| ff_cold | -2.6e-3 (`mod_dc`) | +3.3e-4 |
| ss_cold_rclow, ff_hot_lowv | not run | +1.1e-4, +2.2e-4 |
| sf_cold, sf_hot | not run | +4.1e-4, +2.1e-4 |
| fs_cold, fs_hot | not run | +0.7e-4, +1.7e-4 |
| tt, five mismatch samples | not run | +2.1e-4 to +2.3e-4 |

The "before" column is the version with CMP1 on P1 and the chopper's former 2/0.15 input switches:
its tt value is from `stage1` (doc/runs/stage1_leak_variants.md), and the others are the range of
the `mod_dc` fits of the clean-clone CI run of that version (-0.0012 at ss_hot to -0.0026 at
ff_cold), which were not run on `stage1`. The chopper's input switches are now lvt nfets of 4/0.15,
because the standard 2/0.15 ones measured 7.7 kOhm at the 0.77 V that the largest step lifts the
summing nodes to at ss_cold. The leak grows with their width (8.7e-5 at 2 um, 2.1e-4 at 4 um and
1.55e-3 at 16 um, tt), so the leak row sets their size.

## Resolution from the model

The SNDR and in-band noise rows come from the real-number model `model/jurma_model.sv`, which
updates both stages once a clock with the stage equations that the transistor fits measure. The
`model` bench takes every parameter from block runs at the same corner or mismatch sample, through
the same extracted netlists as the other benches:

| Block run | Deck | What the model takes from it |
|---|---|---|
| whole modulator, 48 clocks at 0.53 FS | `benches/model_stages.sp` | both stage fits: a1, leak1, the chopper's alternating term, stage 1's offset, stage 2's weights on V1, y1 and y2, its leak and offset |
| OTA1 in its integration-phase hold, chopper held in one state | `benches/model_ota.sp` | unity-gain frequency and feedback factor (Tian's method), swing (where the incremental gain has fallen 20 dB), reference current (the slew current is 2.5 times it a side), the input pair's gate capacitance (partition noise), in-band flicker and sampled thermal noise of OTA1 and its chopper (`.noise`, an estimate) |
| CMP1 and CMP2 | `benches/model_comparators.sp` | input offsets |

kT/C of Cs1, Cs2v, Cs2y and Cs2d is taken at the corner's temperature from the netlists' unit
counts, and the chopper's partition noise is kT C_s a side at each swap, C_s being the pair's gate
capacitance in series with Cs1 and Ci1. Every noise source is a seeded Gaussian sequence. The
chopper moves OTA1's flicker to fs/2, and no residual in band is assumed. Stage 2's settling stays
in its fitted weights, and its swing is taken as OTA1's. Each block deck draws its own mismatch from
the sample's seed, so one model sample combines three independent draws of the devices.

The bench then runs the trim procedure (`jurma/trim.py`) on two 2^15-clock captures of the model,
one shorted and one with the input set so that stage 1 sees 1/256 FS, and a 2^16-clock -3 dBFS sine
at 1968 Hz (bin 43). The spectrum uses a periodic Blackman-Harris window, whose leakage from a sine
on an exact bin ends 3 bins from it, and the in-band noise runs from 46 Hz to 23.44 kHz less the
signal's and the DC's bins. The noise over the floor is the in-band noise at the chosen code over
the least found in a sweep of g in steps of 1e-4.

Every figure below is from the model, with its parameters from the extracted first integrator and
the schematic blocks, in the clean-clone CI run of 08271ed.

| Corner | SNDR after trim | SNDR at code 16 | Code chosen | Noise over the floor | In-band noise |
|---|---|---|---|---|---|
| tt | 74.96 dB | 74.96 dB | 16 | 0.04 dB | 71.6 uV |
| ss_cold | 75.80 dB | 75.80 dB | 16 | 0.001 dB | 65.0 uV |
| ff_hot | 75.37 dB | 75.37 dB | 16 | 0.000 dB | 68.2 uV |
| ss_hot | 75.17 dB | 75.17 dB | 16 | 0.000 dB | 69.9 uV |
| ff_cold | 76.14 dB | 76.14 dB | 16 | 0.02 dB | 62.4 uV |
| ss_cold_rclow | 75.26 dB | 75.26 dB | 16 | 0.02 dB | 69.1 uV |
| ff_hot_lowv | 75.23 dB | 75.23 dB | 16 | 0.004 dB | 69.3 uV |
| sf_cold | 74.69 dB | 74.69 dB | 16 | 0.03 dB | 73.8 uV |
| sf_hot | 76.08 dB | 76.08 dB | 16 | 0.02 dB | 62.9 uV |
| fs_cold | 75.23 dB | 75.23 dB | 16 | 0.02 dB | 69.4 uV |
| fs_hot | 74.08 dB | 74.08 dB | 16 | 0.05 dB | 79.1 uV |
| tt, ten mismatch samples | 74.75 to 76.40 dB | 74.75 to 76.40 dB | 15 or 16 | 0.001 to 0.14 dB | 60.6 to 73.3 uV |
| limit | at least 72 dB (74 stretch) | printed | 1 to 30 | at most 1 dB | |

The worst corner is fs_hot, where OTA1's swing (±0.84 FS) lies under the 0.85 FS that V1 reaches at
-3 dBFS, and 74 of the 65,537 clocks clip. The stage fits give c within 0.3% of 1 at every corner
(code 16 for 1/c), so the procedure mostly keeps the reset code and the untrimmed SNDR is the
trimmed one. On three mismatch samples it chose code 15, which moved the SNDR by -0.001 to +0.10
dB. With stage 2's weight on V1 scaled so that c reads 0.96 and 1.04, the procedure returned the
code nearest 1/c or the one below it at every corner and sample.

`agreement` runs the transistor `mod_dc` at +0.5 FS and the model at the same corner through the
same window (model and extracted first integrator, CI run of 08271ed):

| Corner | Model less transistor DC code | a1, model and `mod_dc` fit | leak1, model and `mod_dc` fit | c, model and `mod_dc` fit |
|---|---|---|---|---|
| tt | -0.012 %FS | 0.49966, 0.49965 | +1.0e-4, +1.2e-4 | 0.99954, 0.99957 |
| ss_cold | -0.012 %FS | 0.49954, 0.49942 | +1.1e-4, +3.4e-4 | 0.99777, 0.99768 |
| ff_hot | +0.012 %FS | 0.49909, 0.49901 | +6.1e-4, +5.6e-4 | 0.99708, 0.99657 |
| limit | within ±0.2 %FS | | | |

The difference is 1.2e-4 FS at each corner, against the deck's own error on the transistor code of
up to 0.011 %FS (doc/runs/numerics.md). The model's a1 is within 1.2e-4 of the transistor fit, its
leak within 2.3e-4 and its c within 5.2e-4. The model's stage fits take 32 clocks of a 48-clock run
and the transistor's the 255 clocks of `mod_dc`'s window, both at the whole-modulator deck's
tolerances.

## Recorded runs

These sit outside CI, and each writes its output to `doc/runs/`:

| Target | What it runs | Result |
|---|---|---|
| `make sweep` | `mod_dc` over the DC window at ss_hot and ff_cold, and at ss_cold and ff_hot at both input common-mode ends | DC code error -0.025 to +0.037 %FS, summing node 0.003 to 0.812 V, leak1 +6e-5 to +7.7e-4 (ff_hot, INCM 1.0 V, +0.5 FS), code of 1/c 16 in every fitted run (doc/runs/sweep.md, commit 06b85d2, extracted) |
| `make numerics` | `mod_dc` at tt and ff_cold, +0.5 FS, against reference runs at reltol 1e-4 and trtol 3.5, for each time-step option | no option, and not the deck's own tolerances, keeps c within 1e-3 of the reference; the deck's own move c by 1.3e-3 at tt and 2.5e-3 at ff_cold (doc/runs/numerics.md, commit b9bb789, extracted) |
| `make step` | the first integrator's largest step with OTA1 in its chopper | slewing ends 50.6 ns after PHI2 rises at ss_cold with INCM 0.8 V, the summing nodes stay within 0.15 to 0.77 V, and 0.005 of 2^-11 is left when PHI2 falls (extracted) |
| `make noise` | `.noise` of OTA1 in its integration-phase hold, chopper held in one state | sampled thermal noise 22.0 uV at tt and 23.4 uV at ss_hot against the 16 uV budget, 5.7 and 7.7 uV of it from the chopper's switches; in-band flicker 15.1 uV at tt, which the chopper moves to fs/2 (schematic, an estimate, commit 39c6481) |
| `make switches` | on-resistance of each kind of switch over the levels it passes | the chopper's input switches 0.87 kOhm at 0.77 V at ss_cold (schematic devices) |

The sweep's ff_hot runs name the power row as missed, because `signoff sim` judges every row of the
bench at the corner it is given; the power limit applies at tt alone. The logic comes later. `signoff/pending` lists every row, cell and fault that is not met or not built yet.

## Ports of jurma_mod

| Port | Direction | Level | Use |
|---|---|---|---|
| VDDA, VSSA | supply | 1.7 to 1.9 V | every block |
| INP, INN | input | 0.9 V ± 0.4 V a side, common mode 0.8 to 1.0 V, driven balanced | CTIA output, full scale ±0.8 V differential |
| VREFP, VREFN | input | 1.3 V, 0.5 V | DAC references |
| VCM | input | 0.9 V | output common mode of both integrators |
| PHI1, PHI2 | input | CMOS, 3 MHz, non-overlapping | PHI1 high 0 to 161 ns, PHI2 high 166 to 328 ns |
| Y1, Y2 | output | CMOS | bitstreams, valid from 10 ns after PHI1 rises until the next PHI1 |

The OTA input common mode settles at VCMI + 0.9 V - (INP + INN) / 2, because the input
capacitors have no reset switch, so the input common-mode range is part of the port's limits.

## Running it

The main job draws the first integrator, extracts it, runs the whole modulator at tt for the three
input levels with no mismatch samples, printing the DC codes, the power and the stage fits, and then
runs the model bench at tt, which prints the trimmed and untrimmed SNDR, the code that the trim
procedure chose and every parameter that the model took from its block runs:

    make

It runs the three levels side by side. On 8 cores with nothing else running `make mod` took 9.8
minutes and 29 CPU-minutes in the clone of the CI run below (commit 8fc74f4, whose build/ already
held the gm/ID tables and the layout, so it extracted again and simulated). The model bench at tt
(`signoff sim signoff/jurma.toml model --corner tt --samples 0`, the last step of `make`) took 2.6
minutes and 2.6 CPU-minutes at ede70cc with nothing else running.

The tests run the unit tests of the measurement code and `signoff run` on every configuration in
`signoff/` (`jurma`, `crossed` and `first_integrator`, side by side, with 5, 3 and 1 of every 8
cores):

    make test

Both need ngspice, Magic, Icarus Verilog (`iverilog` and `vvp`, for the model), Python 3 with NumPy
and pytest (`requirements.txt`), the SKY130 kit in
`$PDK_ROOT`, and `signoff`, the project's sign-off command, which must be installed on the machine.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `signoff/jurma.toml` ends
`SIGNOFF OPEN` until every row is met, and `.ci/run` prints `signoff/pending` after it.

The last clean-clone `.ci/run` (of commit 08271ed, on 8 cores with nothing else running and an empty
HOME) took 87.7 minutes and 577 CPU-minutes in all. It exited 0 with 237 unit tests passed,
`SIGNOFF OPEN` on `jurma` (57 of 66 items, the 9 open ones the logic rows on the pending list, and
5 of 5 planted faults caught), and `SIGNOFF PASS` on `crossed` and `first_integrator`. It misses
the 45 minutes that the sign-off aims at with the model, as the run before the model (d67ac3a, 74.4
minutes and 504 CPU-minutes, the same transistor figures) missed the 35 minutes aimed at without it,
after three recorded attempts (doc/runs/ci_budget.md). The 16 `mod_dc` runs that the locked rows and
the review's rows ask for and the 3 of `agreement` cost 218 CPU-minutes, 27 minutes of 8 cores even
with no core idle; the model's 27 runs cost 96 CPU-minutes of ngspice, the 16 `stage1` runs at the
reference's tolerances 88 and the 33 `ota_ac` runs 94 (doc/runs/ci_cpu.md). Sixteen runs sharing 8
cores cost each about a third more CPU than one run alone, eight about a tenth more
(`scripts/core_share.sh`). On 2 cores we estimate about 4.8 hours (577 CPU-minutes over 2 cores),
over CI's 120 minutes; this estimate was not run. No time-step option holds the reference runs'
accuracy (`make numerics`), and Gear integration is slower, so the time must come from a cheaper
whole-modulator run. One model run takes 2.6 CPU-minutes at tt but 4.1 at ff_cold, against the 3
it was given (`model_run_budget` in `signoff/pending`).

`make layout` builds the GDS of the drawn cells into `build/layout/`, and `make extract` writes
Magic's extraction into `build/extracted/` and, with parallel fingers merged back into devices with
m, into `build/extracted/merged/`, which every bench of `signoff/jurma.toml` simulates. The merged
netlist keeps every extracted capacitor. It gave the same `ota_ac` figures within 0.2% and makes a
`mod_dc` run about four times faster than one device a finger.

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and the top level `jurma_mod` |
| `benches/` | ngspice decks, one a bench |
| `jurma/` | the combiner, the windowed DC code, the stage-equation fits, the ideal stage equations, the trim procedure, the spectra, the model's block runs, its runner and its benches (`model`, `agreement`), and the sweep and numerics runs, in Python |
| `model/` | the real-number SystemVerilog model of both stages and its testbench, for Icarus |
| `layout/` | the Magic scripts that draw `jurma_ota`, `jurma_chop` and `jurma_sc1`, and the drawing helpers that the last two source (`draw.tcl`) |
| `scripts/` | the gm/ID sweep, the finger merge of the extracted netlists, the stage-2 bench drive, the switch resistance sweep, the layout and run plots |
| `signoff/` | the sign-off configurations (`jurma`, `first_integrator`, `crossed`), the locked limits and the pending list |
| `tests/` | unit tests, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `doc/` | datasheet, design review table, design notes, recorded runs and plots |
