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
 PHI1, PHI2 --> jurma_phases --> early, late and inverted phases for every switch
 jurma_bias (beta multiplier, start-up) --> OTA reference currents, VCMI
 Y1, Y2 --> combiner, g = round(1024 (0.90 + 0.20 code/31)) / 1024 --> windowed DC code
```

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire
loads), taken at tt from one `signoff run signoff/jurma.toml` of this version on a clean clone
(`.ci/run`). Nothing is from an extracted layout or the model yet.

| Figure | Value at tt | Limit | Bench |
|---|---|---|---|
| Windowed DC code error at -0.5, 0, +0.5 FS | +0.037, -0.012, -0.037 %FS | within ±0.5 %FS | `mod_dc` |
| Analog power (VDDA, references and VCM) | 431 uW | at most 550 uW | `mod_dc` |
| OTA DC gain into the integrator load, worst of two | 68.1 dB | at least 60 dB | `ota_ac` |
| OTA unity-gain bandwidth, worst of two | 52.7 MHz | at least 25 MHz | `ota_ac` |
| Differential phase margin, worst of four loads | 73.7 deg | at least 60 deg | `ota_ac` |
| CMFB phase margin, worst of four loads | 60.7 deg | at least 45 deg | `ota_ac` |
| Bias settling after a 1 us supply ramp | 2.3 us | at most 10 us | `bias_startup` |
| Reference current | 10.0 uA | at least 5 uA | `bias_startup` |

Two recorded runs sit outside the sign-off rows, and their output is kept in `doc/runs/`. The
first integrator's largest step (`make step`) slews for 48 ns at ss_cold and leaves a residual of
0.003 of 2^-11 when PHI2 falls. OTA1's in-band noise from `.noise` (`make noise`) is 15.1 uV at tt,
mostly sink flicker, with a sampled thermal part of 22.6 uV that is over its 16 uV budget.
`doc/mod_dc_tt.png` shows the integrator outputs and bitstreams of the +0.5 FS run (`make plots`).

The corners of the DC code are in `doc/datasheet.md`. The model, the logic and the drawn first
integrator come later. `signoff/pending`
lists every row, cell and fault that is not met or not built yet, with its reason.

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

The main job runs the whole modulator at tt for the three input levels and prints the DC codes
and the power:

    make mod

The tests run the unit tests of the measurement code and the whole sign-off:

    make test

Both need ngspice, Python 3 with NumPy and pytest (`requirements.txt`), the SKY130 kit in
`$PDK_ROOT`, and `signoff`, the project's sign-off command, which must be installed on the machine.
Only a last line of `SIGNOFF PASS` from `signoff run signoff/jurma.toml` is signed off. Until every
row is met it ends `SIGNOFF OPEN`, and `.ci/run` prints `signoff/pending` after it.

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and the top level `jurma_mod` |
| `benches/` | ngspice decks, one a bench |
| `jurma/` | the combiner, the windowed DC code and the ideal stage equations, in Python |
| `scripts/` | the gm/ID sweep that writes `build/gmid/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `doc/` | datasheet, design review table, design notes, recorded runs and plots |
