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

- **Run time.** A `mod_dc` run takes about 6 minutes of one core at tt, not the 2 minutes planned.
  A 30-clock run with `rusage` showed about 110 accepted time points a clock at 5 to 6 Newton
  iterations each, and 70% of the time in device evaluation of about 450 BSIM4 instances. The
  phase generator, the comparators and the DAC gates put about a dozen sharp edges in every clock,
  and each needs its own fine steps. KLU cut the time by 30% and stays in the deck. Looser
  tolerances (abstol, vntol) gained under 10%, and a larger trtol was not taken because it trades
  accuracy of the charge transfer for time.
- **Runs killed at the corners.** With 19 runs sharing 8 cores the ff_cold runs passed the bench's
  10 minute limit and gave no value. A ff_cold run takes about 18 minutes of one core: a 12-clock
  run showed about 150 time points a clock at 11 Newton iterations each, all of them on the clock
  edges. Gear integration, a larger trtol, looser tolerances and rshunt changed that by less than
  10%. The bench's limit is now 60 minutes, and the whole sign-off takes about 30 minutes on 8 cores.

## OTA

- **OTA powered up with no current.** The whole modulator at tt read -83% FS at 0 FS with V2 at the
  rail. Inside OTA1 VBN sat at 0.37 V and VBPC at 1.73 V, so every branch was off. The sink
  reference VBN is fed through a PMOS cascode biased by VBPC, and VBPC was pulled down by a sink
  gated by VBN, a loop with a stable zero-current state. `ota_ac` never saw it, because its
  operating point converged to the live state. VBPC's sink now mirrors the VBNC diode, which is fed
  from IBIAS alone.
- **Mirror copy carried 25% too much.** The kit picks its model bin from the total width, so a 2 um
  copy of a 50 um device used other parameters. Every mirror is built from unit devices with `m`
  (and `mult`, so that mismatch still scales with area).
- **Summing nodes at 0.05 V in `ota_ac`.** Junction leakage of a few pA outweighed the 1 TOhm ties
  at tt and more at ff_hot. Each tie is now driven by a filtered DC loop that is open in AC.
- **Loop gain near -1 at low frequency.** The differential and common-mode probes first shared AC
  runs, and the large common-mode injection leaked through the P and N asymmetry of the DAC levels.
  They now run separately.
- **No operating point at ss_cold, ss_hot and ff_hot.** Unequal leakage on the two summing nodes,
  times 1 TOhm, made a differential input offset that drove the open differential loop to the
  rails. A DC loop in the bench holds the output difference at zero.
- **OTA1 gain of 56 dB at ff_hot.** The lvt pair's common source is only 0.57 V there, which left
  it at the edge of saturation. VBNC was lowered, the PMOS cascodes made 1 um and the NMOS cascodes
  1.5 um long, and the sinks widened. The gain is now 61.2 dB there, the smallest margin of the
  OTA rows.
- **PMOS sources at 0.27 V.** The first VBPC diode left the sources with little Vsd and a gds of
  8 uS. The diode was resized and leaves 0.37 V.

## Recorded runs

- **Supply ramp crawled in `int1_step`.** With a 0.5 ns maximum step over the whole run, the ramp
  had not passed 0.45 us after 5 minutes of simulation. The cause was not found. The step is left
  free, and a pulse train puts a breakpoint every 0.25 ns in the worst PHI2 only, so a run takes
  1.7 minutes.
- **False slew peaks.** `deriv()` fails its polynomial fit at breakpoints and gave spikes. The slope
  is read from a capacitor probe instead (an E source driving 1 pF into a 0 V meter, in the bench).
- **Wrong peak read as the slew rate.** The P2 edge and the kick through Ci1 gave slope peaks before
  real slewing. The peak is taken only after V1 turns towards its final value.
- **Holding resistors in the noise.** The current noise of the 1 TOhm ties swamped the result below
  1 kHz. They and the servo resistors of the operating-point hold are set `noisy=0`.
- **Noise plot names shift.** A single-point `.noise` run makes no totals plot, so fixed plot names
  failed. Each run's plot is captured with `$curplot`.
- **OTA1 sampled thermal noise over budget.** Referred to the OTA's input and folded by sampling,
  the signal-path devices give 22.6 uV at tt and 23.7 uV at ss_hot, against 16 uV budgeted, while
  flicker is within its budget. With the chopper and its 4/0.15 lvt input switches, held in one
  state, OTA1 and the chopper give 22.0 uV at tt and 23.4 uV at ss_hot (`make noise`). Settling has a large margin (a residual of 0.003 of 2^-11 at
  ss_cold), so a narrower OTA1 bandwidth or sinks at a lower gm/ID can recover it. This is open and
  matters to the model's SNDR.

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

## Drawable netlist and input common mode

- **What the drawable netlist moved.** With the capacitors as 200 fF units, the pair in fingers and
  the bias from unit devices (schematic, VCMI still 0.2 V), `mod_dc` at tt gave DC-code errors of
  +0.049, +0.012 and -0.024 %FS at -0.5, 0 and +0.5 FS (before: +0.037, -0.012, -0.037) and 443 uW
  (before: 431 uW). IREF rose from 10.0 to 10.25 uA at tt. `ota_ac` moved by under 1 dB and 2 degrees
  except OTA1's gain at ff_hot, below.

- **OTA1 gain at ff_hot fell to 58.2 dB.** Writing the input pair as 16 fingers of 5 um moved it into
  another model bin (2.5 dB), and the bias mirrors built from 2.4 um units raised IREF at ff_hot from
  13.9 to 14.35 uA (0.5 dB). The pair's common source is lowest at ff_hot, where it sat at the edge of
  saturation.
- **Pair out of saturation at INCM = 1.0 V.** With `ota_ac` taking the input common mode, OTA1 at
  ff_hot gave 65.4 dB at 0.8 V, 60.7 dB at 0.9 V, and failed its operating-point check at 1.0 V.
  VCMI was raised from 0.2 to 0.4 V (the divider tap at two units of nine), which lifts the pair's
  common source by 0.2 V. The worst gain is now 63.8 dB (ff_hot, 1.0 V) and the tail keeps 345 mV
  over saturation at ss_cold and 0.8 V. The stated 0.8 to 1.0 V range is kept.
- **OTA1 gain of 58.5 dB at fs, 85 C, 1.7 V.** At this crossing of the locked corners, with a 1.0 V
  input common mode, the summing nodes sat at 0.28 V and the least saturation margin of OTA1's signal
  devices fell to 67 mV, so the pair's output resistance collapsed. VCMI is now 2/8 of VDDA (0.45 V
  at 1.8 V), one divider unit fewer above the tap. The margin there is 112 mV and the gain 61.4 dB,
  and the tail keeps 300 mV over saturation at ss_cold and 0.8 V. `vcmi_loop` checks VCMI against
  2/8 of VDDA. The attempts are kept in doc/runs/crossed_ota_gain_attempts.md.

## Drawn first integrator

- **LVS refused the schematic.** The wire-load capacitors are ideal elements, which signoff will not
  match against a layout. The drawn cells lost their wire-load groups when they got their layout.
- **Device probes found nothing.** Extraction renumbers devices (X0, X1 ...), so `ota_ac`'s saturation
  checks on `@m.xota...` failed. The bench now rebuilds one finger of each signal device group on
  buffered copies of the OTA's own node voltages and reads vds and vdsat there.
- **Singular matrix in the replicas.** Their copy nodes were named like the ports (fp and FP), and
  ngspice ignores case, so each copy source drove the OTA's own node. The copies now start with c.
- **`ota_ac` spent minutes in gmin stepping.** The extracted netlists did not converge directly from
  zero. Node sets on the outputs and summing nodes and `itl1=1000` gave an operating point in 18 s at
  tt. At ss_cold gmin stepping is still needed (about a minute for each of the five operating points
  of a run), so the bench's time limit is 30 minutes. KLU refuses node sets and was slower without them.
- **mod_dc four times slower.** Magic writes one device a finger, 353 in the OTA against 42 in the
  schematic, and a mod_dc run at tt passed 24 CPU minutes. `make extract` merges parallel fingers
  back into devices with m (scripts/merge_fingers.py), keeping every extracted capacitor and the
  total junction areas, and signoff simulates that netlist (`extracted` in signoff/jurma.toml). The
  merged OTA gave the same `ota_ac` figures within 0.2%.
- **Unused port.** jurma_sc1's P2DB drives no device. The layout carries it as a labelled stub so
  that the ports match.
- **Chopper output coupled to its input clock.** In the first cut of `jurma_chop` the ON trunk ran
  beside the CHBI trunk with 1.0 fF between them, which would put CHBI's edges on one output only.
  A VSSA trunk between the two rows brought it to 0.02 fF.
- **Two output nfet fingers as one device.** The generator alternates the gate contact of an
  l = 0.15 um device from finger to finger, and the output row has no room to wire both sides, so
  each output nfet is drawn as two separate single-finger devices.
- **Layout pictures without a title.** The PNG script skipped its title quietly when PIL was
  missing. The title is now drawn by KLayout and PIL is not used.

## Mismatch

- **Comparator offset over budget.** 30 samples gave a mean of -1.1 mV and sigma 10.2 mV, so the
  3 sigma band reached -31.6 mV. The budget had taken the sigma of one device, not of the pair, and
  left out the latch. The pair is now 3/0.5 um a side (1.5 um2), which gave sigma 7.5 mV.
- **OTA1 offset over budget.** 30 samples gave sigma 1.9 mV against the 0.83 mV that 3 sigma
  of 2.5 mV allows. The lvt pair gives 1.8 mV of it, because pfet_01v8_lvt matches about half as
  well as pfet_01v8 per area. Area alone would need about 6.5 times the pair and would halve the
  feedback factor. OTA1 is now chopped: `jurma_chop` swaps its inputs and outputs at every falling
  edge of P1, from a toggle flip-flop in `jurma_chopclk`, so the integrator takes the offset with
  alternating sign. 30 samples gave sigma 0.04 mV (doc/runs/ota1_offset_attempts.md). The chopper
  costs OTA1's loop 14% of its unity-gain frequency (49.9 to 43.0 MHz at tt, drawn) and 1 to 2
  degrees.
- **A chopped offset read as exactly zero.** The first chopped `ota_offset` averaged the operating
  points of the two chopper states. The switches carry no DC current, so the two offsets cancel
  exactly and every sample printed 0, which signoff refused as a figure that mismatch does not move.
  The bench is now a transient of the clocked first integrator, and the offset is read from the
  drift of V1 over whole chopper periods, which takes in the switches' charge injection.
- **Chopper made a gain error.** The first chopper toggled at the rising edge of P2, with CH and
  CHB from one inverter each, and `mod_dc` at +0.5 FS read +0.43 to +0.83 %FS at ss_cold, ff_cold and
  ff_hot, against 0.02 %FS before. The pair's gate capacitance (about 0.5 pF a side) was swapped
  between the summing nodes just as Cs1 dumped its charge on them, and for a moment all four switches
  of each side conducted. Non-overlapping phases alone made it worse (+0.53 to +1.20 %FS), because
  the output swap then came first and kicked the summing nodes through Ci1 before the input swap.
  The chopper now toggles at the falling edge of P1, when the summing nodes are quiet, and its input
  switches open and close before its output switches. The same runs then gave +0.07 to +0.13 %FS.
  What is left follows V1 / A at the swap, the pair's gate charge times the virtual-ground error.

- **The chopper made stage 1's integrator grow.** Every `mod_dc` fit of the chopped version gave a
  stage-1 pole above 1, leak1 from -0.0012 to -0.0026, which un-cancels the first stage's
  quantization noise (the stage equations lose 2 to 5 dB at -2e-3). CMP1 reset as P1 fell, and its
  reset kicked V1 and, through Ci1, the summing nodes just as the chopper's input switches opened,
  so each swap froze a V1-dependent difference into the pair's gate charge. On the new `stage1` bench
  at tt the chopper as built read -1.98e-3, held still +2.5e-4, toggled as P2 falls +5.1e-4, and with
  CMP1 clocked from P1D, so that it resets a few ns after the swap, +6.5e-5
  (doc/runs/stage1_leak_variants.md). CMP1 now takes P1D. It decides as P1D rises, a few gate delays
  after P1, and resets after the swap, while the summing nodes are cut off from Cs1 and the OTA
  settles the kick during PHI2. leak1 is +2e-5 to +2.3e-4 at the five corners of that run, so the
  input pair keeps its size.

- **The chopper's order and margins were checked by nothing.** `chopclk` counted state changes
  only, on the phase generator and chopper clock alone, so CLK and CLKB swapped at the chopper
  clock's instance toggled the chopper as P1 rose and still read 8. The bench now runs jurma_mod for
  11 clocks and times every chopper edge against P1's fall, P1D's fall and P2's rise in eight swaps,
  four each way. The swapped clock (fault `chopclk_swapped`) reads -160 ns of top-plate margin.
  A run takes about 28 s against 7 s before.
- **Input switches closed only 0.09 ns ahead at ff_cold.** The output pfets' phase (CHN, CHBN)
  followed the input phase through one fast inverter, so at ff_cold it crossed mid-rail 0.092 ns
  after the input phase, against the 0.1 ns that the row asks. The nfets of those inverters (XDANN,
  XDBNN) are now 1 um instead of 2 um, which gives 0.149 ns at ff_cold. The margin from the swap's
  last edge to CMP1's reset fell to 0.84 ns at ss_cold_rclow, against 0.5 ns asked
  (doc/runs/chopclk_corners.txt).
- **Two traps in ngspice's control language.** Indexing a list variable with `$var[0]` is not
  0-based and gave the first element twice, so the chopper bench keeps separate variables. A node
  that is a port of the tested subcircuit takes the top-level name, so the bench's own test drives
  internal nodes to get the `xmod.*` names.

- **The chopper's input nfets cut off in the kick.** The charge-transfer kick lifts the summing
  nodes to 0.77 V at ss_cold with INCM 0.8 V, where the standard 2/0.15 nfets measured 7.7 kOhm
  (45 kOhm at 0.85 V). They are now lvt nfets of 4/0.15, 0.87 kOhm at 0.77 V and 1.15 kOhm at
  0.8 V (doc/runs/switch_resistance_ss_cold.txt, `make switches`).
- **Wide input switches made stage 1 leak.** With lvt switches of 16 um, leak1 on `stage1` was
  +1.55e-3 at tt against the ±6e-4 row. It grew by about 1e-4 per um of width (2 um 8.7e-5, 4 um
  2.1e-4, 8 um 6.3e-4), and a 2.5 times stronger drive of CHI and CHBI did not change it. The
  switches are held to 4 um, which reads 2.1e-4 at tt and 4.3e-4 at ff_hot.
- **The largest-step bench misread the step.** With the chopper in, `int1_step` read -0.587 V
  instead of -0.682 V at ss_cold, because the chopper swaps about 4 ns before PHI2 rises and throws
  V1 by 0.1 V. V1 before the step is now read 1 ns before P1 falls. Extraction renumbers the OTA's
  devices, so the bench reads OTA1's supply current through a 0 V source in place of the tail's.
- **A notch at the input switches' crossing.** Metal1 bars of 0.23 um under 0.26 um via pads left
  a 15 nm notch (m1.2). The bars are 0.26 um.
- **Two kit libraries disagree.** The switch sweep with the kit's ngspice library gave 7.8 kOhm where
  the combined library, which signoff simulates with, gave 5.5 kOhm at 0.75 V. The sweep uses the
  combined library.

## Phases and comparator

- **Comparator bench voided itself.** With the default reltol and 0.2 ns steps ngspice decided the
  1 and 2 mV inputs the wrong way, Q did not toggle and the delay measure found nothing. The bench
  now runs at reltol 1e-4 and 0.1 ns, whose bits match a 0.02 ns run, and a wrong bit is counted
  rather than voiding the run. `mod_dc` and `stage2` still take their decisions at the default
  tolerances, where a bit within a few mV of zero may be the simulator's, which the loop treats
  like comparator noise.
- **Non-overlap under 1 ns at ss.** The late-phase delay is 4.5 ns at ss_cold against the 5 ns gap
  of the clock inputs, so P1D fell after PHI2 had risen and only the three-stage gate held P2
  back, for 0.63 to 0.73 ns. At ff, 85 C, 1.7 V with slow passives the gate was not active at all
  (0.86 ns). The gating inverters (XM1, XM2, XM27, XM28) are now 2 um long, which gives at least
  1.5 ns at every corner and crossing while the top plate still opens 2.2 ns or more first.
- **Comparator kickback doubled.** The wider input pair raised the kickback on the bench's
  5 kOhm / 0.3 pF inputs from 13 to 27 mV, and 6.5 uV of it is left at the next decision.

## Stage-2 fit

- **A swapped y1 passed at 0.3 FS.** With the stage-2 bench driven by an ideal stage 1 at 0.3 FS, a
  stage 2 with y1 and its complement swapped stayed in range and only the sign of the weight ratio
  showed it. The drive is now 0.62 FS, where a swapped stage 2 rails, and the weight ratio has a row.
- **0 FS cannot be fitted.** Stage 1 idles at fs/2 there, so v1 and y1 are collinear. The fit refuses
  with a message and the mod_dc rows on the fit read the -0.5 and +0.5 FS runs.


## Run time

- **mod_dc at ff_cold about 1.8 times slower.** At ff_cold ngspice's Newton solve fails on
  about four time steps a clock, at the comparators' decide and reset edges and at the P2D edges,
  where a step grown to 0.1 to 0.7 ns runs into an edge that finishes in 10 to 50 ps on nets of 1 to
  2 fF. Each failure costs at least 100 iterations of the whole modulator. No other corner has any.
  Raising four comparator output-stage wire loads to 4 fF gained only 5% at ff_cold and cost 3% at
  tt, so it was not taken. The figures are in doc/runs/mod_dc_times.txt.
  In the CI run of the chopped version ff_cold took 14 minutes against 8 to 9.5 at the other
  corners, 1.6 times as long.
  These failed solves were seen on an earlier version; the itl4 runs below found none in the
  present one.
- **Cause at ff_cold: the late phases' delayed rise.** Profiling runs of mod_dc (26 clocks, -0.5 FS,
  Newton iterations counted by ngspice) swapped one block at a time for ideal sources. With ideal
  phases ff_cold took 23.7 thousand iterations against 34.7 thousand, and an ideal chopper clock
  saved nothing. Inside the phase generator, removing the RC line of phase 2 alone gave 26.6
  thousand, and of phase 1 alone 32.8 thousand; longer or wider receiving inverters, and more
  capacitance on the late, late-bar and NAND nodes, changed nothing. The RC line delayed P2D's rise
  by 2.6 ns, so the DAC's charge transfer started in a second burst of edges after P2's. Bottom-plate
  sampling needs only the late phase's fall to be delayed, so an nfet across each line's capacitor,
  gated by the early phase, now empties it while the early phase is high: the late phases rise a
  few gate delays after the early ones and fall after the RC delay as before. The same profiling run
  gave 29.0 thousand iterations at ff_cold (-16%) and 19.6 thousand at tt (-5%), and the phases
  bench at tt, ss_cold and ff_cold kept its non-overlap (1.65, 1.95, 2.58 ns) and its top-plate
  margin (3.24, 4.53, 2.27 ns) within 0.05 ns of the CI run before. ff_cold is still about 1.5
  times tt: counted by time window in a +0.5 FS run, the excess sits at P1's fall (P1D, the chopper's toggle and the
  comparators' reset within 2.5 ns) and between P2D's fall and P1's rise.
- **A looser time-step tolerance moves the DC code.** trtol = 14 in place of 7 cut the analysis time of a 26-clock tt run by 31%,
  but the full mod_dc run at tt and +0.5 FS read +0.098 %FS against +0.049, -0.5 FS read -0.146
  against -0.147, the fit residuals grew by 30 to 50% and the code of 1/c moved from 16 to 15. It
  was not taken, and no other tolerance was changed.
- **Device bypass moves the DC code too.** `.option bypass=1` cut the device-evaluation time of a
  26-clock tt run by a fifth at the same iteration count, but the full runs at tt read +0.0490 %FS
  at +0.5 FS against +0.0367 without it, the fit residuals doubled, and stage 2's leak moved from
  3e-4 to 1.1e-3. It was not taken.
- **No Newton failures are left.** With itl4 at 10, 20 or 40 the 26-clock runs at tt and ff_cold
  took exactly the same iterations, so the rejected time points (about a fifth) are truncation-error
  rejections, not failed solves. A largest step of period/16, /32 or /64 in place of period/8 was
  no faster.
- **Node sets from tt do not carry to the cold corners.** `ota_ac` with node sets on every internal
  node of the four OTAs and the two bias blocks, at their tt values, solved tt and ff_hot without
  gmin stepping (about 20 s a run here, against 54 and 280 s in the last CI run on a fully loaded
  machine), but ff_cold still fell into gmin stepping and took 364 s against 240 s without them on
  the same machine, and ss_cold 138 s. Node sets referred to VDDA were no better at
  ff_cold. The bench was left as it was. A lower itl1 or a smaller gmin factor changed one ff_cold
  operating point (about 7900 iterations, 50 s) by under 10%.
- **The chopper's toggle row ran the whole first integrator.** `chopper_toggles` read its count from
  `ota_offset`, so each corner, and each corner again under the planted fault, ran a 29-clock
  transient of the first integrator and stage 2. It now reads `chopclk`, the phase generator and
  the chopper clock loaded by the drawn chopper (7 s a run), and `ota_offset` prints no offset
  unless the chopper changed state in every clock of its window.
- **`ota_ac` solves its operating point five times.** Driving the AC sources with `alter` in place
  of `alterparam` and `reset` gave the same figures at tt and ss_cold but was no faster (271 s
  against 219 s at ss_cold), because every `ac` still solves the operating point with gmin stepping.
  It was not taken.
  The separate `op` is gone: the first `ac` keeps its operating point (`keepopinfo`) as the plot
  op1, and the checks read it there, so a run solves four operating points. tt gave the same checks
  and figures to the last printed digit.
- **Bias time.** The bench gave the bias 45 clocks (15 us) before its 32 settling clocks, while VCMI
  settles within 2% in at most 6 us. With 20 clocks a run is about 6% shorter, and tt and ff_cold
  gave the same DC codes as with 45.
- **CI still over 45 minutes.** With the late phases' rise, the chopper's own bench, one operating
  point less in `ota_ac` and the configurations side by side, the clean-clone CI took 47.8 minutes
  and 360 CPU minutes, against 63.2 and 444. The CPU time alone is 45 minutes of 8 cores, three
  quarters of it in the 28 `mod_dc` runs that the locked rows and the review's rows ask for, at
  about 800 Newton iterations a clock at tt. In 26-clock runs at tt a chopper that stands still saved
  9% of those iterations, and ideal phases 9% (before the late phases' change), so no single block
  holds the rest.
- **No time-step option holds the reference.** Against reference runs of `mod_dc` at reltol 1e-4
  and trtol 3.5 (tt and ff_cold, +0.5 FS; a run with trtol 1 at tt agreed within 1e-5 on c), the
  deck's own tolerances move c by 1.3e-3 at tt and 2.5e-3 at ff_cold and leak1 by 1.1e-4 at tt, over
  the 1e-3 and 1e-4 allowed. trtol 14, trtol 10, bypass, both together and chgtol 1e-13 save 5 to 45%
  of the CPU time but move c by 1.7e-3 to 3.8e-3, and chgtol 1e-13 sent stage 2 to its rails at tt
  (doc/runs/numerics.md, `make numerics`). None was taken. The rows that read leak1 finely run on
  `stage1` at the reference's tolerances, and the code rows on c allow codes 1 to 30, about ±9%
  of c, against the deck's error of 0.25% or less.
- **signoff sim shortens its printed line.** After about thirty figures it ends with "and N more",
  so the first numerics record read every run as failed. The run scripts read the figures from the
  run folder's logs, and `make noise` appends the deck's whole figure list to its record.
- **`--at` with commas sweeps one parameter.** `--at level=0.5,incm=0.8` is a sweep of level over
  two values, one of them a word, and started six `mod_dc` runs. Each parameter takes its own `--at`.
- **A sweep run that missed a row of another corner.** `signoff sim` judges every row of a bench at
  the corner it is given and exits 1 when one is missed, so the ff_hot runs of the sweep, which
  missed the tt-only power row, were read as failed. The sweep keeps their figures and names the
  missed row in its table.

- **Gear integration is slower.** `.option method=gear` made `mod_short` at ss_hot, +0.5 FS, take
  208 CPU-seconds against 146 with the trapezoidal rule, so it was not judged against the reference
  (doc/runs/ci_budget.md).
- **ota_ac's operating point by transient is wrong.** ngspice's transient operating point
  (`optran`) reached a point in 4 s against 37 s of gmin stepping, but with the DC servos unsettled:
  output common mode 0.9 V off and negative saturation margins. The bench's operating-point check
  printed `op_ok = 0` at tt, ss_cold and ff_hot, so the gmin-stepped point stays.
- **Up to 16 runs on 8 cores.** Each configuration ran with every core, so a run cost a fifth more
  CPU than with 8 at once. `make signoff` now gives each configuration its share of the cores.

## Recorded runs after a circuit change

- **ota_noise named the former switches.** After the chopper's input switches became lvt nfets,
  `make noise` failed with "RHS ... msky130_fd_pr__nfet_01v8 invalid": the bench read the noise of
  XIAP to XIBN under the standard nfet's model name. The bench now reads them as lvt devices, and
  the run was made again.

## Model and trim procedure

- **Tian's probe read the noise source's drive.** The model's OTA deck started from `ota_noise`,
  whose Vnoise source carries an AC magnitude of 1 V in every analysis. In the loop-gain runs it
  drove the summing node as well, and the feedback factor read -8.7 dB against `ota_ac`'s -5.7 dB
  and the unity-gain frequency 106 MHz against 42.9 MHz. Vnoise is now driven in the noise runs
  only, and the deck reads 68.66 dB and 42.8 MHz at tt, as `ota_ac` does.
- **A hard clip at the cascodes' saturation edge.** The first model clipped V1 where OTA1's output
  cascodes leave saturation (the source node less XMP3's Vdsat, the folding node plus XMN3's Vdsat).
  At ff_hot that left ±0.78 FS, against the 0.85 FS that V1 reaches at -3 dBFS, and SNDR read 49.8
  dB with 1186 clipped clocks. OTA1's gain falls gradually past that edge, so the model now clips
  where the incremental gain has fallen 20 dB, from a DC sweep of the held output (±0.88 FS at
  ff_hot), and ff_hot reads 74.6 dB. The choice of 20 dB is the model's, and the gain lost before
  that point is not modelled.
- **The fine sweep of g ended at 0.85.** On the planted Cs2v fault (1/c = 0.67) the least in-band
  noise lay beyond the sweep, the bench stopped with an error, and signoff counts a crash as no
  catch. The sweep now runs from 0.5 to 2.
- **The trim fit windowed the cancelled output.** The first fit took a window over the 2^15 - 1
  samples of the combiner's output, where the fs/2 idle tone falls between bins and leaks into the
  band, so the zero-input pair was refused by the wrong rule. y1 and y2 are now windowed over the
  whole capture and the delay and difference applied to their spectra, where both idle tones land
  on exact bins.
- **A DC sweep under the sign-off's settings.** The swing sweep of the model's OTA deck took 100 to
  150 s in CI against 10 s when the deck was run by hand. signoff runs ngspice with
  `ngbehavior=hsa`, under which every point of that DC sweep started with gmin stepping (246 times
  in one run), and a model run took about 4 CPU-minutes against its 3. The sweep now covers only
  the ends of the output range in 50 mV steps and takes the gain at zero from the loop run, and
  the comparators are searched from one side only.
