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
 OTA1 sits inside jurma_chop, which swaps its inputs and outputs at every falling edge of P1
 PHI1, PHI2 --> jurma_phases --> early, late and inverted phases for every switch
 jurma_bias (beta multiplier, start-up) --> OTA reference currents, VCMI
 Y1, Y2 --> combiner, g = round(1024 (0.90 + 0.20 code/31)) / 1024 --> windowed DC code
```

## Results

The first integrator (`jurma_ota`, used by both stages, OTA1's chopper `jurma_chop` and
`jurma_sc1`) is drawn by the scripts in `layout/`. It has no DRC error in the kit's KLayout deck or
Magic's rules, and matches its schematic in LVS. Every transistor figure below comes from the
capacitance-extracted netlists of the three drawn cells with the other blocks as schematics
(junction areas and estimated wire loads), the chopper's clock `jurma_chopclk` among them. Each was taken from the one clean-clone
`.ci/run` of this version, which ran `signoff run` on `signoff/jurma.toml`. Nothing is from the model
yet.

| Figure | tt | Worst over five corners | Limit | Bench |
|---|---|---|---|---|
| Windowed DC code error at -0.5, 0, +0.5 FS | -0.122, +0.000, +0.037 %FS | -0.146 %FS (ff_cold, -0.5 FS) | within ±0.5 %FS | `mod_dc` |
| DC code error at 0 FS, five mismatch samples | -0.098 to +0.024 %FS | | within ±0.5 %FS | `mod_dc` |
| Analog power (VDDA, references and VCM) | 447 uW | | at most 550 uW at tt | `mod_dc` |
| Code of 1/c from both stage fits (c = 0.997 to 1.000) | 16 | 15 (stage 2 alone, tt) | 1 to 30 | `mod_dc`, `stage2` |
| OTA DC gain into the integrator load, worst of two | 68.0 dB | 65.2 dB (ff_hot, INCM 1.0 V) | at least 60 dB | `ota_ac` |
| OTA unity-gain bandwidth, worst of two | 43.0 MHz | 35.6 MHz (ss_cold, INCM 0.8 V) | at least 25 MHz | `ota_ac` |
| Differential phase margin, worst of four loads | 74.1 deg | 69.7 deg (ff_cold) | at least 60 deg | `ota_ac` |
| CMFB phase margin, worst of four loads | 70.2 deg | 68.8 deg (ss_hot) | at least 45 deg | `ota_ac` |
| Lowest summing node | +0.15 V | -0.001 V (ss_cold, INCM 1.0 V) | at least -0.3 V | `mod_dc` |
| VCMI follower phase margin | 84.9 deg | 84.0 deg (ff_cold) | at least 60 deg | `vcmi_loop` |
| OTA1 offset through its chopper, mean ± 3 sigma of 30 samples | -0.31 to -0.08 mV | | ±2.5 mV | `ota_offset` |
| Comparator offset, mean ± 3 sigma of 30 samples | -23.1 to +21.7 mV | | ±30 mV | `comparator_offset` |
| Phase non-overlap | 1.65 ns | 1.65 ns (tt) | at least 1 ns | `phases` |
| Comparator delay, decision errors | 0.96 ns, 0 | 1.37 ns (ss_cold), 0 | at most 10 ns, none | `comparator` |
| Bias settling after a 1 us supply ramp | 2.6 us | 3.1 us (ss_hot) | at most 10 us | `bias_startup` |
| Reference current | 10.2 uA | 7.2 uA (ss_cold) | at least 5 uA | `bias_startup` |

The OTA gain, bandwidth and both margins were also run at both ends of the 0.8 to 1.0 V input
common-mode range at every corner (rows `*_input_cm`); the worst column includes them. The drawn OTA
alone, with an ideal 10 uA reference and 1 pF a side, gives 67.6 to 68.8 dB and a unity-gain
frequency of 34 to 45 MHz at tt, ss_cold and ff_hot (`signoff/first_integrator.toml`, row
`ota_alone_gain`). `doc/jurma_ota_layout.png`, `doc/jurma_chop_layout.png` and
`doc/jurma_sc1_layout.png` show the three cells (`make layout-png`).

OTA1 is chopped to meet its offset budget. Its lvt input pair alone gives a sigma of about 1.7 mV,
against the 0.83 mV that 3 sigma of 2.5 mV allows, and with the chopper the integrator sees a
sigma of 0.04 mV about a mean of -0.19 mV, which the drawn chopper's uneven clock coupling sets
(doc/runs/ota1_offset_attempts.md). The chopper costs OTA1's loop about 14% of
its unity-gain frequency and leaves a gain error of about 0.16% of the input, which with the drawn
chopper's small offset of about -0.04 %FS is the DC-code error at ±0.5 FS above. VCMI is 0.45 V, raised from 0.4 V for OTA1's gain at fs, 85 C, 1.7 V with a
1.0 V input common mode, a crossing outside the locked corners, where it is now 61.4 dB
(doc/runs/crossed_ota_gain_attempts.md). That crossing and the phase, comparator, bias and stage-2
rows at every crossed corner are rows of `signoff/crossed.toml`, which passes.

The late phases P1D and P2D rise a few gate delays after the early ones, and only their fall waits
for the RC delay lines, which is all that bottom-plate sampling needs. The DAC's charge transfer
now starts with the top-plate switch instead of 2.6 ns later. In the CI runs below this made the
ff_cold `mod_dc` runs a fifth to a quarter shorter (13 to 15 minutes against 17 to 19), and the stage fits' rms
residuals fell to about half (stage 2 at tt 0.9e-4 FS against 1.8e-4), since stage 2 has longer to
settle (doc/notes.md).

Two recorded runs sit outside the sign-off rows, and their output is kept in `doc/runs/`. The
first integrator's largest step (`make step`, extracted cells with OTA1 in its chopper) slews for
51 ns at ss_cold with INCM 0.8 V, keeps the summing nodes within 0.15 to 0.77 V and leaves a residual
of 0.005 of 2^-11 when PHI2 falls. OTA1's noise from `.noise` with its chopper held in one state
(`make noise`, schematic) is 15.7 uV in band at tt, mostly sink flicker that the chopper moves to
fs/2, and its sampled thermal part is 22.6 uV at tt and 24.2 uV at ss_hot, over its 16 uV budget.
The chopper's switches give 7.1 and 9.3 uV of it. The model, the trim procedure and the logic come later.
`signoff/pending` lists every row, cell and fault that is not met or not built yet.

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
input levels, printing the DC codes, the power and the stage fits:

    make mod

The tests run the unit tests of the measurement code and `signoff run` on every configuration in
`signoff/` (`crossed`, `first_integrator` and `jurma`):

    make test

Both need ngspice, Magic, Python 3 with NumPy and pytest (`requirements.txt`), the SKY130 kit in
`$PDK_ROOT`, and `signoff`, the project's sign-off command, which must be installed on the machine.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `signoff/jurma.toml` ends
`SIGNOFF OPEN` until every row is met, and `.ci/run` prints `signoff/pending` after it. The last
clean-clone `.ci/run` (of commit 1c06d67, on 8 cores with nothing else running) took 47.8 minutes,
with 360 minutes of CPU time in all. This is still over the 45 minutes we aim at. The runs it
started add up to 385 minutes, of which 287 are the 28 `mod_dc` runs of 7.6 to 14.7 minutes each
on a fully loaded machine, 28 are `ota_ac` and 23 the 30 `ota_offset` samples
(doc/runs/mod_dc_times.txt). The three configurations run side by side, so the small ones fill the
cores that the last `jurma` runs leave idle. The CPU time alone is 45 minutes of 8 cores, so no
order of the runs can bring the whole under 45 minutes without cutting the work itself. The run
before this version took 63 minutes and 444 CPU minutes (doc/notes.md has what was cut and what
was tried and not taken). On 2 cores we estimate about three hours, over CI's 120 minutes; this
estimate was not run.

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
| `jurma/` | the combiner, the windowed DC code, the stage-equation fit and the ideal stage equations, in Python |
| `layout/` | the Magic scripts that draw `jurma_ota`, `jurma_chop` and `jurma_sc1`, and the drawing helpers that the last two source (`draw.tcl`) |
| `scripts/` | the gm/ID sweep, the finger merge of the extracted netlists, the stage-2 bench drive, the layout and run plots |
| `signoff/` | the sign-off configurations (`jurma`, `first_integrator`, `crossed`), the locked limits and the pending list |
| `tests/` | unit tests, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `doc/` | datasheet, design review table, design notes, recorded runs and plots |
