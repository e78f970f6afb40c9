# JURMA modulator datasheet

JURMA converts the differential CTIA output of one focal-plane column into two bitstreams at
3 MHz. The first integrator samples the input on Cs1 (800 fF) and integrates onto Ci1 (1.6 pF)
against the references selected by its comparator. The second integrator samples V1 on Cs2v and
subtracts y1 and y2 through their own DAC capacitors, so it digitises the first stage's
quantization error. The combiner y[n] = y1[n-1] + g (y2[n] - y2[n-1]) cancels that error, with g
from the 5-bit trim code.

The first integrator (`jurma_ota`, which both stages use, OTA1's chopper `jurma_chop` and
`jurma_sc1`) is drawn, and every transistor figure here is from its capacitance-extracted netlist
with the other blocks as schematics (junction areas and estimated wire loads). Each names the bench that made it. The tables come from
the one clean-clone `.ci/run` of this version (`signoff run` on `signoff/jurma.toml`), whose figures
are kept in `build/signoff/jurma/spec/values.csv` of that run. Nothing is from the model yet.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDDA | 1.7 to 1.9 V |
| Temperature | -40 to 85 C |
| Clock | 3 MHz, two non-overlapping phases |
| References | VREFP 1.3 V, VREFN 0.5 V, VCM 0.9 V |
| Full scale | ±0.8 V differential |
| Input common mode | 0.8 to 1.0 V, balanced drive (VCMI 0.45 V) |
| Oversampling ratio | 64, band 23.4 kHz |

## Performance on transistors

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|---|
| DC code error, largest magnitude of -0.5, 0, +0.5 FS (%FS) | 0.122 | 0.073 | 0.098 | 0.146 | 0.122 | 0.5 | `mod_dc` |
| Analog power (uW) | 447 | 296 | 412 | 479 | 664 | 550 at tt | `mod_dc` |
| Coefficient c from both stage fits, +0.5 FS | 0.9996 | 0.9979 | 0.9983 | 0.9996 | 0.9966 | code 1 to 30 | `mod_dc` |
| Code nearest 1/c | 16 | 16 | 16 | 16 | 16 | 1 to 30 | `mod_dc` |
| Stage-2 fit residual, worst of ±0.5 FS (FS rms) | 0.9e-4 | 1.5e-4 | 1.0e-4 | 1.1e-4 | 1.9e-4 | 1e-3 | `mod_dc` |
| Stage-1 fit residual, worst of ±0.5 FS (FS rms) | 1.6e-4 | 1.3e-4 | 2.3e-4 | 1.9e-4 | 2.6e-4 | 1e-3 | `mod_dc` |
| Lowest summing node (V) | 0.148 | 0.096 | 0.119 | 0.180 | 0.202 | -0.3 | `mod_dc` |
| OTA DC gain, worst of two, INCM 0.9 V (dB) | 68.0 | 66.2 | 67.8 | 66.6 | 66.5 | 60 | `ota_ac` |
| OTA unity-gain bandwidth, worst of two (MHz) | 43.0 | 35.7 | 36.3 | 53.3 | 52.8 | 25 | `ota_ac` |
| Differential phase margin, worst of four (deg) | 74.1 | 71.1 | 76.3 | 69.7 | 73.7 | 60 | `ota_ac` |
| CMFB phase margin, worst of four (deg) | 70.2 | 69.7 | 68.8 | 73.2 | 72.4 | 45 | `ota_ac` |
| Bias settling, 1 us ramp (us) | 2.6 | 3.0 | 3.1 | 2.1 | 2.1 | 10 | `bias_startup` |
| Reference current (uA) | 10.2 | 7.2 | 10.0 | 10.4 | 14.3 | 5 | `bias_startup` |
| Stage 2 alone: coefficient c, code of 1/c | 1.000, 15 | 0.9999, 16 | 0.9999, 16 | 0.9993, 16 | 0.9996, 16 | code 1 to 30 | `stage2` |
| OTA DC gain at INCM 0.8 / 1.0 V (dB) | 68.0 / 68.0 | 66.2 / 66.2 | 68.0 / 67.4 | 66.6 / 66.6 | 67.1 / 65.2 | 60 | `ota_ac` |
| VCMI follower phase margin (deg) | 84.9 | 85.5 | 85.4 | 84.0 | 84.1 | 60 | `vcmi_loop` |
| Phase non-overlap (ns) | 1.65 | 1.95 | 1.98 | 2.58 | 2.36 | 1 | `phases` |
| Top plate open before bottom plate (ns) | 3.24 | 4.53 | 4.63 | 2.27 | 2.53 | 1 | `phases` |
| Comparator delay (ns), decision errors | 0.96, 0 | 1.37, 0 | 1.27, 0 | 0.73, 0 | 0.76, 0 | 10, 0 | `comparator` |
| Chopper state changes in eight clocks | 8 | 8 | 8 | 8 | 8 | 8 | `chopclk` |

The DC-code error is mostly a gain error of about 0.16% of the input, negative at -0.5 FS and
positive at +0.5 FS, which the chopper leaves (doc/notes.md). At tt it reads -0.122 and +0.037 %FS,
so the drawn chopper adds an offset of about -0.04 %FS. At ss_cold and ff_hot the DC code was also
run at both ends of the input common-mode range (0.8 and 1.0 V) at -0.5 and +0.5 FS: the error
stayed within -0.110 to +0.085 %FS and the summing node above -0.002 V.

Mismatch, 30 fixed-seed samples at tt (5 for the whole modulator):

| Figure | Mean | Sigma | Mean ± 3 sigma | Limit | Bench |
|---|---|---|---|---|---|
| OTA1 input offset through its chopper (mV) | -0.19 | 0.04 | -0.31 to -0.08 | ±2.5 | `ota_offset` |
| Comparator offset (mV) | | | -23.1 to +21.7 | ±30 | `comparator_offset` |
| DC code error at 0 FS, five samples (%FS) | | | -0.098 to +0.024 (range) | ±0.5 each | `mod_dc` |

Without the chopper the same offset bench gave a sigma of 2.1 mV (19 samples, a scratch copy with the
chopper held in one state), and the five modulator samples read -0.29 to +0.33 %FS in the CI run of
the previous version (doc/runs/ota1_offset_attempts.md).

## Drawn cells

| Cell | Size | Area | DRC (KLayout, Magic) | LVS | Extracted wiring |
|---|---|---|---|---|---|
| `jurma_ota` | 155.8 x 72.8 um | 11,343 um2 | 0, 0 | match, 42 devices | 1,194 fF |
| `jurma_sc1` | 130.6 x 116.3 um | 15,180 um2 | 0, 0 | match, 32 devices | 643 fF |
| `jurma_chop` | 19.8 x 24.9 um | 493 um2 | 0, 0 | match, 12 devices | 80 fF |

Sizes and wiring capacitance are from `signoff/first_integrator.toml`. About 10 fF of the extracted
capacitance of each MIM unit lies between its own plates, 5% on Cs1 and Ci1 alike, so the 2:1 ratio
holds. The chopper's two sides are mirrored, with AP and AN crossing at the axis, and their
extracted nets differ by under 0.1 fF (VP 16.4 and VN 16.4 fF, OP 15.9 and ON 15.8 fF, AP 4.67 and
AN 4.63 fF, GP and GN 3.24 fF).

## Blocks

| Block | Contents | Current at tt |
|---|---|---|
| `jurma_ota` | folded cascode, lvt PMOS input pair in its own well, SC-CMFB, CMC pin | OTA1 115 uA (tail 50 uA), OTA2 80 uA (tail 35 uA) |
| `jurma_sc1` | Cs1, Ci1, DAC1, bottom-plate sampling, lvt transmission gates, NMOS top-plate switches | |
| `jurma_sc2` | Cs2v 400 fF, Cs2y and Cs2d 200 fF, Ci2 800 fF (a2 = 0.25) | |
| `jurma_comparator` | StrongARM latch, lvt input pair of 3/0.5 um, NAND SR latch | 0.35 uA each |
| `jurma_bias` | beta multiplier on res_high_po, start-up, OTA reference sinks of 10 and 7 uA, VCMI divider (2/8 VDDA) and buffer | 40 uA with the sinks |
| `jurma_phases` | early phases gated on the other late phase through 2 um long inverters, RC delay lines of res_high_po and MIM on the falling edges of the late phases, which rise with the early ones | 7.5 uA |
| `jurma_chop` | OTA1's chopper: lvt nfet switches at its inputs, lvt transmission gates at its outputs | |
| `jurma_chopclk` | toggle flip-flop on the falling edge of P1, non-overlapping input and output phases and their drivers | |
| `jurma_nand2`, `jurma_inv` | DAC select gates | |

The OTA makes its own cascode biases from its reference current, so OTA2 at 0.7 of the current
keeps its own bias densities. OTA1 is chopped: at every falling edge of P1 its inputs and outputs
are swapped, so the integrator takes its offset with alternating sign and the offset leaves the
band at half the clock rate. The early phase of each clock waits until the other late phase has
fallen, which keeps the non-overlap at every corner whatever the spread of the delay lines.

## Limitations

- The chopper leaves a gain error of about 0.16% of the input and the drawn chopper an offset of
  about -0.04 %FS. The worst DC-code error is -0.146 %FS (ff_cold, -0.5 FS), under a third of the
  limit.
- At fs, 85 C, 1.7 V with a 1.0 V input common mode, a crossing outside the locked corners, OTA1's
  gain is 61.4 dB against 60 (`signoff/crossed.toml`).
- The reference current of the constant-gm bias runs from 7.2 uA at ss_cold to 14.3 uA at ff_hot,
  and the OTA tails follow it.
- Analog power at ff_hot and 1.9 V is 664 uW. The power limit applies at 1.8 V and 27 C only.
- OTA1's sampled thermal noise with its chopper held in one state is 22.6 uV at tt and 24.2 uV at
  ss_hot against the 16 uV budgeted (`.noise` estimate, schematic). The model's SNDR and the trim procedure are
  not measured yet.
