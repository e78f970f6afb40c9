# Design notes

Failures met while building the first cut, each with its cause and fix.

## Modulator bench

- **DC code at half the input.** The first `mod_dc` run with ideal stand-ins for the OTA and
  comparator read 0.253 FS at a +0.5 FS input. The CTIA sources moved each side by 0.2 V per unit
  of full scale, where full scale is 0.8 V differential and so 0.4 V a side. The sources now use
  0.4 V a side, and the stand-in run read 0.4999 FS.
- **Bench parameters in the control block.** `tran` and `meas` lines in `.control` do not expand
  `{param}` expressions, so the stop time and window were empty. The timing parameters are passed
  with `.csparam` and combined with `let`.
- **A one-clock delay error hides in SNDR.** Shifting y1 by a clock against y2 leaves second-order
  shaped first-stage noise, and an ideal run lost only 1.2 dB. The combiner test therefore checks an
  exact hand-worked sequence, which catches the delay, and uses SNDR only for the sign of y2.

## Comparator

- **Hysteresis from the SR latch.** The first cut decided every input under 400 mV with the sign of
  the previous decision. The NAND SR latch loaded the StrongARM outputs directly, and its input
  capacitance depends on the state it holds. Two inverters per side now sit between the latch and the
  SR latch, the first with a low threshold so that the common-mode dip of a slow decision never sets
  both inputs.

## Phase generator

- **Late delay too long.** A 70 kOhm delay resistor gave 3.9 ns at tt. A 50 um resistor (about
  51 kOhm) gives 3.0 ns.
- **Complement skew.** The pass-gate branch ran 80 to 155 ps behind the inverter branch. Slower
  pre-drivers and resized output drivers brought every complement within 35 ps at all corners run.

## Bias

- **VCMI buffer offset.** VCMI sat 8.4 mV above the divider tap, because the mirror's diode side was
  at 0.57 V against a 0.2 V output. A wider lvt load (16/4, mirror node at 0.43 V) and a longer pair
  (L = 4 um) brought it to 4 mV.
- **Settling read as 20 us.** Trapezoidal ringing made the load currents alternate by about 1% from
  step to step. The bench integrates with Gear's method.
- **A dead bias passed the time row.** At the cold corners a reference that never started settled at
  once to its leakage, and the 2% band around that read 0.1 us. The bench prints a settling time only
  when both sinks carry at least 1 uA and VCMI is above 0.1 V.

## Netlists

- **Side comments.** A `*` in the middle of a SPICE line is read as more device parameters, not as a
  comment. Sizing comments beside a device start with `$`.
