JURMA comparator decisions, delay, kickback and supply current

* SUPPLY AND CLOCK
Vdd vdda 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 333.333n 1n 1n 160n 333.333n)
Rclk clk_src clk 100

* INPUTS
* Each side is driven through 5 kOhm into 0.3 pF, which stands in for the OTA output above its
* unity-gain frequency, the lightest load a comparator input sees. Input steps land at 240 ns,
* during the reset phase, so the 1.5 ns time constant has settled long before the next decision.
* The differential inputs are, in order: -2, +2, -2 mV, +0.4, -0.4 V, +1, -1 mV, +0.4 V, -1 mV,
* INP 1.3 V with INN 0.45 V, the reverse, +1 mV, -0.4 V, +1 mV and -1 mV.
Vinp sp 0 PWL(0 0.8990
+ 573.333n 0.8990 574.333n 0.9010
+ 906.666n 0.9010 907.666n 0.8990
+ 1239.999n 0.8990 1240.999n 1.1000
+ 1573.332n 1.1000 1574.332n 0.7000
+ 1906.665n 0.7000 1907.665n 0.9005
+ 2239.998n 0.9005 2240.998n 0.8995
+ 2573.331n 0.8995 2574.331n 1.1000
+ 2906.664n 1.1000 2907.664n 0.8995
+ 3239.997n 0.8995 3240.997n 1.3000
+ 3573.330n 1.3000 3574.330n 0.4500
+ 3906.663n 0.4500 3907.663n 0.9005
+ 4239.996n 0.9005 4240.996n 0.7000
+ 4573.329n 0.7000 4574.329n 0.9005
+ 4906.662n 0.9005 4907.662n 0.8995)
Vinn sn 0 PWL(0 0.9010
+ 573.333n 0.9010 574.333n 0.8990
+ 906.666n 0.8990 907.666n 0.9010
+ 1239.999n 0.9010 1240.999n 0.7000
+ 1573.332n 0.7000 1574.332n 1.1000
+ 1906.665n 1.1000 1907.665n 0.8995
+ 2239.998n 0.8995 2240.998n 0.9005
+ 2573.331n 0.9005 2574.331n 0.7000
+ 2906.664n 0.7000 2907.664n 0.9005
+ 3239.997n 0.9005 3240.997n 0.4500
+ 3573.330n 0.4500 3574.330n 1.3000
+ 3906.663n 1.3000 3907.663n 0.8995
+ 4239.996n 0.8995 4240.996n 1.1000
+ 4573.329n 1.1000 4574.329n 0.8995
+ 4906.662n 0.8995 4907.662n 0.9005)
Rinp sp inp 5k
Rinn sn inn 5k
Cinp inp 0 0.3p
Cinn inn 0 0.3p

* DEVICE UNDER TEST
X1 inp inn clk q qb vdda 0 jurma_comparator

* DAC SWITCH GATES AND BITSTREAM PROBE
Cq q 0 25f
Cqb qb 0 25f

.control
set num_threads=1
save clk q qb inp inn sp sn vdda vdd#branch
* The default reltol of 1e-3 with 0.2 ns steps decided the 1 and 2 mV inputs the wrong way at
* all five corners. With reltol 1e-4 and 0.1 ns steps the bits match a run at 0.02 ns steps.
option reltol=1e-4
tran 0.05n 5340n 0 0.1n

* SEQUENCE
* Decision k is taken at the CLK rising edge k * 333.333 ns and read 10 ns before the next one.
* The inputs alternate in sign, so every right decision toggles Q and QB. A wrong one counts as an
* error, and its outputs are still searched for a late edge or a glitch.
let tper = 333.333e-9
let half = v(vdda)[0] / 2
compose expect values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let count = length(expect)
let errors = 0
let decisions = 0
let timed = 0
let delay = 0
let kick = 0
let residual = 0
let failed = 0
let kick_p = v(inp) - v(sp)
let kick_n = v(inn) - v(sn)
let kick_d = kick_p - kick_n
let kick_diff = 0

let k = 1
while k <= count
  let t_edge = k * tper
  let t_from = t_edge - 2e-9
  let t_to = t_edge + 100e-9
  let t_sample = t_edge + tper - 10e-9
  let t_kick_from = t_edge - 50e-9
  let t_kick_to = t_edge + 230e-9
  let t_left = t_edge + tper - 2e-9

  * decision
  let q_level = -1e3
  let qb_level = -1e3
  meas tran q_level find v(q) at=$&t_sample
  meas tran qb_level find v(qb) at=$&t_sample
  if q_level = -1e3 | qb_level = -1e3
    let failed = 1
  end
  let bit = 0
  if q_level > half
    let bit = 1
  end
  let bit_b = 0
  if qb_level > half
    let bit_b = 1
  end
  if (bit ne expect[k - 1]) | (bit_b eq bit)
    let errors = errors + 1
  end
  let decisions = decisions + 1

  * delay
  * An output is timed by its last crossing between the clock edge and the read, and only if it
  * crosses there. One that holds its level gives no edge to time.
  if k > 1
    let t_clk = -1
    meas tran t_clk when v(clk)=$&half rise=1 from=$&t_from to=$&t_to
    if t_clk < 0
      let failed = 1
    end
    let t_late = t_clk
    let edges = 0
    foreach output q qb
      let top = -1e3
      let bottom = 1e3
      meas tran top max v($output) from=$&t_from to=$&t_sample
      meas tran bottom min v($output) from=$&t_from to=$&t_sample
      if top = -1e3 | bottom = 1e3
        let failed = 1
      end
      if top > half & bottom < half
        let t_cross = -1
        meas tran t_cross when v($output)=$&half cross=LAST from=$&t_from to=$&t_sample
        if t_cross < 0
          let failed = 1
        end
        if t_cross > t_late
          let t_late = t_cross
        end
        let edges = edges + 1
      end
    end
    if edges = 2
      let timed = timed + 1
    end
    if t_late - t_clk > delay
      let delay = t_late - t_clk
    end
  end

  * kickback
  let kick_max_p = 1e3
  let kick_min_p = 1e3
  let kick_max_n = 1e3
  let kick_min_n = 1e3
  let kick_max_d = 1e3
  let kick_min_d = 1e3
  let left_p = 1e3
  let left_n = 1e3
  meas tran kick_max_p max kick_p from=$&t_kick_from to=$&t_kick_to
  meas tran kick_min_p min kick_p from=$&t_kick_from to=$&t_kick_to
  meas tran kick_max_n max kick_n from=$&t_kick_from to=$&t_kick_to
  meas tran kick_min_n min kick_n from=$&t_kick_from to=$&t_kick_to
  meas tran kick_max_d max kick_d from=$&t_kick_from to=$&t_kick_to
  meas tran kick_min_d min kick_d from=$&t_kick_from to=$&t_kick_to
  meas tran left_p find kick_p at=$&t_left
  meas tran left_n find kick_n at=$&t_left
  let found = 1
  foreach value kick_max_p kick_min_p kick_max_n kick_min_n kick_max_d kick_min_d left_p left_n
    if $value = 1e3
      let found = 0
    end
  end
  if found = 0
    let failed = 1
  end
  foreach value kick_max_p kick_min_p kick_max_n kick_min_n
    if abs($value) > kick
      let kick = abs($value)
    end
  end
  foreach value kick_max_d kick_min_d
    if abs($value) > kick_diff
      let kick_diff = abs($value)
    end
  end
  foreach value left_p left_n
    if abs($value) > residual
      let residual = abs($value)
    end
  end

  let k = k + 1
end

* SUPPLY CURRENT
let t_start = tper
let t_stop = (count + 1) * tper
let idd = 1
meas tran idd avg vdd#branch from=$&t_start to=$&t_stop

* FIGURES
* With no decision that toggled both outputs, delay_ns is left out so that its row fails rather
* than reading zero.
if failed > 0 | idd > 0
  echo "comparator: a measure failed, no figures printed"
else
  let delay_ns = delay * 1e9
  let kickback_mv = kick * 1e3
  let kickback_diff_mv = kick_diff * 1e3
  let kickback_left_uv = residual * 1e6
  let idd_ua = -idd * 1e6
  print errors
  print decisions
  print timed
  if timed > 0
    print delay_ns
  else
    echo "comparator: no decision toggled both outputs, no delay printed"
  end
  print kickback_mv
  print kickback_diff_mv
  print kickback_left_uv
  print idd_ua
end
.endc

.end
