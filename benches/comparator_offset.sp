JURMA comparator input offset and hysteresis by successive approximation

* SUPPLY AND CLOCK
Vdd vdda 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 20n 1n 1n 160n 333.333n)
Rclk clk_src clk 100

* INPUTS
* Every trial is one transient of two clocks. The first decision (20 ns) is taken on the preset
* input, which leaves the latch in a known state, and the second (353 ns) on the trial input, which
* takes over at 220 ns. Both levels are DC sources set by alter, so the sample's mismatch is kept.
* Each decision is read from Q after the clock has fallen, where the logic samples it.
* Each side is driven through 5 kOhm into 0.3 pF around a 0.9 V common mode.
Vpre pre 0 dc 0
Vtrial trial 0 dc 0
Vwin win 0 PWL(0 1 220n 1 221n 0)
Bsp sp 0 V = 0.9 + 0.5 * (v(win) * v(pre) + (1 - v(win)) * v(trial))
Bsn sn 0 V = 0.9 - 0.5 * (v(win) * v(pre) + (1 - v(win)) * v(trial))
Rinp sp inp 5k
Rinn sn inn 5k
Cinp inp 0 0.3p
Cinn inn 0 0.3p

* STEP CONTROL
* The latch resolves within about 0.5 ns of the clock edge, and a largest step of 0.2 ns there
* decided inputs of 10 mV the wrong way. Breakpoints every 25 ps for 6 ns from each rising edge
* keep the step small where the decisions are made, so the rest of a trial can take 1 ns steps.
* This gave the same thresholds as a 20 ps step everywhere.
Vfine1 fine1 0 PULSE(0 1 19.9n 25p 25p 25p 100p 61)
Vfine2 fine2 0 PULSE(0 1 353.2n 25p 25p 25p 100p 61)

* DEVICE UNDER TEST
X1 inp inn clk q qb vdda 0 jurma_comparator

* DAC SWITCH GATES
Cq q 0 25f
Cqb qb 0 25f

.csparam supply = {vdd}

.control
set num_threads=1
save q qb

* SEARCH
* A preset of -0.3 V gives the threshold from a low decision (rising), +0.3 V the one from a high
* decision (falling). Each search first checks the decisions at the ends of +-128 mV, then halves
* the interval eleven times, to 0.125 mV.
let half = supply / 2
let failed = 0
let threshold_rise = 0
let threshold_fall = 0
foreach preset -0.3 0.3
  alter vpre dc = $preset
  let expect_preset = 0
  if $preset > 0
    let expect_preset = 1
  end
  let low = -0.128
  let high = 0.128
  let step = 0
  while step < 13
    if step = 0
      let level = low
    else
      if step = 1
        let level = high
      else
        let level = (low + high) / 2
      end
    end
    alter vtrial dc = $&level
    tran 0.1n 530n 0 1n

    * decisions
    let q_preset = -100
    let qb_preset = -100
    let q_trial = -100
    let qb_trial = -100
    meas tran q_preset find v(q) at=340n
    meas tran qb_preset find v(qb) at=340n
    meas tran q_trial find v(q) at=525n
    meas tran qb_trial find v(qb) at=525n
    if q_preset < -50 | qb_preset < -50 | q_trial < -50 | qb_trial < -50
      let failed = 1
    end
    if abs(q_preset - qb_preset) < half | abs(q_trial - qb_trial) < half
      let failed = 1
    end
    let bit_preset = q_preset gt half
    let bit = q_trial gt half
    if bit_preset ne expect_preset
      let failed = 1
    end

    if step = 0
      if bit > 0.5
        let failed = 1
      end
    else
      if step = 1
        if bit < 0.5
          let failed = 1
        end
      else
        if bit > 0.5
          let high = level
        else
          let low = level
        end
      end
    end
    destroy all
    let step = step + 1
  end
  if expect_preset > 0.5
    let threshold_fall = (low + high) / 2
  else
    let threshold_rise = (low + high) / 2
  end
end

* FIGURES
if failed > 0.5
  echo comparator_offset: a decision was missing, undecided or outside +-128 mV, no figures printed
else
  let offset_mv = 1e3 * (threshold_rise + threshold_fall) / 2
  let hysteresis_mv = 1e3 * (threshold_rise - threshold_fall)
  print offset_mv hysteresis_mv
end
.endc

.end
