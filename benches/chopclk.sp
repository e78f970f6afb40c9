JURMA chopper clock: state changes of OTA1's chopper, driven by the phase generator

* TIMING
* 3 MHz after the 1 us supply ramp. Clocks 0 and 1 let the flip-flop leave its power-up state, and
* the chopper's state is read at the end of PHI2 in clocks 2 to 10.
.param period = 333.333n
.param start = 1u
.param first = 2
.param clocks = 8
.csparam period = {period}
.csparam start = {start}
.csparam first = {first}
.csparam clocks = {clocks}
.csparam supply = {vdd}

* SUPPLY AND CLOCKS
Vdd vdd_src 0 pwl(0 0 {start} {vdd})
Rdd vdd_src vdda 0.1
Vph1 ph1_src 0 pulse(0 {vdd} {start} 1n 1n 160n {period})
Rph1 ph1_src phi1 100
Vph2 ph2_src 0 pulse(0 {vdd} {start + 166n} 1n 1n 161n {period})
Rph2 ph2_src phi2 100

* PHASE GENERATOR AND CHOPPER CLOCK
XPH phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db vdda 0 jurma_phases
XCK p1b p1 chi chbi ch chn chb chbn vdda 0 jurma_chopclk

* LOADS
* The chopper itself loads its clock, with its signal ports held at the levels they see in the
* modulator (summing nodes at VCMI, outputs at VCM) through 1 kOhm. The phases carry the switch gate
* loads of the phases bench.
XCH1 ap an gp gn op on vp vn chi chbi ch chn chb chbn vdda 0 jurma_chop
Vsum vsum 0 0.45
Vout vout 0 0.9
Rap ap vsum 1k
Ran an vsum 1k
Rgp gp vsum 1k
Rgn gn vsum 1k
Rop op vout 1k
Ron on vout 1k
Rvp vp vout 1k
Rvn vn vout 1k
Cp1 p1 0 150f
Cp1b p1b 0 80f
Cp1d p1d 0 150f
Cp1db p1db 0 150f
Cp2 p2 0 150f
Cp2b p2b 0 80f
Cp2d p2d 0 150f
Cp2db p2db 0 150f

* TOP-LEVEL WIRES
* 20 fF on each net between blocks, as in the modulator
Cwchi chi 0 20f
Cwchbi chbi 0 20f
Cwch ch 0 20f
Cwchb chb 0 20f
Cwchn chn 0 20f
Cwchbn chbn 0 20f

.control
set num_threads=1
save v(ch) v(chb) v(chi) v(chbi)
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
meas tran ch_before find v(ch) at=$&t_clock
while clock < last
  let clock = clock + 1
  let t_clock = start + clock * period + 320n
  meas tran ch_now find v(ch) at=$&t_clock
  meas tran chb_now find v(chb) at=$&t_clock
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
.endc
.end
