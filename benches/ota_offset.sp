JURMA OTA1 input offset as the chopped first integrator integrates it

* TIMING
* 3 MHz after the 1 us supply ramp. Clocks 0 to 19 settle the bias and both common modes, and the
* drift of V1 over clocks 20 to 28, a whole number of chopper periods, gives the offset.
.param period = 333.333n
.param start = 1u
.param first = 20
.param clocks = 8
.param incm = 0.9
.csparam period = {period}
.csparam start = {start}
.csparam first = {first}
.csparam clocks = {clocks}
.csparam incm = {incm}
.csparam supply = {vdd}

* SUPPLY AND REFERENCES
* Both references sit at VCM, so the DAC adds no charge and only the offset moves V1.
Vdd vdd_src 0 pwl(0 0 {start} {vdd})
Rdd vdd_src vdda 0.1
Vrp vrp_src 0 pwl(0 0 {start} 0.9)
Rrp vrp_src vrefp 100
Crp vrefp 0 10p
Vrn vrn_src 0 pwl(0 0 {start} 0.9)
Rrn vrn_src vrefn 100
Crn vrefn 0 10p
Vcm vcm_src 0 pwl(0 0 {start} 0.9)
Rcm vcm_src vcm 100
Ccm vcm 0 10p

* CTIA MODEL
* input shorted at incm
Vip vip_src 0 pwl(0 0 {start} {incm})
Rip vip_src inp 5k
Cip inp 0 2p
Vin vin_src 0 pwl(0 0 {start} {incm})
Rin vin_src inn 5k
Cin inn 0 2p

* CLOCKS
Vph1 ph1_src 0 pulse(0 {vdd} {start} 1n 1n 160n {period})
Rph1 ph1_src phi1 100
Vph2 ph2_src 0 pulse(0 {vdd} {start + 166n} 1n 1n 161n {period})
Rph2 ph2_src phi2 100
Vy1 y1_src 0 pwl(0 0 {start} {vdd})
Ry1 y1_src y1 100
Vy1b y1b y1b_gnd 0
Ry1b y1b_gnd 0 100

* CLOCKS AND BIAS
XPH phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db vdda 0 jurma_phases
XBIAS ib1 ib2 vcmi vcmi vdda 0 jurma_bias
XCK p1b p1 chi chbi ch chn chb chbn vdda 0 jurma_chopclk

* STAGE 1
XSC1 inp inn vrefp vrefn vcmi y1 y1b a1p a1n v1p v1n p1 p1d p1db p2 p2d p2db vdda 0 jurma_sc1
XCH1 a1p a1n g1p g1n o1p o1n v1p v1n chi chbi ch chn chb chbn vdda 0 jurma_chop
XOTA1 g1p g1n o1p o1n cmc1 vcm ib1 p1 p1b p2 p2b vdda 0 jurma_ota
XCMP1 v1p v1n p1d q1 q1b vdda 0 jurma_comparator

* STAGE 2 AS THE LOAD
XSC2 v1p v1n vrefp vrefn vcm vcmi y1 y1b y2 y2b a2p a2n v2p v2n p1 p1d p1db p2 p2d p2db vdda 0 jurma_sc2
XOTA2 a2p a2n v2p v2n cmc2 vcm ib2 p1 p1b p2 p2b vdda 0 jurma_ota
XCMP2 v2p v2n p1 y2 y2b vdda 0 jurma_comparator

* TOP-LEVEL WIRES
Cwp1 p1 0 20f
Cwp1b p1b 0 20f
Cwp1d p1d 0 20f
Cwp1db p1db 0 20f
Cwp2 p2 0 20f
Cwp2b p2b 0 20f
Cwp2d p2d 0 20f
Cwp2db p2db 0 20f
Cwib1 ib1 0 20f
Cwib2 ib2 0 20f
Cwvcmi vcmi 0 20f
Cwa1p a1p 0 20f
Cwa1n a1n 0 20f
Cwg1p g1p 0 20f
Cwg1n g1n 0 20f
Cwo1p o1p 0 20f
Cwo1n o1n 0 20f
Cwchi chi 0 20f
Cwchbi chbi 0 20f
Cwch ch 0 20f
Cwchb chb 0 20f
Cwchn chn 0 20f
Cwchbn chbn 0 20f
Cwv1p v1p 0 20f
Cwv1n v1n 0 20f
Cwq1 q1 0 20f
Cwq1b q1b 0 20f
Cwa2p a2p 0 20f
Cwa2n a2n 0 20f
Cwv2p v2p 0 20f
Cwv2n v2n 0 20f
Cwy2 y2 0 20f
Cwy2b y2b 0 20f

.option klu

.control
set num_threads=1
save v(v1p) v(v1n) v(a1p) v(a1n) v(vcmi) v(vcm) v(ch)
let last = first + clocks
* the run ends 10 ns after the last reading, at the end of PHI2 of clock first + clocks
let stop = start + last * period + 330n
let step = period / 16
let largest = period / 8
tran $&step $&stop 0 $&largest

* V1 AT THE END OF PHI2
let t_first = start + first * period + 320n
let t_last = start + last * period + 320n
let v1 = v(v1p) - v(v1n)
let icm = (v(a1p) + v(a1n)) / 2 - v(vcmi) - 0.9 + incm
let ocm = (v(v1p) + v(v1n)) / 2 - v(vcm)
let v1_first = 1e3
let v1_last = 1e3
let icm_first = 1e3
let icm_last = 1e3
let ocm_last = 1e3
meas tran v1_first find v1 at=$&t_first
meas tran v1_last find v1 at=$&t_last
meas tran icm_first find icm at=$&t_first
meas tran icm_last find icm at=$&t_last
meas tran ocm_last find ocm at=$&t_last

* CHECKS
* V1 must start near zero, away from the OTA's swing limits, with both common modes settled.
let v1_start_mv = 1e3 * v1_first
let icm_err_mv = 1e3 * abs(icm_first)
if abs(icm_last) > abs(icm_first)
  let icm_err_mv = 1e3 * abs(icm_last)
end
let ocm_err_mv = 1e3 * abs(ocm_last)
print v1_start_mv icm_err_mv ocm_err_mv
let op_ok = 1
if abs(v1_start_mv) > 300 | icm_err_mv > 20 | ocm_err_mv > 50
  let op_ok = 0
end

* CHOPPER
* CH read at the end of every PHI2 in the window must change state every clock.
let half = supply / 2
let toggles = 0
let clock = first
let t_clock = start + clock * period + 320n
meas tran ch_before find v(ch) at=$&t_clock
while clock < last
  let clock = clock + 1
  let t_clock = start + clock * period + 320n
  meas tran ch_now find v(ch) at=$&t_clock
  if (ch_now - half) * (ch_before - half) < 0
    let toggles = toggles + 1
  end
  let ch_before = ch_now
end
print toggles
* An offset read while the chopper stands still is OTA1's raw offset, so none is printed then.
if toggles < clocks
  let op_ok = 0
end
print op_ok

* OFFSET
* The input difference that would give the same drift, with a1 = Cs1 / Ci1 = 0.5
if op_ok > 0.5
  let offset_mv = 1e3 * (v1_last - v1_first) / (0.5 * clocks)
  print offset_mv
else
  echo ota_offset: a settling check failed, no offset printed
end
.endc
.end
