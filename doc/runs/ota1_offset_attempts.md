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

## Offset subtraction, not taken

Subtracting the offset that the trim procedure's first capture measures would leave OTA1's offset in
place. The specification takes offset and DC error before trim, so this was not tried.

## Attempt 2: chopping OTA1

- Change: a chopper (`jurma_chop`) between `jurma_sc1` and OTA1 swaps both the OTA's inputs and
  its outputs at every falling edge of P1, driven by a toggle flip-flop (`jurma_chopclk`) whose
  phases open and close the input switches before the output switches. The integrator then takes
  the offset with alternating sign, one clock each, and its mean cancels. The drawn OTA and
  `jurma_sc1` are unchanged, and the chopper is a schematic with wire loads. The first version
  toggled at P2 and made a gain error of up to 1.2 %FS at +0.5 FS (doc/notes.md).
- Bench: `ota_offset` became a transient of the clocked first integrator with the input shorted and
  both references at VCM, so only the offset moves V1. The offset is the input that gives the same
  drift of V1 over eight clocks, four chopper periods. It includes the charge injection of every
  switch of `jurma_sc1` and of the chopper, which the earlier operating-point bench left out.
- Run: `signoff sim signoff/jurma.toml ota_offset --corner tt` (30 fixed-seed samples, extracted
  first integrator).
- Result: mean +0.02 mV, sigma 0.04 mV, mean plus and minus 3 sigma -0.09 to +0.14 mV. Met.
- With the chopper drawn and extracted, the clean-clone CI run gave a mean of -0.19 mV, sigma
  0.04 mV and -0.32 to -0.06 mV. The mean comes from the drawn cell's clock coupling, which differs
  by about 0.1 fF between the two sides.
- The first version of the chopper, toggled at P2 with overlapping phases, gave sigma 0.21 mV
  (-0.73 to +0.52 mV). The same bench with that chopper held in one state (a scratch copy with CH
  and CHB tied to the rails) gave sigma 2.1 mV over the first 19 samples, the unchopped figure of
  attempt 1 plus the switches.
- The whole modulator at 0 FS over the same five seeds (`signoff sim signoff/jurma.toml mod_dc
  --corner tt --samples 5 --at level=0.0 --at incm=0.9`, first version of the chopper) gave
  DC-code errors of +0.024, -0.000, -0.024, 0 and 0 %FS, against +0.329, -0.208, +0.073, -0.293
  and +0.086 %FS without the chopper in the CI run of the first design.

## The CI run of the first design

With the merged extraction (one draw per device written with m and mult, in place of one a finger)
the clean-clone CI run gave a mean of +0.03 mV, sigma 1.66 mV and -4.9 to +5.0 mV, also missed.
