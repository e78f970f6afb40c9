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
the clean-clone `.ci/run` of commit d67ac3a (`signoff run` on `signoff/jurma.toml` and
`signoff/crossed.toml`), whose figures are kept in `build/signoff/*/spec/values.csv` of that run.
The resolution figures are from the model, in the run that their section names.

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

The locked corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, high res and cap) and ff_hot (1.9 V,
85 C, low res and cap). The last column is the worst of the eight corners of `signoff/crossed.toml`:
ss_hot, ff_cold, ss with fast passives, ff hot at 1.7 V with slow passives, and sf and fs at 1.7 V at
both temperature ends.

| Figure | tt | ss_cold | ff_hot | Worst of the other eight | Limit | Bench |
|---|---|---|---|---|---|---|
| DC code error, largest magnitude of -0.5, 0, +0.5 FS (%FS) | 0.012 | 0.012 | 0.024 | | 0.5 | `mod_dc` |
| DC error the stage-1 fit predicts, ±0.5 FS (%FS) | | | | 0.022 (ff_cold) | 0.5 | `mod_short` |
| Analog power (uW) | 447 | | | | 550 at tt | `mod_dc` |
| Stage-1 leak, `stage1` at reltol 1e-4 | +2.3e-4 | +1.8e-4 | +4.3e-4 | +4.1e-4 (sf_cold) | ±6e-4 | `stage1` |
| Stage-1 a1 | 0.4994 | 0.4995 | 0.4991 | 0.4991 (fs_hot) | 0.495 to 0.505 | `stage1` |
| Stage-1 fit residual (FS rms) | 1.4e-5 | 1.2e-5 | 5.8e-5 | 1.4e-4 (fs_hot) | 2e-4 | `stage1` |
| Stage-1 leak in the whole modulator's fit, worst of ±0.5 FS | +1.2e-4 | +3.7e-4 | +5.6e-4 | +4.2e-4 (ff_cold) | ±1e-3 | `mod_dc`, `mod_short` |
| Code nearest 1/c, both stage fits and stage 2 alone | 16 | 16 | 16 | 16 | 1 to 30 | `mod_dc`, `mod_short`, `stage2` |
| Stage-2 fit residual, worst of ±0.5 FS (FS rms) | 1.0e-4 | 1.8e-4 | 2.0e-4 | 0.9e-4 | 1e-3 | `mod_dc`, `mod_short` |
| Stage-1 fit residual in the whole modulator, worst of ±0.5 FS (FS rms) | 7.4e-5 | 8.8e-5 | 1.7e-4 | 1.4e-4 (ss_hot) | 1e-3 | `mod_dc`, `mod_short` |
| Lowest summing node (V) | 0.151 | 0.100 | 0.206 | 0.122 (ss_hot) | -0.3 | `mod_dc`, `mod_short` |
| Highest summing node (V) | 0.703 | 0.684 | 0.720 | 0.720 (ff_cold) | 0.95, 0.8, 1.0; 0.8 | `mod_dc`, `mod_short` |
| OTA DC gain, worst of two, INCM 0.8 to 1.0 V (dB) | 68.0 | 66.2 | 65.2 | 61.4 (fs_hot, INCM 1.0 V) | 60 | `ota_ac` |
| OTA unity-gain bandwidth, worst of two (MHz) | 42.9 | 35.6 | 52.0 | 33.1 (ff_hot_lowv) | 25 | `ota_ac` |
| Differential phase margin, worst of four (deg) | 74.1 | 71.1 | 73.7 | 69.6 (ss_cold_rclow) | 60 | `ota_ac` |
| CMFB phase margin, worst of four (deg) | 70.2 | 69.7 | 72.4 | 68.7 (ff_hot_lowv) | 45 | `ota_ac` |
| VCMI follower phase margin (deg) | 84.9 | 85.5 | 84.1 | 84.0 (ff_cold) | 60 | `vcmi_loop` |
| Bias settling, 1 us ramp (us) | 2.6 | 3.0 | 2.1 | 3.3 (ff_hot_lowv) | 10 | `bias_startup` |
| Reference current (uA) | 10.2 | 7.2 | 14.3 | 8.3 (sf_cold) | 5 | `bias_startup` |
| Phase non-overlap (ns) | 1.65 | 1.95 | 2.36 | 1.53 (ff_hot_lowv) | 1 | `phases` |
| Top plate open before bottom plate (ns) | 3.24 | 4.53 | 2.53 | 2.27 (ff_cold) | 1 | `phases` |
| Comparator delay (ns), decision errors | 0.96, 0 | 1.37, 0 | 0.76, 0 | 1.37 (ss_cold_rclow), 0 | 10, 0 | `comparator` |
| Chopper state changes in eight clocks | 8 | 8 | 8 | 8 | 8 | `chopclk` |
| P1 falling to the chopper's last edge (ns) | 1.52 | 2.13 | 1.23 | 2.09 (ss_cold_rclow) | 0.1 to 4 | `chopclk` |
| Input switches first, opening and closing (ns) | 0.17, 0.21 | 0.22, 0.27 | 0.15, 0.18 | 0.13, 0.15 (ff_cold) | 0.1 | `chopclk` |
| Margin to stage 2's top plate, CMP1's reset, P2 (ns) | 0.61, 1.54, 3.36 | 0.82, 2.21, 3.89 | 0.49, 1.12, 3.69 | 0.47 (ff_cold), 0.78, 2.82 (ss_cold_rclow) | 0.1, 0.5, 1 | `chopclk` |

The highest summing node is held where the weakest switch at the summing node, the top-plate
switch of 4/0.15, reaches 5 kOhm: 0.8 V at ss_cold, 0.95 V at tt and past 1.0 V at ff_hot
(`make switches`); ss_hot and ff_cold are held to ss_cold's 0.8 V. At the input common-mode ends
CI runs the worst run of each figure from the sweep: the DC error at ss_cold, INCM 0.8 V, -0.5 FS
(+0.037 %FS), the lowest summing node at ss_cold, INCM 1.0 V, +0.5 FS (+0.003 V) and the highest at
ss_cold, INCM 0.8 V, -0.5 FS (0.756 V). The largest step lifts the summing nodes to 0.770 V at
ss_cold with INCM 0.8 V (`int1_step`). The full DC window at ss_hot and ff_cold and the other input
common-mode runs are in doc/runs/sweep.md: the DC errors there are -0.025 to +0.037 %FS.

Mismatch, 30 fixed-seed samples at tt (5 for the whole modulator and for stage 1):

| Figure | Mean ± 3 sigma, or range | Limit | Bench |
|---|---|---|---|
| OTA1 input offset through its chopper (mV) | -0.08 to +0.15 | ±2.5 | `ota_offset` |
| Comparator offset (mV) | -23.1 to +21.7 | ±30 | `comparator_offset` |
| DC code error at 0 FS, five samples (%FS) | 0.000 to +0.024 (range) | ±0.5 each | `mod_dc` |
| Stage-1 leak, five samples | +2.1e-4 to +2.3e-4 (range) | ±6e-4 each | `stage1` |
| Stage-1 a1 and residual, five samples | 0.4992 to 0.4995, 1.3e-5 to 1.5e-5 FS | 0.495 to 0.505, 2e-4 FS | `stage1` |

Without the chopper the offset bench gave a sigma of 2.1 mV (19 samples, a scratch copy with the
chopper held in one state; doc/runs/ota1_offset_attempts.md). The stage-1 fit's alternating term,
OTA1's chopped offset, reached 6.6e-3 FS on a mismatch sample with the former input switches, and
the fit without it left that much residual.

## Resolution (model)

SNDR and in-band noise come from the real-number model, with its parameters taken from block runs
of the extracted first integrator and the schematic blocks at each corner and mismatch sample (the
`model` bench, which the README describes). The sine is -3 dBFS at 1968 Hz, the output is the
cancelled one before decimation, and the noise over the floor compares the in-band noise at the
procedure's code with the least over a fine sweep of g. Figures are from the clean-clone CI run of
08271ed.

| Corner | SNDR after trim | SNDR at code 16 | Code chosen | Noise over the floor |
|---|---|---|---|---|
| tt | 74.96 dB | 74.96 dB | 16 | 0.04 dB |
| ss_cold | 75.80 dB | 75.80 dB | 16 | 0.001 dB |
| ff_hot | 75.37 dB | 75.37 dB | 16 | 0.000 dB |
| ss_hot | 75.17 dB | 75.17 dB | 16 | 0.000 dB |
| ff_cold | 76.14 dB | 76.14 dB | 16 | 0.02 dB |
| ss_cold_rclow | 75.26 dB | 75.26 dB | 16 | 0.02 dB |
| ff_hot_lowv | 75.23 dB | 75.23 dB | 16 | 0.004 dB |
| sf_cold, sf_hot | 74.69, 76.08 dB | 74.69, 76.08 dB | 16, 16 | 0.03, 0.02 dB |
| fs_cold, fs_hot | 75.23, 74.08 dB | 75.23, 74.08 dB | 16, 16 | 0.02, 0.05 dB |
| tt, ten mismatch samples | 74.75 to 76.40 dB | 74.75 to 76.40 dB | 15 or 16 | 0.001 to 0.14 dB |
| limit | at least 72 dB, 74 dB stretch | printed | 1 to 30 | at most 1 dB |

The model's windowed DC code at +0.5 FS lies 1.2e-4 FS from the transistors' at tt, ss_cold and
ff_hot (`agreement`, limit ±0.2 %FS), and its a1, leak1 and c lie within 1.2e-4, 2.3e-4 and 5.2e-4 of
the `mod_dc` fits there.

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
| `jurma_comparator` | StrongARM latch, lvt input pair of 3/0.5 um, NAND SR latch; CMP1 clocked from P1D, CMP2 from P1 | 0.35 uA each |
| `jurma_bias` | beta multiplier on res_high_po, start-up, OTA reference sinks of 10 and 7 uA, VCMI divider (2/8 VDDA) and buffer | 40 uA with the sinks |
| `jurma_phases` | early phases gated on the other late phase through 2 um long inverters, RC delay lines of res_high_po and MIM on the falling edges of the late phases, which rise with the early ones | 7.5 uA |
| `jurma_chop` | OTA1's chopper: lvt nfet switches of 4/0.15 at its inputs, lvt transmission gates at its outputs | |
| `jurma_chopclk` | toggle flip-flop on the falling edge of P1, non-overlapping input and output phases and their drivers | |
| `jurma_nand2`, `jurma_inv` | DAC select gates | |

The OTA makes its own cascode biases from its reference current, so OTA2 at 0.7 of the current
keeps its own bias densities. OTA1 is chopped: at every falling edge of P1 its inputs and outputs
are swapped, so the integrator takes its offset with alternating sign and the offset leaves the
band at half the clock rate. CMP1 decides as P1D rises and resets as P1D falls, a few ns after the
swap, so that its reset kick does not reach the input pair's gates while the input switches open.
The early phase of each clock waits until the other late phase has
fallen, which keeps the non-overlap at every corner whatever the spread of the delay lines.

## Limitations

- Stage 1 leaks by up to +4.3e-4 (ff_hot) on `stage1`, against the ±6e-4 that keeps the MASH's loss
  under 0.5 dB. The chopper's input switches set it: it grows by about 1e-4 per um of their width.
- The chopper's input switches are 1.15 kOhm at 0.8 V at ss_cold and the top-plate switches 5.2 kOhm;
  the summing nodes reach 0.77 V there in the largest step.
- At fs, 85 C, 1.7 V with a 1.0 V input common mode, a crossing outside the locked corners, OTA1's
  gain is 61.4 dB against 60 (`signoff/crossed.toml`).
- The reference current of the constant-gm bias runs from 7.2 uA at ss_cold to 14.3 uA at ff_hot,
  and the OTA tails follow it.
- Analog power at ff_hot and 1.9 V is 664 uW. The power limit applies at 1.8 V and 27 C only.
- OTA1's sampled thermal noise with its chopper held in one state is 22.0 uV at tt and 23.4 uV at
  ss_hot against the 16 uV budgeted, 5.7 and 7.7 uV of it from the chopper's switches (`make noise`,
  a `.noise` estimate on the schematic, with the 4/0.15 lvt input switches). The model, which takes
  the extracted netlist's figure (19.3 uV at tt), still gives at least 74.08 dB.
- At fs_hot OTA1's swing, where its incremental gain has fallen 20 dB, is ±0.84 FS, under the 0.85
  FS that V1 reaches at -3 dBFS, and the model clips 74 of 65,537 clocks there (74.08 dB).
- The model assumes that the chopper leaves none of OTA1's flicker in band, takes stage 2's settling
  from its fitted weights and its swing as OTA1's, and takes kT/C from the capacitors' unit counts.
