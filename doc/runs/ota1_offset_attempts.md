# OTA1 offset against its budget

The budget is 3 sigma at most 2.5 mV (row `ota1_offset`, 30 fixed-seed samples at tt, figure
`ota_offset.offset_mv`, extracted first integrator).

## Attempt 1: the drawn OTA as it stands

- Run: `signoff sim signoff/jurma.toml ota_offset --samples 30` on the extracted first integrator.
- Result: mean -0.33 mV, sigma 1.90 mV, mean plus and minus 3 sigma -6.02 to +5.36 mV. Missed.
- Analysis, by switching off the mismatch of one device group at a time on the schematic with the
  same draws: input pair 1.81 mV, PMOS sources 0.57 mV, NMOS sinks 0.63 mV, the rest 0.04 mV. The
  kit's matching constants give 1.72, 0.76 and 0.54 mV for the same groups.
- The lvt pair (80 um2 a side) sets it. Its matching constant is about twice that of pfet_01v8, which
  cannot be used here because of the tail's headroom at ss_cold. With the sources and sinks made four
  times larger, the pair would still need about 6.5 times its area, about 3 pF of gate on each
  summing node against Ci1 = 1.6 pF, which about halves the feedback factor.

## Next attempts

- Chopping OTA1 at fs/2, which also takes the sinks' flicker out of the band.
- Subtracting the offset that the trim procedure's first capture measures.

## The CI run of the same design

With the merged extraction (one draw per device written with m and mult, in place of one a finger)
the clean-clone CI run gave a mean of +0.03 mV, sigma 1.66 mV and -4.9 to +5.0 mV, also missed.
