JURMA VCMI follower loop gain in its modulator load, both phases

* SUPPLY AND LEVELS
Vdd vdda 0 {vdd}
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 100
Ccm vcm 0 10p
Vctia ctia_src 0 0.9
Rctia ctia_src ctia 5k
Cctia ctia 0 2p

* HELD PHASES
* Setup 1 holds the VCMI switches closed (PHI1), setup 2 holds them open (PHI2). The open case
* leaves the follower with only its own decoupling, so it has the highest crossover.
Vp1 p1_src 0 {vdd}
Rp1 p1_src p1 100
Vp2 p2_src 0 0
Rp2 p2_src p2 100

* PROBES
* Tian's method at the follower's sense input: a series source between VCMI and VCMIS and a
* current into VCMIS. Run 1 drives the sources, run 2 the currents.
.param dmv = 1
.param dmi = 0

.subckt vcmi_setup VCMI VCMIS P VCM CTIA VDDA VSSA
XBIAS IB1 IB2 VCMI VCMIS VDDA VSSA jurma_bias

* OTA bias pin loads
Vib1 VDDA load1 0
XL1 IB1 IB1 load1 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vib2 VDDA load2 0
XL2 IB2 IB2 load2 VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
CWIB1 IB1 VSSA 20f
CWIB2 IB2 VSSA 20f

* Stage 1 top plates, Cs1 of both sides
* The bottom plates reach the CTIA model through 400 Ohm for the sampling gates, which measure
* 0.56 kOhm at 0.9 V at tt and 2.2 kOhm at ss_cold.
XT1P top1p P VCMI VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1N top1n P VCMI VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1P top1p bot1p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=4 mult=4
XC1N top1n bot1n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=4 mult=4
RS1P bot1p CTIA 400
RS1N bot1n CTIA 400

* Stage 2 top plates, Cs2v, Cs2y and Cs2d of both sides, bottom plates at AC ground
XT2P top2p P VCMI VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2N top2n P VCMI VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2P top2p VCM sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=4 mult=4
XC2N top2n VCM sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=4 mult=4
CWT2P top2p VSSA 5f
CWT2N top2n VSSA 5f

* Top-level wire
CWVCMI VCMI VSSA 20f
.ends vcmi_setup

X1 vcmi1 vcmis1 p1 vcm ctia vdda 0 vcmi_setup
Vt1 vcmis1 vcmi1 dc 0 ac {dmv}
It1 0 vcmis1 dc 0 ac {dmi}

X2 vcmi2 vcmis2 p2 vcm ctia vdda 0 vcmi_setup
Vt2 vcmis2 vcmi2 dc 0 ac {dmv}
It2 0 vcmis2 dc 0 ac {dmi}

.control
set num_threads=1
save v(vdda) v(vcmi1) v(vcmi2) v(vcmis1) v(vcmis2) i(vt1) i(vt2) i(v.x1.vib1) i(v.x2.vib1)

* OPERATING POINT
* The probe sources are 0 V at DC, so the follower's loop is closed here.
op
let target = 2 / 8 * v(vdda)
let vcmi_err = abs(v(vcmi1) - target)
if abs(v(vcmi2) - target) > vcmi_err
  let vcmi_err = abs(v(vcmi2) - target)
end
let iref = abs(i(v.x1.vib1))
if abs(i(v.x2.vib1)) < iref
  let iref = abs(i(v.x2.vib1))
end
let vcmi_err_mv = 1e3 * vcmi_err
let iref_ua = 1e6 * iref
print vcmi_err_mv iref_ua
let op_ok = 1
if vcmi_err_mv > 20 | iref_ua < 5
  let op_ok = 0
end
print op_ok

* LOOP GAIN
if op_ok > 0.5
  ac dec 40 10 1g
  set run1 = $curplot
  alterparam dmv = 0
  alterparam dmi = 1
  reset
  ac dec 40 10 1g
  let failed = 0
  foreach k 1 2
    let vx1 = {$run1}.v(vcmis{$k})
    let ix1 = {$run1}.i(vt{$k})
    let vx2 = v(vcmis{$k})
    let ix2 = i(vt{$k})
    let loop = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    let dc_gain = -1e3
    let phase = 1e6
    let unity = -1
    meas ac dc_gain find loop_db at=10
    meas ac phase find loop_deg when loop_db=0 fall=last
    meas ac unity when loop_db=0 fall=last
    if dc_gain < -999 | phase > 1e5 | unity < 0
      let failed = 1
    end
    let dc{$k} = dc_gain
    let pm{$k} = 180 + phase
    let ugf{$k} = unity / 1e3
  end
  if failed > 0.5
    echo vcmi_loop: a loop measure failed, no figures printed
  else
    let pm_phi1_deg = pm1
    let pm_phi2_deg = pm2
    let ugf_phi1_khz = ugf1
    let ugf_phi2_khz = ugf2
    print pm_phi1_deg pm_phi2_deg ugf_phi1_khz ugf_phi2_khz

    * worst phase margin of the two loads, with that load's crossover and gain
    let pm_deg = pm1
    let ugf_khz = ugf1
    let dc_loop_db = dc1
    if pm2 < pm1
      let pm_deg = pm2
      let ugf_khz = ugf2
      let dc_loop_db = dc2
    end
    print pm_deg ugf_khz dc_loop_db
  end
end
.endc

.end
