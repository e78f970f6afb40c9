Design review of the modulator plan
===================================

The plan was reviewed before any circuit was drawn. Each finding below is a failing case that was
shown by arithmetic or by the ideal stage equations, with the fix that went into the design and the
test or run that covers it. Findings whose test belongs to a later part of the work say so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a shorted input, or at a simple fraction of full scale, stage 1 idles in a limit cycle at
       fs/2 or fs/4. No first-stage error falls in the band, so a search for the least in-band power
       runs to code 0 and SNDR falls to about 70 dB.
     - blocks sndr and noise_excess
     - The second capture is taken at the measured offset plus 1/256 FS, which puts the idle tone near
       5.9 kHz. The fit refuses when in-band power changes by less than a factor of 2 across the codes,
       or when a capture is short, saturated or missing.
     - ``jurma/trim.py`` and its unit tests: captures of the ideal stage equations with c = 0.93, 1.00
       and 1.07 give the code nearest 1/c within one step, and an exact zero-input pair, a missing,
       short, garbled, saturated or unequal capture are each refused. The ``model`` bench runs the
       same procedure on the model's captures at every corner, crossing and mismatch sample (row
       ``model_trim_code``, 1 to 30), and again with stage 2's weight on V1 scaled so that c reads
       0.96 and 1.04 (rows ``model_trim_low`` and ``model_trim_high``, within one step). Scaling Ci2,
       as first written, leaves c = a1 Cs2v / Cs2d unchanged, so the weight on V1 is scaled instead.
   * - R2
     - With a2 = 0.5, V2 spans 0.50 to 1.30 V a side, the whole OTA swing at ss, -40 C, 1.7 V. A
       minimum comparator pair (sigma 22 to 31 mV) then clips stage 2 and SNDR drops to 65 to 72 dB.
     - blocks sndr at ss_cold
     - a2 = 0.25 (Ci2 = 800 fF), comparator pairs with W L of at least 0.6 um2, offsets and swing in
       the headroom budget.
     - ``mod_dc`` prints the peaks of V1 and V2 on each side at every corner. The ``model`` bench
       takes both comparators' offsets and OTA1's swing from block runs at every corner, crossing and
       mismatch sample, and prints the model's V1 and V2 peaks and clipped clocks beside its SNDR.
   * - R3
     - With the clocks stopped, the CMFB control node and the summing nodes have no DC path, so an AC
       operating point is set by gmin and the output common mode runs to a rail.
     - blocks the OTA rows
     - The OTA brings its CMFB control node out (CMC). ``ota_ac`` holds it at its clocked steady value
       through 1 TOhm, ties the summing nodes to VCMI through 1 TOhm, and prints operating-point checks.
     - ``ota_ac`` at every corner, which prints no figure from a run whose checks fail.
   * - R4
     - The same OTA cell closes four loops. Stage 2 in PHI1 has the lightest load and the highest
       feedback factor, so its crossover is 2 to 3.5 times that of the loop usually measured.
     - costs margin
     - Both phase margins are the worst of all four loads, differential and common mode.
     - ``ota_ac`` at every corner.
   * - R5
     - Each side slews with half the tail current. With a 35 uA tail the largest step took 57 to 69 ns
       at ss_cold, and the bottom-plate step kicks the summing node 0.4 to 0.5 V below VCMI.
     - costs margin
     - OTA1 tail of 50 uA with output branches of at least 0.6 of the tail, a settling target of 2^-11,
       VCMI switches of standard NMOS with L of at least 0.5 um.
     - ``mod_dc`` prints the summing-node minimum. The recorded run ``make step`` (``int1_step``)
       drives the worst step into the extracted first integrator, OTA1 in its chopper, with stage 2
       as its load (VCMI 0.45 V). At ss_cold with INCM 0.8 V slewing ended 51 ns after PHI2 rose,
       the summing nodes stayed within 0.15 to 0.77 V, and the residual when PHI2 fell was 0.005 of
       2^-11 of the output swing. At ff_hot the figures were 19 ns, 0.17 to 0.75 V and 0.005.
   * - R6
     - With VCMI = 0.3 V the tail keeps 0.15 V against a 0.2 V saturation voltage at ss_cold, so gm
       falls where UGB has the least room.
     - costs margin
     - VCMI = 0.2 V and the input pair's well tied to its source. Once the pair was lvt (C1), VCMI was
       raised to 0.4 V for the gain at ff_hot and then to 0.45 V for the gain at fs, 85 C, 1.7 V (L2).
     - ``ota_ac`` prints the tail's Vsd less its saturation voltage (at least 50 mV at ss_cold, where
       it is 300 mV at INCM 0.8 V).
   * - R7
     - nfet_01v8 has about five times the flicker noise of pfet_01v8 per area. Sinks of 6.5/1 um give
       about 61 uV in band against the 20 uV budgeted, and the total reaches 72 dB with no margin.
     - blocks sndr on silicon
     - Sinks about 4 um long, sources of at least 2 um, the input pair about 1 um. The model takes
       the OTA's noise from ``.noise``.
     - The recorded run ``make noise`` (``ota_noise``), a ``.noise`` estimate of OTA1 in its
       integration-phase hold, referred to its own input over 46 Hz to 23.4 kHz. Flicker was 15.1 uV
       at tt and 15.5 uV at ss_hot, against 20 uV budgeted, with the four sinks the largest part.
       The sampled thermal noise was 22.0 and 23.4 uV against 16 uV budgeted. The ``model`` bench
       takes OTA1's in-band flicker and sampled thermal noise from ``.noise`` of the extracted
       netlist at each corner and sample, and its ``sndr`` rows hold with that noise.
   * - R8
     - At the first sizes the OTA1 offset sigma was about 3.3 mV against a 4 mV DC error limit, so about
       a quarter of parts would fail. The corner rows run without mismatch and cannot see it.
     - costs yield on dc_error
     - A DC error budget with OTA1 offset 3 sigma of at most 2.5 mV, met with long sinks and larger
       pair and source areas.
     - Row ``ota1_offset``: ``ota_offset`` with 30 fixed-seed samples at tt, 3 sigma at most 2.5 mV,
       and ``dc_error_mismatch``, the whole modulator at 0 FS with 5 samples (L5).
   * - R9
     - The start-up row allows 10 us, which is 30 clocks. A bench that counts its settling clocks
       from 0 V sees a modulator that starts working at clock 40 to 44 and DC errors of 0.5 to 0.95%.
     - costs margin on dc_error
     - ``mod_dc`` ramps the supply in 1 us and gives the bias 20 clocks (6.7 us) with the clocks
       running before its 32 settling clocks. The bias start-up target is 3 us, and VCMI settles
       within 2% in at most 6 us at every corner. With 15 us, tt and ff_cold gave the same DC
       codes.
     - ``mod_dc`` prints the bias settling time and the first clock from which y1 toggles normally.
       The planted start-up fault fails ``bias_startup``.
   * - R10
     - g = 0.90 + 0.20 code/31 puts 1.000 between codes 15 and 16, so the untrimmed value could be
       computed three ways.
     - cosmetic
     - g is held in 10 fractional bits by one formula, and code 16 (g = 1027/1024) is the untrimmed
       setting.
     - The Python combiner's unit test. The ``model`` bench prints the untrimmed g (1.0029, code 16)
       beside its SNDR. The logic bench will print the same.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The input capacitors have no reset switch, so the OTA input common mode settles at
       VCMI + 0.9 V - (INP + INN) / 2. With a standard PMOS pair at ss, -40 C, 1.7 V, one input held
       at 0.9 V and the other at 0.5 V put the pair's common mode at 0.4 V and left the tail 0.05 V.
       No range was stated, and the bench drove only balanced inputs around 0.9 V.
     - costs margin
     - The input pair is lvt, which leaves the tail 0.56 V or more over saturation at ss_cold. The
       port table states an input common-mode range of 0.8 to 1.0 V with balanced drive, whose
       upper end is set by the summing node's kick below ground.
     - The project row ``dc_error_input_cm``: ``mod_dc`` at ss_cold at both ends of the range, at
       -0.5 and +0.5 FS.

Cases from the review of the first transistor cut
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The windowed DC code weights y2 only through g (y2[n] - y2[n-1]), which the window telescopes
       to a few end terms. A stage 2 with y1 and its complement swapped rails, y2 sticks, and every
       DC-code and power row still passes.
     - blocks sndr and noise_excess
     - ``mod_dc`` and a short ``stage2`` bench fit both stage equations by least squares from V1 at
       the end of PHI1, V2 at the end of PHI2, y1 and y2, and print a1, stage 2's weights, the
       coefficient c = a1 kv / kd, the code nearest 1/c and the fit residuals.
     - Rows ``stage2_code``, ``stage2_residual``, ``stage2_weight_ratio`` at every corner,
       ``modulator_code``, ``modulator_residual1`` and ``modulator_residual2`` at every corner at
       -0.5 and +0.5 FS. The planted fault ``sc2_y1_swapped`` fails ``stage2_code``. The model takes
       stage 2's weights from a stage fit at its corner, so the planted fault ``sc2_cs2v_unit`` (Cs2v
       one unit too large a side, 1/c = 0.67) fails the model's ``sndr``.
   * - L2
     - ``ota_ac`` held the summing nodes at VCMI whatever the input common mode. With VCMI at 0.2 V
       and INCM at 1.0 V the lvt pair of OTA1 left saturation at ff_hot and its operating-point
       check failed (60.7 dB at INCM 0.9 V).
     - costs margin on ota_gain
     - ``ota_ac`` takes ``incm``. VCMI was raised from 0.2 to 0.4 V (two units of nine in the
       divider), which lifts both pairs' common source by 0.2 V. The crossed corner fs, 85 C, 1.7 V
       then gave 58.5 dB at INCM 1.0 V, and VCMI was raised again to 0.45 V (two units of eight). The
       tail keeps 300 mV over saturation at ss_cold and INCM 0.8 V, and the summing node gains 0.25 V
       of room. The stated input range of 0.8 to 1.0 V is kept.
     - Rows ``ota_gain_input_cm``, ``ota_ugb_input_cm``, ``ota_phase_margin_input_cm`` and
       ``cmfb_phase_margin_input_cm`` at INCM 0.8 and 1.0 V at every corner, ``dc_error_input_cm`` at
       ss_cold and ff_hot, ``summing_node`` at every corner and ``summing_node_input_cm``, and
       ``crossed_ota_gain`` at fs, 85 C, 1.7 V and INCM 1.0 V (``signoff/crossed.toml``).
   * - L3
     - Cs1 and Ci1 were single squares whose 2:1 ratio rested on an assumed edge growth, the input
       pair was one 80 um finger a side, and the bias's K = 4 was a 96 um device against a 24 um one.
     - blocks the drawn rows
     - Every capacitor of both stages is a count of one 200 fF cap_mim_m3_1 unit (Cs1 4, Ci1 8,
       Cs2v 2, Cs2y and Cs2d 1, Ci2 4). The pair is 16 fingers of 5 um a side, the bias mirrors are
       2.4 um units (K = 40/10). The DAC select gates of stage 1 are transistors inside jurma_sc1,
       so that the drawn cell is a leaf.
     - LVS of both drawn cells in ``signoff/first_integrator.toml``. Every bench of
       ``signoff/jurma.toml`` simulates the extracted netlists.
   * - L4
     - The VCMI follower's stability was shown nowhere.
     - specification: every feedback amplifier's stability
     - The follower senses its output through its own pin VCMIS, which the top level ties to VCMI,
       so a bench can break the loop there.
     - Row ``vcmi_buffer_phase_margin`` (``vcmi_loop``) at every corner.
   * - L5
     - No transistor run had mismatch, so the DC-error rows could not fail on offset.
     - costs yield on dc_error
     - Offset benches with fixed seeds. Matched devices are separate instances, and the extracted
       cells carry one device a finger, each with its own draw. OTA1 missed its 2.5 mV budget with
       an unchopped lvt pair and is now chopped at half the clock rate.
     - Rows ``ota1_offset`` (the drift of the chopped first integrator) and ``comparator_offset``
       (30 samples, 3 sigma, tt) and ``dc_error_mismatch`` (``mod_dc`` at 0 FS, 5 samples, tt).
       Row ``chopper_toggles`` (``chopclk``, every corner) holds the chopper's clock, and the
       planted fault ``chopper_clock_stuck`` stops the chopper and must fail it. ``ota_offset`` prints
       no offset unless the chopper changed state in every clock of its window.
   * - L6
     - The bottom-plate order, the non-overlap and the comparator's decisions fed no row.
     - costs margin
     - Rows on the existing benches.
     - Rows ``phase_nonoverlap``, ``top_plate_first``, ``comparator_errors`` and
       ``comparator_delay`` at every corner. The crossed corners are recorded in ``doc/runs/``.

Cases from the review of the drawn first integrator
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - 28 whole-modulator runs of 8.5 to 21.6 minutes made up 287 of the sign-off's 360 CPU-minutes,
       about three hours on a two-core machine, and the model adds to it.
     - blocks every landing
     - The locked rows run at tt, ss_cold and ff_hot. ss_hot, ff_cold and the crossings are the
       project's ``signoff/crossed.toml`` of short benches, with ``mod_short`` holding the stage fits,
       the summing node and the DC error that the stage-1 fit predicts at ss_hot and ff_cold. The
       full DC window there and the input common-mode runs that left CI are ``make sweep``. The
       time-step options were judged against reference runs at reltol 1e-4 and trtol 3.5.
     - The clean-clone CI run of 8fc74f4 took 71.3 minutes and 527 CPU-minutes on 8 cores. After
       three recorded attempts (doc/runs/ci_budget.md: runs moved to the sweep, time-step options
       and Gear, a shorter ``stage1`` and the cores shared between the configurations) the best run
       took 65.1 minutes (6ed1ffc) and the last 74.4 (d67ac3a), against the 35 aimed at, so this
       finding stays open. With the model the run of 08271ed took 87.7 minutes and 577
       CPU-minutes against the 45 aimed at (doc/runs/ci_cpu.md). No time-step option
       keeps c within 1e-3 of the reference (``make numerics``, doc/runs/numerics.md). ``make
       sweep`` (doc/runs/sweep.md) holds the runs that left CI.
   * - D2
     - Every fit of the chopped version gave stage 1 a pole above 1 (leak1 -0.0012 to -0.0026), which
       un-cancels the first stage's noise and costs 2 to 5 dB. CMP1 reset as P1 fell, and its kick
       on V1 and the summing nodes came just as the chopper's input switches opened, so each swap
       froze a V1-dependent charge.
     - blocks sndr at ff_cold
     - CMP1 is clocked from P1D and resets a few ns after the swap. leak1 on ``stage1`` went from
       -1.98e-3 to +6.5e-5 at tt (doc/runs/stage1_leak_variants.md), and is +2.3e-4 with the wider
       input switches of D5, at most +4.3e-4 over the eleven corners in the CI run of d67ac3a. The
       input pair keeps its size.
     - Rows ``stage1_leak`` (``stage1`` at reltol 1e-4, within 6e-4, every corner and crossing, and
       ``stage1_leak_mismatch`` on 5 samples), ``modulator_leak`` (``mod_dc`` at ±0.5 FS) and
       ``short_leak`` (``mod_short``), within 1e-3. ``make noise`` reruns OTA1's noise with its
       chopper held in one state. The model takes leak1 from a stage fit at its corner, never from
       a1/A, and carries the chopper's partition noise. Its ``sndr`` and ``noise_excess`` rows run at
       every corner and crossing, ss_hot and ff_cold among them.
   * - D3
     - The stage-1 fit had no term for the chopper's alternating offset. A one-sigma part leaves about
       6e-3 FS of residual and moves a1 and c.
     - the fit rows fail on a real part
     - The stage-1 fit takes the chopper's state, read at the end of PHI2, as a regressor, and prints
       its alternating term beside a1 and leak1.
     - Unit tests recover a planted alternating term with its a1 and leak. Rows ``stage1_a1`` (within
       1% of 0.5) and ``stage1_residual`` (2e-4 FS) at every corner and crossing and on 5 mismatch
       samples. Mismatch sample 2 leaves 3.3e-6 FS with the term and 6.6e-3 FS without it. The
       model carries the fitted alternating term at fs/2.
   * - D4
     - The chopper's edge and switch order were checked by nothing. CLK and CLKB swapped at the
       chopper clock's instance toggled it as P1 rose and still read 8 state changes.
     - a slip passes
     - ``chopclk`` runs jurma_mod and times every chopper edge. The first output inverters of the
       chopper clock are weaker, for 0.1 ns of closing order at ff_cold.
     - Rows ``chopper_swap_start``, ``chopper_swap_delay``, ``chopper_input_first_open``,
       ``chopper_input_first_close``, ``chopper_top_plate_margin``, ``chopper_reset_margin`` and
       ``chopper_p2_margin`` at every corner and crossing. The planted fault ``chopclk_swapped``
       must fail ``chopper_top_plate_margin``.
   * - D5
     - The chopper's input nfets (2/0.15, standard) measure 51 kOhm at 0.85 V at ss_cold, so they cut
       off during the charge-transfer kick, and the output gates' comment stated a fifth of their
       resistance.
     - costs margin on settling
     - The input switches are lvt nfets of 4/0.15, 0.87 kOhm at the 0.77 V that the largest step
       reaches at ss_cold with INCM 0.8 V and 1.15 kOhm at 0.8 V (``make switches``). Wider switches
       made stage 1 leak (1.55e-3 at 16 um), so the leak row sets the width. Every comment that
       states an on-resistance was measured again.
     - ``make step`` (``int1_step`` with the chopper, extracted, ss_cold at INCM 0.8 V and ff_hot).
       Rows ``summing_node_max`` (``mod_dc``), ``short_summing_max`` (``mod_short``) and
       ``step_summing_max`` (``int1_step`` at ss_cold, INCM 0.8 V), at most 0.8 V.
   * - D6
     - The drawn OTA and chopper are not matched as their comments claim (uneven coupling of the
       chopper's phases, no dummies at the pair's ends, unmirrored halves, CMFB phases over the pair).
     - costs offset
     - Not done here. The OTA is to be drawn again as explicit rows and wires with mirrored halves.
     - Belongs to the layout work that follows, and is listed in signoff/pending.
   * - D7
     - The layout fault covers the unit count only, and two swapped units pass LVS. The OTA script
       places and routes by rule.
     - a slip passes
     - Not done here. The sc1 script is to check each capacitor's units and centroid.
     - Belongs to the layout work that follows, with a second planted layout fault, and is listed
       in signoff/pending.
