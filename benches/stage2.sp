JURMA stage 2 alone, driven by an ideal stage-1 sequence
.include benches/stage2_drive.inc

* TIMING
* 3 MHz after the 1 us supply ramp; the drive include sets the number of clocks
.param period = 333.333n
.param start = 1u
.csparam period = {period}
.csparam start = {start}
.csparam clocks = {clocks}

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

* CLOCKS
* PHI1 high 1 to 161 ns and PHI2 high 167 to 328 ns of each period, 1 ns edges through 100 Ohm
Vph1 ph1_src 0 pulse(0 {vdd} {start} 1n 1n 160n {period})
Rph1 ph1_src phi1 100
Vph2 ph2_src 0 pulse(0 {vdd} {start + 166n} 1n 1n 161n {period})
Rph2 ph2_src phi2 100

* STAGE 1 AS A SOURCE
* OTA1 holds V1 in PHI1 with Ci1 around it, so within its loop bandwidth its output looks like
* 1/(beta gm) = 1/(0.9 x 330 uS), about 3.3 kOhm a side, which Cs2v charges through.
Rv1p v1p_src v1p 3.3k
Rv1n v1n_src v1n 3.3k
Ry1 y1_src y1 100
Ry1b y1b_src y1b 100

* CLOCKS AND BIAS
XPH phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db vdda 0 jurma_phases
XBIAS ib1 ib2 vcmi vcmi vdda 0 jurma_bias

* STAGE 2
XSC2 v1p v1n vrefp vrefn vcm vcmi y1 y1b y2 y2b a2p a2n v2p v2n p1 p1d p1db p2 p2d p2db vdda 0 jurma_sc2
XOTA2 a2p a2n v2p v2n cmc2 vcm ib2 p1 p1b p2 p2b vdda 0 jurma_ota
XCMP2 v2p v2n p1 y2 y2b vdda 0 jurma_comparator

* STAGE 1 LOADS
* CMP1 loads V1 as in the modulator, and OTA1's bias mirror (one XMPD) takes IB1.
XCMP1 v1p v1n p1d q1 q1b vdda 0 jurma_comparator
XMIB1 ib1 ib1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.05 l=2 m=10 mult=10 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ OTA1's XMPD

* STAGE 1 TOP PLATES ON VCMI
* Estimate: both Cs1 top plates with jurma_sc1's switches. In PHI2 they sit at a copy of VCMI,
* where OTA1 holds its summing nodes, and their bottom plates follow the input and the reference
* that y1 selects through the reference's 100 Ohm.
XTC1P top1p p1 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XTCP of jurma_sc1
XTC1N top1n p1 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XTCN of jurma_sc1
XTS1P top1p p2 sum1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XTSP of jurma_sc1
XTS1N top1n p2 sum1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XTSN of jurma_sc1
Esum1 sum1 0 vcmi 0 1
Cs1p top1p bot1p 800f
Cs1n top1n bot1n 800f
Rbp1 bot1p_src bot1p 100
Rbn1 bot1n_src bot1n 100

* TOP-LEVEL WIRES
* 20 fF on every net between blocks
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
Cwv1p v1p 0 20f
Cwv1n v1n 0 20f
Cwy1 y1 0 20f
Cwy1b y1b 0 20f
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
save v(y1) v(y2) v(vdda) v(v1p) v(v1n) v(v2p) v(v2n)
let step = period / 16
let largest = period / 8
let stop = start + clocks * period
tran $&step $&stop 0 $&largest

* DATA
* on a grid of period / 16: PHI2 rising is 8/16, the end of PHI1 7/16 and the end of PHI2 15/16
* of a period into each clock
linearize v(y1) v(y2) v(vdda) v(v1p) v(v1n) v(v2p) v(v2n)
set wr_singlescale
set wr_vecnames
wrdata stage2.dat v(y1) v(y2) v(vdda) v(v1p) v(v1n) v(v2p) v(v2n)
.endc
.end
