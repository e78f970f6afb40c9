# OTA1 gain at fs, 85 C, 1.7 V

The limit is a DC gain of at least 60 dB (row `crossed_ota_gain` in `signoff/crossed.toml`,
figure `ota_ac.gain_db`, corner fs_hot, INCM 1.0 V, extracted first integrator). The bench servos
OTA1's summing nodes to VCMI + 0.9 V - INCM, so a 1.0 V input common mode puts them 0.1 V below
VCMI, and the lvt pair's drain-source voltage is smallest at this crossing.

## Attempt 1: VCMI 0.4 V (2/9 of VDDA)

- Run: `signoff sim` of `ota_ac` at the six crossed corners and INCM 0.8 and 1.0 V
  (doc/runs/crossed_ota_ac.txt).
- Result at fs_hot: 65.6 dB at INCM 0.8 V and 58.5 dB at 1.0 V. Missed. Every other crossing gave
  at least 64.9 dB.
- Analysis: VCMI is 0.378 V at 1.7 V, so the summing nodes sit near 0.28 V. The least saturation
  margin of the signal devices fell from 129 mV at INCM 0.8 V to 67 mV at 1.0 V, the pair's output
  resistance collapsed and OTA1's gain fell by 7 dB. OTA2, whose summing nodes stay at VCMI, kept
  66.4 dB.

## Attempt 2: VCMI 0.45 V (2/8 of VDDA)

- Change: one 200 kOhm unit fewer above the divider tap in jurma_bias, which lifts VCMI by 50 mV
  (47 mV at 1.7 V) and with it the pair's common source. The buffer and its decoupling are
  unchanged.
- Run: `ota_ac` at fs_hot, INCM 0.8 and 1.0 V (doc/runs/crossed_ota_ac_vcmi.txt), at the five locked
  corners at both ends of the input range, and at sf_cold and ss_cold_rclow at 0.8 V. `vcmi_loop`
  at the five corners, `stage2` at tt, and `mod_dc` at +0.5 FS at tt (INCM 0.9 V) and ss_cold
  (INCM 0.8 V).
- Result at fs_hot: 66.0 dB at INCM 0.8 V and 61.4 dB at 1.0 V. The least saturation margin at 1.0 V
  rose from 67 to 112 mV.
- The other rows held. Every locked corner gave at least 65.2 dB at both ends of the input range
  (ff_hot, INCM 1.0 V, against 63.8 dB before), 40.7 MHz, 69.7 degrees and a CMFB margin of 68.8
  degrees. The tail, the other end of the range, keeps 300 mV over saturation at ss_cold and INCM
  0.8 V (345 mV before), 232 mV at sf_cold and 246 mV at ss_cold_rclow.
- `vcmi_loop` compared VCMI with a fixed 2/9 of VDDA and refused every corner with a 47 to 53 mV
  error. Its target is now 2/8 of VDDA. VCMI then lies within 1.5 mV of it and the follower keeps a
  phase margin of 84.0 to 85.5 degrees, as before.
- `mod_dc` at +0.5 FS gave an error of -0.012 %FS at tt (INCM 0.9 V) and -0.037 %FS at ss_cold
  (INCM 0.8 V), code 16 for 1/c and fit residuals of at most 1.4e-4 FS. The lowest summing node rose
  from 0.07 to 0.12 V at tt and from 0.10 to 0.15 V at ss_cold, and the power is unchanged (446 and
  294 uW). `stage2` at tt gave code 16.
- Held. The gain row has 1.4 dB to spare, which is thin, and the next step up would be VCMI at
  0.5 V from a divider of unit resistors, which costs the tail another 50 mV at ss_cold.

| Corner | INCM | Gain before | Gain after | Least saturation margin before, after | Tail margin before, after |
|---|---|---|---|---|---|
| fs_hot | 0.8 V | 65.6 dB | 66.0 dB | 129, 129 mV | 655, 610 mV |
| fs_hot | 1.0 V | 58.5 dB | 61.4 dB | 67, 112 mV | 823, 778 mV |
| ff_hot | 1.0 V | 63.8 dB | 65.2 dB | 123, 123 mV | 889, 838 mV |
| ss_cold | 0.8 V | 66.2 dB | 66.2 dB | 79, 79 mV | 345, 300 mV |

