JURMA phase generator delays, non-overlap, skew and supply current

* SUPPLY AND CLOCKS
Vdd vdda 0 {vdd}
Vphi1 phi1_src 0 PULSE(0 {vdd} 0 1n 1n 160n 333.333n)
Vphi2 phi2_src 0 PULSE(0 {vdd} 166n 1n 1n 161n 333.333n)
Rphi1 phi1_src phi1 100
Rphi2 phi2_src phi2 100

* DEVICE UNDER TEST
X1 phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db vdda 0 jurma_phases

* SWITCH GATE LOADS
Cp1 p1 0 150f
Cp1b p1b 0 80f
Cp1d p1d 0 150f
Cp1db p1db 0 150f
Cp2 p2 0 150f
Cp2b p2b 0 80f
Cp2d p2d 0 150f
Cp2db p2db 0 150f

.control
set num_threads=1
save vdda p1 p1b p1d p1db p2 p2b p2d p2db vdd#branch
tran 0.02n 1400n 0 0.1n

* EDGES
* Cycles 1 to 3 are measured. The P1 edge that closes cycle k is taken at the start of cycle k + 1.
let tper = 333.333e-9
let half = v(vdda)[0] / 2
let delay_min = 1
let delay_max = 0
let gap_12 = 1
let gap_21 = 1
let top_first = 1
let skew = 0
let skew_early = 0
let failed = 0

let k = 1
while k <= 3
  let t0 = k * tper
  let a_from = t0 - 3e-9
  let a_to = t0 + 30e-9
  let b_from = t0 + 150e-9
  let b_to = t0 + 190e-9
  let c_from = t0 + 320e-9
  let c_to = t0 + tper + 30e-9
  let n_from = t0 + tper - 3e-9
  let n_to = t0 + tper + 30e-9

  foreach edge p1_up p1b_dn p1d_up p1db_dn p1_dn p1b_up p1d_dn p1db_up p2_up p2b_dn p2d_up p2db_dn p2_dn p2b_up p2d_dn p2db_up p1_next
    let $edge = -1
  end
  meas tran p1_up when v(p1)=$&half rise=1 from=$&a_from to=$&a_to
  meas tran p1b_dn when v(p1b)=$&half fall=1 from=$&a_from to=$&a_to
  meas tran p1d_up when v(p1d)=$&half rise=1 from=$&a_from to=$&a_to
  meas tran p1db_dn when v(p1db)=$&half fall=1 from=$&a_from to=$&a_to
  meas tran p1_dn when v(p1)=$&half fall=1 from=$&b_from to=$&b_to
  meas tran p1b_up when v(p1b)=$&half rise=1 from=$&b_from to=$&b_to
  meas tran p1d_dn when v(p1d)=$&half fall=1 from=$&b_from to=$&b_to
  meas tran p1db_up when v(p1db)=$&half rise=1 from=$&b_from to=$&b_to
  meas tran p2_up when v(p2)=$&half rise=1 from=$&b_from to=$&b_to
  meas tran p2b_dn when v(p2b)=$&half fall=1 from=$&b_from to=$&b_to
  meas tran p2d_up when v(p2d)=$&half rise=1 from=$&b_from to=$&b_to
  meas tran p2db_dn when v(p2db)=$&half fall=1 from=$&b_from to=$&b_to
  meas tran p2_dn when v(p2)=$&half fall=1 from=$&c_from to=$&c_to
  meas tran p2b_up when v(p2b)=$&half rise=1 from=$&c_from to=$&c_to
  meas tran p2d_dn when v(p2d)=$&half fall=1 from=$&c_from to=$&c_to
  meas tran p2db_up when v(p2db)=$&half rise=1 from=$&c_from to=$&c_to
  meas tran p1_next when v(p1)=$&half rise=1 from=$&n_from to=$&n_to
  foreach edge p1_up p1b_dn p1d_up p1db_dn p1_dn p1b_up p1d_dn p1db_up p2_up p2b_dn p2d_up p2db_dn p2_dn p2b_up p2d_dn p2db_up p1_next
    if $edge < 0
      let failed = 1
    end
  end

  * late delay
  let late_1 = p1d_up - p1_up
  let late_2 = p1d_dn - p1_dn
  let late_3 = p2d_up - p2_up
  let late_4 = p2d_dn - p2_dn
  foreach late late_1 late_2 late_3 late_4
    if $late < delay_min
      let delay_min = $late
    end
    if $late > delay_max
      let delay_max = $late
    end
  end

  * non-overlap
  if p2_up - p1d_dn < gap_12
    let gap_12 = p2_up - p1d_dn
  end
  if p1_next - p2d_dn < gap_21
    let gap_21 = p1_next - p2d_dn
  end

  * top plate first
  * Each early phase and its complement must open the top-plate switch before the late pair
  * opens the bottom-plate one.
  let opened_1 = p1d_dn - p1_dn
  let opened_2 = p1db_up - p1b_up
  let opened_3 = p2d_dn - p2_dn
  let opened_4 = p2db_up - p2b_up
  foreach lead opened_1 opened_2 opened_3 opened_4
    if $lead < top_first
      let top_first = $lead
    end
  end

  * skew
  let skew_1 = abs(p1d_up - p1db_dn)
  let skew_2 = abs(p1d_dn - p1db_up)
  let skew_3 = abs(p2d_up - p2db_dn)
  let skew_4 = abs(p2d_dn - p2db_up)
  foreach pair skew_1 skew_2 skew_3 skew_4
    if $pair > skew
      let skew = $pair
    end
  end
  let skew_5 = abs(p1_up - p1b_dn)
  let skew_6 = abs(p1_dn - p1b_up)
  let skew_7 = abs(p2_up - p2b_dn)
  let skew_8 = abs(p2_dn - p2b_up)
  foreach pair skew_5 skew_6 skew_7 skew_8
    if $pair > skew_early
      let skew_early = $pair
    end
  end

  let k = k + 1
end

* SUPPLY CURRENT
let t_start = tper
let t_stop = 4 * tper
let idd = 1
meas tran idd avg vdd#branch from=$&t_start to=$&t_stop

* FIGURES
if failed > 0 | idd > 0
  echo "phases: a measure failed, no figures printed"
else
  let late_delay_ns = delay_min * 1e9
  let late_delay_max_ns = delay_max * 1e9
  let gap_p1d_p2_ns = gap_12 * 1e9
  let gap_p2d_p1_ns = gap_21 * 1e9
  let nonoverlap_ns = gap_p1d_p2_ns
  if gap_p2d_p1_ns < nonoverlap_ns
    let nonoverlap_ns = gap_p2d_p1_ns
  end
  let top_first_ns = top_first * 1e9
  let skew_ns = skew * 1e9
  let skew_early_ns = skew_early * 1e9
  let idd_ua = -idd * 1e6
  print late_delay_ns
  print late_delay_max_ns
  print gap_p1d_p2_ns
  print gap_p2d_p1_ns
  print nonoverlap_ns
  print top_first_ns
  print skew_ns
  print skew_early_ns
  print idd_ua
end
.endc

.end
