# JURMA modulator datasheet

JURMA converts the differential CTIA output of one focal-plane column into two bitstreams at
3 MHz. The first integrator samples the input on Cs1 (800 fF) and integrates onto Ci1 (1.6 pF)
against the references selected by its comparator. The second integrator samples V1 on Cs2v and
subtracts y1 and y2 through their own DAC capacitors, so it digitises the first stage's
quantization error. The combiner y[n] = y1[n-1] + g (y2[n] - y2[n-1]) cancels that error, with g
from the 5-bit trim code.

Every figure here is from the schematic, with junction areas and estimated wire loads, and names
the bench that made it. The table comes from one `signoff run signoff/jurma.toml` of this version
on a clean clone (`.ci/run`), whose figures are kept in `build/signoff/jurma/report.json`.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDDA | 1.7 to 1.9 V |
| Temperature | -40 to 85 C |
| Clock | 3 MHz, two non-overlapping phases |
| References | VREFP 1.3 V, VREFN 0.5 V, VCM 0.9 V |
| Full scale | ±0.8 V differential |
| Input common mode | 0.8 to 1.0 V, balanced drive |
| Oversampling ratio | 64, band 23.4 kHz |

## Performance on transistors

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|---|
| DC code error, largest of -0.5, 0, +0.5 FS (%FS) | 0.037 | 0.012 | 0.024 | 0.024 | 0.012 | 0.5 | `mod_dc` |
| Analog power (uW) | 431 | 284 | 398 | 459 | 643 | 550 at tt | `mod_dc` |
| OTA DC gain, worst of two (dB) | 68.1 | 66.3 | 67.3 | 66.8 | 61.2 | 60 | `ota_ac` |
| OTA unity-gain bandwidth, worst of two (MHz) | 52.7 | 44.2 | 44.4 | 66.2 | 67.2 | 25 | `ota_ac` |
| Differential phase margin, worst of four (deg) | 73.7 | 70.3 | 76.3 | 68.4 | 73.8 | 60 | `ota_ac` |
| CMFB phase margin, worst of four (deg) | 60.7 | 59.9 | 60.0 | 62.7 | 63.1 | 45 | `ota_ac` |
| Bias settling, 1 us ramp (us) | 2.3 | 2.5 | 2.8 | 1.8 | 2.0 | 10 | `bias_startup` |
| Reference current (uA) | 10.0 | 7.0 | 9.8 | 10.0 | 13.9 | 5 | `bias_startup` |

At ss_cold the input common mode was also run at 0.8 and 1.0 V, at -0.5 and +0.5 FS: the DC code
error stayed within ±0.037 %FS (`mod_dc`, row `dc_error_input_cm`).

## Blocks

| Block | Contents | Current at tt |
|---|---|---|
| `jurma_ota` | folded cascode, lvt PMOS input pair in its own well, SC-CMFB, CMC pin | OTA1 115 uA (tail 50 uA), OTA2 80 uA (tail 35 uA) |
| `jurma_sc1` | Cs1, Ci1, DAC1, bottom-plate sampling, lvt transmission gates, NMOS top-plate switches | |
| `jurma_sc2` | Cs2v 400 fF, Cs2y and Cs2d 200 fF, Ci2 800 fF (a2 = 0.25) | |
| `jurma_comparator` | StrongARM latch, lvt input pair of 1.5/0.5 um, NAND SR latch | 0.35 uA each |
| `jurma_bias` | beta multiplier on res_high_po, start-up, OTA reference sinks of 10 and 7 uA, VCMI buffer | 40 uA with the sinks |
| `jurma_phases` | early phases gated on the other late phase, RC delay lines of res_high_po and MIM | 7.4 uA |
| `jurma_nand2`, `jurma_inv` | DAC select gates | |

The OTA makes its own cascode biases from its reference current, so OTA2 at 0.7 of the current
keeps its own bias densities. The early phase of each clock waits until the other late phase has
fallen, which keeps the non-overlap at every corner whatever the spread of the delay lines.

## Limitations

- The reference current of the constant-gm bias runs from 7.0 uA at ss_cold to 13.9 uA at ff_hot,
  and the OTA tails follow it. The OTA1 gain at ff_hot has the smallest margin of the OTA rows.
- Analog power at ff_hot and 1.9 V is 643 uW. The power limit applies at 1.8 V and 27 C only.
- Noise, offset, the model's SNDR and the trim procedure are not measured yet.
