JURMA chopper clock in the modulator: state changes, edge order and margins of OTA1's chopper
.include analog/jurma_mod.spice

* TIMING
* 3 MHz after the 1 us supply ramp. Clocks 0 and 1 let the flip-flop leave its power-up state. The
* chopper's state is read at the end of PHI2 in clocks 2 to 10, and its edges are timed in the eight
* swaps between, four each way.
.param period = 333.333n
.param start = 1u
.param first = 2
.param clocks = 8
.csparam period = {period}
.csparam start = {start}
.csparam first = {first}
.csparam clocks = {clocks}
.csparam supply = {vdd}

* SUPPLY AND REFERENCES
* references and VCM through 100 Ohm with 10 pF at the pin
Vdd vdd_src 0 pwl(0 0 {start} {vdd})
Rdd vdd_src vdda 0.1
Vrp vrp_src 0 pwl(0 0 {start} 1.3)
Rrp vrp_src vrefp 100
Crp vrefp 0 10p
Vrn vrn_src 0 pwl(0 0 {start} 0.5)
Rrn vrn_src vrefn 100
Crn vrefn 0 10p
Vcm vcm_src 0 pwl(0 0 {start} 0.9)
Rcm vcm_src vcm 100
Ccm vcm 0 10p

* CTIA MODEL
* 5 kOhm and 2 pF per side, both at the 0.9 V input common mode (0 FS)
Vip vip_src 0 pwl(0 0 {start} 0.9)
Rip vip_src inp 5k
Cip inp 0 2p
Vin vin_src 0 pwl(0 0 {start} 0.9)
Rin vin_src inn 5k
Cin inn 0 2p

* CLOCKS
* PHI1 high 1 to 161 ns and PHI2 high 167 to 328 ns of each period, 1 ns edges through 100 Ohm
Vph1 ph1_src 0 pulse(0 {vdd} {start} 1n 1n 160n {period})
Rph1 ph1_src phi1 100
Vph2 ph2_src 0 pulse(0 {vdd} {start + 166n} 1n 1n 161n {period})
Rph2 ph2_src phi2 100

XMOD inp inn vrefp vrefn vcm phi1 phi2 y1 y2 vdda 0 jurma_mod

.option klu

.control
set num_threads=1
save v(xmod.p1) v(xmod.p1d) v(xmod.p2) v(xmod.chi) v(xmod.chbi) v(xmod.ch) v(xmod.chb) v(xmod.chn) v(xmod.chbn)
let last = first + clocks
let stop = start + (last + 1) * period
let step = period / 16
let largest = period / 8
tran $&step $&stop 0 $&largest

* CHOPPER STATE
* CH read at the end of every PHI2 in the window must change state every clock, and CHB must be its
* complement there.
let half = supply / 2
let toggles = 0
let complement_errors = 0
let clock = first
let t_clock = start + clock * period + 320n
meas tran ch_before find v(xmod.ch) at=$&t_clock
while clock < last
  let clock = clock + 1
  let t_clock = start + clock * period + 320n
  meas tran ch_now find v(xmod.ch) at=$&t_clock
  meas tran chb_now find v(xmod.chb) at=$&t_clock
  if (ch_now - half) * (ch_before - half) < 0
    let toggles = toggles + 1
  end
  if (ch_now - half) * (chb_now - half) > 0
    let complement_errors = complement_errors + 1
  end
  let ch_before = ch_now
end
print complement_errors
if complement_errors > 0
  echo "chopclk: CH and CHB were equal at the end of a PHI2, no toggle count printed"
else
  print toggles
end

* EDGE TIMING
* Each clock is searched from 3 ns before P1 rises to 3 ns before it rises again, so that a swap on
* either edge of P1 lands in its own clock. The side that opens is taken from CH at the start.
* Every edge is set to -1 before its measure, because a failed meas keeps the previous clock's value.
let worst_start = 1
let worst_delay = -1
let worst_open = 1
let worst_close = 1
let worst_p2 = 1
let worst_reset = 1
let worst_top = 1
let missed_p1 = 0
let missed_p2 = 0
let missed_p1d = 0
let missed_open = 0
let missed_close = 0
let swaps_to_chb = 0
let swaps_to_ch = 0

let clock = first + 1
while clock <= last
  let t_from = start + clock * period - 3n
  let t_to = t_from + period
  foreach edge p1_fall p1d_fall p2_rise in_open out_open out_open_inverse in_close out_close out_close_inverse
    let $edge = -1
  end
  let state = -1
  meas tran state find v(xmod.ch) at=$&t_from
  if state > half
    set open_input = xmod.chi
    set open_output = xmod.ch
    set open_inverse = xmod.chn
    set close_input = xmod.chbi
    set close_output = xmod.chb
    set close_inverse = xmod.chbn
    let swaps_to_chb = swaps_to_chb + 1
  else
    set open_input = xmod.chbi
    set open_output = xmod.chb
    set open_inverse = xmod.chbn
    set close_input = xmod.chi
    set close_output = xmod.ch
    set close_inverse = xmod.chn
    let swaps_to_ch = swaps_to_ch + 1
  end

  meas tran p1_fall when v(xmod.p1)=$&half fall=1 from=$&t_from to=$&t_to
  meas tran p1d_fall when v(xmod.p1d)=$&half fall=1 from=$&t_from to=$&t_to
  meas tran p2_rise when v(xmod.p2)=$&half rise=1 from=$&t_from to=$&t_to
  meas tran in_open when v($open_input)=$&half fall=1 from=$&t_from to=$&t_to
  meas tran out_open when v($open_output)=$&half fall=1 from=$&t_from to=$&t_to
  meas tran out_open_inverse when v($open_inverse)=$&half rise=1 from=$&t_from to=$&t_to
  meas tran in_close when v($close_input)=$&half rise=1 from=$&t_from to=$&t_to
  meas tran out_close when v($close_output)=$&half rise=1 from=$&t_from to=$&t_to
  meas tran out_close_inverse when v($close_inverse)=$&half fall=1 from=$&t_from to=$&t_to

  if p1_fall < 0
    let missed_p1 = missed_p1 + 1
  end
  if p1d_fall < 0
    let missed_p1d = missed_p1d + 1
  end
  if p2_rise < 0
    let missed_p2 = missed_p2 + 1
  end
  if in_open < 0 | out_open < 0 | out_open_inverse < 0
    let missed_open = missed_open + 1
  end
  if in_close < 0 | out_close < 0 | out_close_inverse < 0
    let missed_close = missed_close + 1
  end

  * first and last edges
  let first_edge = in_open
  let last_edge = in_open
  let first_output = out_open
  foreach edge out_open out_open_inverse in_close out_close out_close_inverse
    if $edge < first_edge
      let first_edge = $edge
    end
    if $edge > last_edge
      let last_edge = $edge
    end
  end
  foreach edge out_open_inverse out_close out_close_inverse
    if $edge < first_output
      let first_output = $edge
    end
  end

  * input switches first
  let open_lead = out_open - in_open
  if out_open_inverse < out_open
    let open_lead = out_open_inverse - in_open
  end
  let close_lead = out_close - in_close
  if out_close_inverse < out_close
    let close_lead = out_close_inverse - in_close
  end

  * worst over the window
  if first_edge - p1_fall < worst_start
    let worst_start = first_edge - p1_fall
  end
  if last_edge - p1_fall > worst_delay
    let worst_delay = last_edge - p1_fall
  end
  if open_lead < worst_open
    let worst_open = open_lead
  end
  if close_lead < worst_close
    let worst_close = close_lead
  end
  if p1d_fall - last_edge < worst_reset
    let worst_reset = p1d_fall - last_edge
  end
  if p2_rise - last_edge < worst_p2
    let worst_p2 = p2_rise - last_edge
  end
  if first_output - p1_fall < worst_top
    let worst_top = first_output - p1_fall
  end

  let clock = clock + 1
end

* FIGURES
* A figure with a missed edge in any clock of the window, or a window without swaps both ways, is
* not printed, so its row fails.
let missed_edges = missed_open + missed_close
if swaps_to_chb = 0 | swaps_to_ch = 0
  let missed_edges = missed_edges + 1
end
print missed_p1 missed_p1d missed_p2 missed_open missed_close swaps_to_chb swaps_to_ch
if missed_p1 + missed_edges > 0
  echo "chopclk: an edge of P1 or of the chopper was missed, no swap delays or top-plate margin printed"
else
  let swap_start_ns = worst_start * 1e9
  let swap_delay_ns = worst_delay * 1e9
  let top_plate_margin_ns = worst_top * 1e9
  print swap_start_ns swap_delay_ns top_plate_margin_ns
end
if missed_open > 0 | swaps_to_chb * swaps_to_ch = 0
  echo "chopclk: an opening edge was missed, no opening order printed"
else
  let input_first_open_ns = worst_open * 1e9
  print input_first_open_ns
end
if missed_close > 0 | swaps_to_chb * swaps_to_ch = 0
  echo "chopclk: a closing edge was missed, no closing order printed"
else
  let input_first_close_ns = worst_close * 1e9
  print input_first_close_ns
end
if missed_p1d + missed_edges > 0
  echo "chopclk: an edge of P1D or of the chopper was missed, no margin to CMP1's reset printed"
else
  let reset_margin_ns = worst_reset * 1e9
  print reset_margin_ns
end
if missed_p2 + missed_edges > 0
  echo "chopclk: an edge of P2 or of the chopper was missed, no margin to P2 printed"
else
  let p2_margin_ns = worst_p2 * 1e9
  print p2_margin_ns
end
.endc
.end
