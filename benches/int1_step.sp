JURMA first integrator, largest step in the integration phase

* TIMING
* Clocks 0 to 45 settle the bias and the integrator at zero input with y1 alternating. Clock 46
* samples x = -0.707 FS with y1 = -1, and clock 47 takes the same input with y1 = +1, the largest
* step. Its PHI2 stays high, so one waveform gives both the value at the normal falling edge and
* the final value.
.param period = 333.333n
.param start = 1u
.param benign = 46
.param worst = {benign + 1}
.param hold = 600n
.param xworst = -0.707
.param incm = 0.9
.csparam period = {period}
.csparam start = {start}
.csparam worst = {worst}
.csparam hold = {hold}
.csparam vdd = {vdd}

* SUPPLY AND REFERENCES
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
* The input steps from zero to xworst in the PHI2 of the last benign clock, so it has settled
* before clock 46 samples it. Its common mode is incm.
.param tinput = {start + (benign - 1) * period + 250n}
Vip vip_src 0 pwl(0 0 {start} {incm} {tinput} {incm} {tinput + 1n} {incm + 0.4 * xworst})
Rip vip_src inp 5k
Cip inp 0 2p
Vin vin_src 0 pwl(0 0 {start} {incm} {tinput} {incm} {tinput + 1n} {incm - 0.4 * xworst})
Rin vin_src inn 5k
Cin inn 0 2p

* CLOCKS
* The PHI2 train stops one pulse early and a step source in series holds the last pulse high.
Vph1 ph1_src 0 pulse(0 {vdd} {start} 1n 1n 160n {period} {worst + 1})
Rph1 ph1_src phi1 100
Vph2 ph2_train 0 pulse(0 {vdd} {start + 166n} 1n 1n 161n {period} {worst})
Vph2h ph2_src ph2_train pwl(0 0 {start + worst * period + 166n} 0 {start + worst * period + 167n} {vdd})
Rph2 ph2_src phi2 100

* DAC SELECT
* y1 = +1 in the odd benign clocks and in the worst clock, changing 20 ns after PHI1 rises, where
* the comparator output would change
.param tworst = {start + worst * period + 20n}
Vy1 y1_train 0 pulse(0 {vdd} {start + period + 20n} 1n 1n {period - 1n} {2 * period} {benign / 2})
Vy1h y1_src y1_train pwl(0 0 {tworst} 0 {tworst + 1n} {vdd})
Ry1 y1_src y1 100
Vy1b y1b_train 0 pulse({vdd} 0 {start + period + 20n} 1n 1n {period - 1n} {2 * period} {benign / 2})
Vy1bh y1b_src y1b_train pwl(0 0 {tworst} 0 {tworst + 1n} {-vdd})
Ry1b y1b_src y1b 100

* CLOCKS AND BIAS
XPH phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db vdda 0 jurma_phases
XBIAS ib1 ib2 vcmi vcmi vdda 0 jurma_bias

* STAGE 1
* CMP1 loads V1 as in the modulator, but y1 comes from the bench. OTA1 takes its supply through
* Vota1, which reads its current.
XSC1 inp inn vrefp vrefn vcmi y1 y1b a1p a1n v1p v1n p1 p1d p1db p2 p2d p2db vdda 0 jurma_sc1
XCH1 a1p a1n g1p g1n o1p o1n v1p v1n chi chbi ch chn chb chbn vdda 0 jurma_chop
XCK p1b p1 chi chbi ch chn chb chbn vdda 0 jurma_chopclk
XOTA1 g1p g1n o1p o1n cmc1 vcm ib1 p1 p1b p2 p2b vdda_ota1 0 jurma_ota
Vota1 vdda vdda_ota1 0
XCMP1 v1p v1n p1d q1 q1b vdda 0 jurma_comparator

* STAGE 2 AS THE LOAD
* Stage 2 is complete, so Cs2v samples V1 in PHI1 as in the modulator. It takes y1 from the bench
* and y2 from its own comparator.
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
Cwy1 y1 0 20f
Cwy1b y1b 0 20f
Cwa2p a2p 0 20f
Cwa2n a2n 0 20f
Cwv2p v2p 0 20f
Cwv2n v2n 0 20f
Cwy2 y2 0 20f
Cwy2b y2b 0 20f

* TIME GRID
* Every edge of this train is a breakpoint, which puts a time point at least every 0.25 ns in the
* first 200 ns of the worst PHI2. A maximum step of that size over the whole run made the supply
* ramp crawl, so the step is otherwise left free.
Vgrid grid 0 pulse(0 1 {start + worst * period + 160n} 0.25n 0.25n 0.25n 1n 200)
Rgrid grid 0 1k

* SLOPE PROBE
* The simulator's own integration gives dV1/dt as a capacitor current, which is free of the
* numerical spikes that differentiating the saved points gives at breakpoints. The probe only
* reads V1.
Eslope slope_in 0 v1p v1n 1
Cslope slope_in slope_out 1p
Vslope slope_out 0 0

.option klu

.control
set num_threads=1
save v(phi2) v(p1) v(p2) v(v1p) v(v1n) v(a1p) v(a1n) i(vslope) i(vota1)
let rise = start + worst * period + 166n
let stop = rise + hold
let keep = rise - 2 * period
let step = period / 8
tran $&step $&stop $&keep

let half = vdd / 2
let v1 = v(v1p) - v(v1n)
let failed = 0

* EDGES
* The worst PHI2 freezes where the normal one would, one period after the top-plate switches
* opened in the clock before, which includes the phase generator's own delay.
let before = rise - period - 10n
let t_open = -1
let t_rise = -1
meas tran t_open when v(p2)=$&half fall=1 td=$&before
meas tran t_rise when v(phi2)=$&half rise=2 td=$&before
let freeze = t_open + period
if t_open < 0 | t_rise < rise - 5n
  let failed = 1
end

* The chopper swaps as P1 falls, a few ns before PHI2 rises, and throws V1 by up to 0.1 V until
* OTA1 has moved its outputs across. So the level before the step is read before P1 falls.
let swap_window = rise - 20n
let t_swap = -1
meas tran t_swap when v(p1)=$&half fall=1 td=$&swap_window
let t_before = t_swap - 1n
if t_swap < swap_window | t_swap > t_rise
  let failed = 1
end

* STEP
let v1_before = 1e3
let v1_end = 1e3
let v1_final = 1e3
meas tran v1_before find v1 at=$&t_before
meas tran v1_end find v1 at=$&freeze
meas tran v1_final find v1 at=$&stop
let direction = 1
if v1_final < v1_before
  let direction = -1
end

* SLEWING
* The clock edge and the bottom-plate step first throw V1 the wrong way, through the switch
* overlap and through Ci1, so the slew rate is the peak slope towards the final value after V1
* has turned. Slewing ends at the last time that slope falls through half its peak.
let toward = direction * v1
let slope = direction * i(vslope) / 1p
let kick = 1e3
let t_kick = -1
meas tran kick min toward from=$&t_rise to=$&freeze
let turn_level = kick + 1m
meas tran t_kick when toward=$&turn_level rise=1 td=$&t_rise
let slew = -1
let slew_end = -1
meas tran slew max slope from=$&t_kick to=$&freeze
let slew_half = slew / 2
meas tran slew_end when slope=$&slew_half fall=last td=$&t_kick
if t_kick < t_rise | slew <= 0 | slew_end < t_kick | slew_end > freeze
  let failed = 1
end

* SUMMING NODES
* from before the swap, whose kick the chopper's input switches pass as well
let sum_p_min = 1e3
let sum_n_min = 1e3
let sum_p_max = -1e3
let sum_n_max = -1e3
meas tran sum_p_min min v(a1p) from=$&t_before to=$&freeze
meas tran sum_n_min min v(a1n) from=$&t_before to=$&freeze
meas tran sum_p_max max v(a1p) from=$&t_before to=$&freeze
meas tran sum_n_max max v(a1n) from=$&t_before to=$&freeze

* OTA1 SUPPLY
let supply_mean = -1
let clock_start = rise - period
meas tran supply_mean avg i(vota1) from=$&clock_start to=$&rise

if v1_before > 999 | v1_end > 999 | v1_final > 999 | sum_p_min > 999 | sum_n_min > 999
  let failed = 1
end
if sum_p_max < -999 | sum_n_max < -999 | supply_mean < 0
  let failed = 1
end

* FIGURES
* The residual is taken against the final value of the held phase. A full-scale input moves V1 by
* a1 0.8 V = 0.4 V, so 2^-11 of full scale is 195 uV at V1.
if failed > 0.5
  echo "int1_step: a measure failed, no figures printed"
else
  let slew_end_ns = (slew_end - t_rise) * 1e9
  let slew_v_per_us = slew * 1e-6
  let summing_min = sum_p_min
  if sum_n_min < summing_min
    let summing_min = sum_n_min
  end
  let summing_max = sum_p_max
  if sum_n_max > summing_max
    let summing_max = sum_n_max
  end
  let residual_mv = abs(v1_end - v1_final) * 1e3
  let residual_lsb11 = abs(v1_end - v1_final) / 195.3125e-6
  let step_v = v1_final - v1_before
  let ota1_supply_ua = supply_mean * 1e6
  echo "slew_end_ns = $&slew_end_ns"
  echo "slew_v_per_us = $&slew_v_per_us"
  echo "summing_min = $&summing_min"
  echo "summing_max = $&summing_max"
  echo "residual_mv = $&residual_mv"
  echo "residual_lsb11 = $&residual_lsb11"
  echo "step_v = $&step_v"
  echo "v1_before_v = $&v1_before"
  echo "ota1_supply_ua = $&ota1_supply_ua"
end
.endc
.end
