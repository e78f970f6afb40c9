JURMA bias start-up from a supply ramp

* SUPPLY
Vdd vdda 0 pwl(0 0 {ramp} {vdd})

* BIAS
Xbias ib1 ib2 vcmi vcmi vdda 0 jurma_bias

* OTA BIAS PIN LOADS
Vsense1 vdda load1 0
XL1 ib1 ib1 load1 vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vsense2 vdda load2 0
XL2 ib2 ib2 load2 vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VCMI LOAD
Cvcmi vcmi 0 4.4p $ top plates of both stages

* Gear integration is used because trapezoidal ringing in the load currents would read as late settling.
.option method=gear
.tran 10n {ramp + 20u} 0 20n

.control
set num_threads=1
save v(vdda) i(vsense1) i(vsense2) v(vcmi) @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
run

* END OF THE RAMP
let last = length(time) - 1
let reached = v(vdda) ge 0.9999 * v(vdda)[last]
let ramp_end = vecmin(time + 1 - reached)

* LAST TIME OUTSIDE 2 PERCENT
let latest = 0
foreach output i(vsense1) i(vsense2) v(vcmi)
  let wave = $output
  let final = wave[last]
  let outside = abs(wave - final) gt 0.02 * abs(final)
  let leaving = vecmax(outside * time)
  if leaving > latest
    let latest = leaving
  end
end

* FIGURES
* A reference that never started settles at once to its leakage, so no settling time is printed
* unless both sinks carry at least 1 uA and VCMI is above 0.1 V.
let started = (i(vsense1)[last] gt 1u) * (i(vsense2)[last] gt 1u) * (v(vcmi)[last] gt 0.1)
let settle_us = (latest - ramp_end) * 1e6
if settle_us < 0
  let settle_us = 0
end
if started
  print settle_us
else
  echo bias never started so no settling time is printed
end
let iref_ua = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id][last] * 1e6
print iref_ua
.endc

.end
