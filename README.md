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
(junction areas and estimated wire loads). Each was taken from the one clean-clone `.ci/run` of
commit {{commit}}, which ran `signoff run` on `signoff/jurma.toml` (the locked corners tt, ss_cold
and ff_hot) and `signoff/crossed.toml` (ss_hot, ff_cold and six crossings). Nothing is from the
model yet.

{{results_table}}

OTA1 is chopped to meet its offset budget: its lvt input pair alone gives a sigma of about 1.7 mV,
against the 0.83 mV that 3 sigma of 2.5 mV allows. The chopper swaps OTA1's inputs and outputs as
P1 falls, its input switches opening and closing before its output switches. CMP1 is clocked from
P1D, so that it resets a few ns after the swap. Clocked from P1 as before, its reset kick on V1 and
the summing nodes came just as the input switches opened, and each swap froze a V1-dependent charge
on the input pair's gates, which made stage 1's integrator grow (D2 of the design review).

## Stage 1's leak

leak1 = 1 - p1 is the stage-1 fit's departure from a perfect integrator. A leak of ±6e-4 costs the
MASH under 0.5 dB, and the chopped version's -2e-3 cost 2 to 5 dB. The `stage1` bench runs the whole
modulator at 0.53 FS for 40 fitted clocks at reltol 1e-4 and trtol 3.5, and its fit takes the
chopper's state as a regressor.

{{leak_table}}

The "before" column is the version with CMP1 on P1 and the chopper's former 2/0.15 input switches:
its tt value is from `stage1` (doc/runs/stage1_leak_variants.md), and the others are the range of
the `mod_dc` fits of the clean-clone CI run of that version (-0.0012 at ss_hot to -0.0026 at
ff_cold), which were not run on `stage1`. The chopper's input switches are now lvt nfets of 4/0.15,
because the standard 2/0.15 ones measured 7.7 kOhm at the 0.77 V that the largest step lifts the
summing nodes to at ss_cold. The leak grows with their width (8.7e-5 at 2 um, 2.1e-4 at 4 um and
1.55e-3 at 16 um, tt), so the leak row sets their size.

## Recorded runs

These sit outside CI, and each writes its output to `doc/runs/`:

| Target | What it runs | Result |
|---|---|---|
| `make sweep` | `mod_dc` over the DC window at ss_hot and ff_cold, and at ss_cold and ff_hot at both input common-mode ends | DC code error -0.025 to +0.037 %FS, summing node 0.003 to 0.812 V, leak1 +6e-5 to +7.7e-4 (ff_hot, INCM 1.0 V, +0.5 FS), code of 1/c 16 in every fitted run (doc/runs/sweep.md, commit 06b85d2, extracted) |
| `make numerics` | `mod_dc` at tt and ff_cold, +0.5 FS, against reference runs at reltol 1e-4 and trtol 3.5, for each time-step option | no option, and not the deck's own tolerances, keeps c within 1e-3 of the reference; the deck's own move c by 1.3e-3 at tt and 2.5e-3 at ff_cold (doc/runs/numerics.md, commit b9bb789, extracted) |
| `make step` | the first integrator's largest step with OTA1 in its chopper | slewing ends 50.6 ns after PHI2 rises at ss_cold with INCM 0.8 V, the summing nodes stay within 0.15 to 0.77 V, and 0.005 of 2^-11 is left when PHI2 falls (extracted) |
| `make noise` | `.noise` of OTA1 in its integration-phase hold, chopper held in one state | sampled thermal noise 22.6 uV at tt and 24.2 uV at ss_hot against the 16 uV budget, 7.1 and 9.3 uV of it from the former input switches; in-band flicker 15.1 uV, which the chopper moves to fs/2 (schematic, an estimate) |
| `make switches` | on-resistance of each kind of switch over the levels it passes | the chopper's input switches 0.87 kOhm at 0.77 V at ss_cold (schematic devices) |

The sweep's ff_hot runs name the power row as missed, because `signoff sim` judges every row of the
bench at the corner it is given; the power limit applies at tt alone. The OTA1 noise figures are from
the former input switches and were not run again. The model, the trim procedure and the logic come
later. `signoff/pending` lists every row, cell and fault that is not met or not built yet.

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

The main job draws the first integrator, extracts it, and runs the whole modulator at tt for the three
input levels with no mismatch samples, printing the DC codes, the power and the stage fits:

    make mod

{{mod_time}}

The tests run the unit tests of the measurement code and `signoff run` on every configuration in
`signoff/` (`jurma`, `crossed` and `first_integrator`, side by side):

    make test

Both need ngspice, Magic, Python 3 with NumPy and pytest (`requirements.txt`), the SKY130 kit in
`$PDK_ROOT`, and `signoff`, the project's sign-off command, which must be installed on the machine.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `signoff/jurma.toml` ends
`SIGNOFF OPEN` until every row is met, and `.ci/run` prints `signoff/pending` after it.

{{ci_time}}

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
| `jurma/` | the combiner, the windowed DC code, the stage-equation fits, the ideal stage equations, and the sweep and numerics runs, in Python |
| `layout/` | the Magic scripts that draw `jurma_ota`, `jurma_chop` and `jurma_sc1`, and the drawing helpers that the last two source (`draw.tcl`) |
| `scripts/` | the gm/ID sweep, the finger merge of the extracted netlists, the stage-2 bench drive, the switch resistance sweep, the layout and run plots |
| `signoff/` | the sign-off configurations (`jurma`, `first_integrator`, `crossed`), the locked limits and the pending list |
| `tests/` | unit tests, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `doc/` | datasheet, design review table, design notes, recorded runs and plots |
