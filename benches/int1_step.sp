JURMA first integrator, largest step in the integration phase

* TIMING
* 3 MHz clocks from the end of the 1 us supply ramp. Clocks 0 to 45 run at a zero input with y1
* alternating, clock 46 takes x = -0.707 FS with y1 = -1, and clock 47 repeats that input with
* y1 = +1, the largest step. Its PHI2 is held high so that the same waveform gives both the value at
* the normal falling edge and the final value.
.param period = 333.333n
.param start = 1u
.param benign = 46
.param worst = {benign + 1}
.param hold = 1.5u
.param xworst = -0.707
.csparam period = {period}
.csparam start = {start}
.csparam worst = {worst}
.csparam hold = {hold}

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
* before clock 46 samples it.
.param tinput = {start + (benign - 1) * period + 250n}
Vip vip_src 0 pwl(0 0 {start} 0.9 {tinput} 0.9 {tinput + 1n} {0.9 + 0.4 * xworst})
Rip vip_src inp 5k
Cip inp 0 2p
Vin vin_src 0 pwl(0 0 {start} 0.9 {tinput} 0.9 {tinput + 1n} {0.9 - 0.4 * xworst})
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
XBIAS ib1 ib2 vcmi vdda 0 jurma_bias

* STAGE 1
XSC1 inp inn vrefp vrefn vcmi y1 y1b a1p a1n v1p v1n p1 p1d p1db p2 p2d p2db vdda 0 jurma_sc1
XOTA1 a1p a1n v1p v1n cmc1 vcm ib1 p1 p1b p2 p2b vdda 0 jurma_ota
XCMP1 v1p v1n p1 q1 q1b vdda 0 jurma_comparator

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

.option klu

.control
set num_threads=1
save v(phi2) v(p2) v(v1p) v(v1n) v(a1p) v(a1n) @m.xota1.xmpt.msky130_fd_pr__pfet_01v8[id]
let rise = start + worst * period + 166n
let stop = rise + hold
let keep = rise - 2 * period
tran 0.1n $&stop $&keep 0.5n

linearize
let v1 = v(v1p) - v(v1n)
let tail = abs(@m.xota1.xmpt.msky130_fd_pr__pfet_01v8[id])
wrdata int1_step.dat v1 v(a1p) v(a1n) v(p2) v(phi2) tail
.endc
.end
