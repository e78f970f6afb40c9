JURMA offsets of both comparators for the model, by successive approximation

* SUPPLY AND CLOCK
Vdd vdda 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 20n 1n 1n 160n 333.333n)
Rclk clk_src clk 100

* INPUTS
* As comparator_offset, with one search for each comparator in the same transients: the first
* decision (20 ns) is taken on the preset input and the second (353 ns) on each one's own trial
* input, which takes over at 220 ns. Each side is driven through 5 kOhm into 0.3 pF around 0.9 V.
Vpre pre 0 dc 0
Vtrial1 trial1 0 dc 0
Vtrial2 trial2 0 dc 0
Vwin win 0 PWL(0 1 220n 1 221n 0)
B1p s1p 0 V = 0.9 + 0.5 * (v(win) * v(pre) + (1 - v(win)) * v(trial1))
B1n s1n 0 V = 0.9 - 0.5 * (v(win) * v(pre) + (1 - v(win)) * v(trial1))
B2p s2p 0 V = 0.9 + 0.5 * (v(win) * v(pre) + (1 - v(win)) * v(trial2))
B2n s2n 0 V = 0.9 - 0.5 * (v(win) * v(pre) + (1 - v(win)) * v(trial2))
R1p s1p in1p 5k
R1n s1n in1n 5k
R2p s2p in2p 5k
R2n s2n in2n 5k
C1p in1p 0 0.3p
C1n in1n 0 0.3p
C2p in2p 0 0.3p
C2n in2n 0 0.3p

* STEP CONTROL
* breakpoints every 25 ps for 6 ns from each rising edge, as in comparator_offset
Vfine1 fine1 0 PULSE(0 1 19.9n 25p 25p 25p 100p 61)
Vfine2 fine2 0 PULSE(0 1 353.2n 25p 25p 25p 100p 61)

* CMP1 AND CMP2
X1 in1p in1n clk q1 q1b vdda 0 jurma_comparator
X2 in2p in2n clk q2 q2b vdda 0 jurma_comparator
Cq1 q1 0 25f
Cq1b q1b 0 25f
Cq2 q2 0 25f
Cq2b q2b 0 25f

.csparam supply = {vdd}

.control
set num_threads=1
save q1 q1b q2 q2b

* SEARCH
* One search from a low decision, which checks the ends of +-128 mV and then halves the interval
* nine times, to 0.5 mV (0.06 %FS). comparator_offset searched from both sides and found hysteresis
* of 0 to 0.125 mV, its own resolution, over 30 samples (CI run of d67ac3a), so the rising threshold
* is taken as the offset.
let half = supply / 2
let failed = 0
alter vpre dc = -0.3
let expect_preset = 0
let low1 = -0.128
let high1 = 0.128
let low2 = -0.128
let high2 = 0.128
let step = 0
while step < 11
  if step = 0
    let level1 = low1
    let level2 = low2
  else
    if step = 1
      let level1 = high1
      let level2 = high2
    else
      let level1 = (low1 + high1) / 2
      let level2 = (low2 + high2) / 2
    end
  end
  alter vtrial1 dc = $&level1
  alter vtrial2 dc = $&level2
  tran 0.1n 530n 0 1n

  foreach k 1 2
    let q_preset = -100
    let qb_preset = -100
    let q_trial = -100
    let qb_trial = -100
    meas tran q_preset find v(q{$k}) at=340n
    meas tran qb_preset find v(q{$k}b) at=340n
    meas tran q_trial find v(q{$k}) at=525n
    meas tran qb_trial find v(q{$k}b) at=525n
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
          let high{$k} = level{$k}
        else
          let low{$k} = level{$k}
        end
      end
    end
  end
  destroy all
  let step = step + 1
end
let rise1 = (low1 + high1) / 2
let rise2 = (low2 + high2) / 2

* FIGURES
if failed > 0.5
  echo model_comparators: a decision was missing, undecided or outside +-128 mV, no figures printed
else
  let cmp1_offset_mv = 1e3 * rise1
  let cmp2_offset_mv = 1e3 * rise2
  echo "cmp1_offset_mv = $&cmp1_offset_mv"
  echo "cmp2_offset_mv = $&cmp2_offset_mv"
end
.endc

.end
