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
* 5 kOhm and 2 pF per side around incm, full scale 0.8 V differential, so 0.4 V a side
Vip vip_src 0 pwl(0 0 {start} {incm + 0.4 * level})
Rip vip_src inp 5k
Cip inp 0 2p
Vin vin_src 0 pwl(0 0 {start} {incm - 0.4 * level})
Rin vin_src inn 5k
Cin inn 0 2p

* CLOCKS
* PHI1 high 1 to 161 ns and PHI2 high 167 to 328 ns of each period, 1 ns edges through 100 Ohm
Vph1 ph1_src 0 pulse(0 {vdd} {start} 1n 1n 160n {period})
Rph1 ph1_src phi1 100
Vph2 ph2_src 0 pulse(0 {vdd} {start + 166n} 1n 1n 161n {period})
Rph2 ph2_src phi2 100

XMOD inp inn vrefp vrefn vcm phi1 phi2 y1 y2 vdda 0 jurma_mod
