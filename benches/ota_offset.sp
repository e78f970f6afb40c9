JURMA OTA1 input offset in the integration phase of the first integrator

* SUPPLY AND REFERENCES
Vdd vdda 0 {vdd}
Vrp vrp_src 0 1.3
Rrp vrp_src vrefp 100
Crp vrefp 0 10p
Vrn vrn_src 0 0.5
Rrn vrn_src vrefn 100
Crn vrefn 0 10p
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 100
Ccm vcm 0 10p

* CTIA MODEL
.param incm = 0.9
.csparam incm = {incm}
Vip vip_src 0 {incm}
Rip vip_src inp 5k
Cip inp 0 2p
Vin vin_src 0 {incm}
Rin vin_src inn 5k
Cin inn 0 2p

* HELD PHASES
* PHI2 high, PHI1 low, and the comparator clock low to keep the latch out of the operating point
Vp1 p1_src 0 0
Vp1b p1b_src 0 {vdd}
Vp2 p2_src 0 {vdd}
Vp2b p2b_src 0 0
Rp1 p1_src p1 100
Rp1b p1b_src p1b 100
Rp2 p2_src p2 100
Rp2b p2b_src p2b 100
Vclk clk_src 0 0
Rclk clk_src clk 100
Vy y 0 {vdd}
Vyb yb 0 0

* BIAS
XBIAS r1 r2 vcmi vcmi vdda 0 jurma_bias
Vb1 b1 r1 0
Vb2 b2 r2 0

* FIRST INTEGRATOR AND ITS LOAD
XSC1 inp inn vrefp vrefn vcmi y yb a1p a1n o1p o1n p1 p1 p1b p2 p2 p2b vdda 0 jurma_sc1
XOTA1 a1p a1n o1p o1n c1 vcm b1 p1 p1b p2 p2b vdda 0 jurma_ota
XCMP1 o1p o1n clk q1 q1b vdda 0 jurma_comparator
XLD o1p o1n vrefp vrefn vcm vcmi y yb y yb vcmi vcmi vcm vcm p1 p1 p1b p2 p2 p2b vdda 0 jurma_sc2
C1ap a1p 0 20f
C1an a1n 0 20f
C1op o1p 0 20f
C1on o1n 0 20f

* SATURATION REPLICAS
* The extracted OTA has renumbered devices, so its operating point is read from one finger of each
* signal device group, rebuilt here on buffered copies of the OTA's own node voltages. A replica
* draws its own mismatch, so its margins are good to a few millivolts. Its inner nodes carry an r
* because ngspice ignores case and would join fp to the FP port.
.subckt replica VDDA IBIAS INP INN TAIL FP FN SP SN OUTP OUTN VBN VBNC VBPC CMC
EVD rvd 0 VDDA 0 1
EIB rib 0 IBIAS 0 1
EIP rip 0 INP 0 1
EIN rin 0 INN 0 1
ET rt 0 TAIL 0 1
EFP rfp 0 FP 0 1
EFN rfn 0 FN 0 1
ESP rsp 0 SP 0 1
ESN rsn 0 SN 0 1
EOP rop 0 OUTP 0 1
EON ron 0 OUTN 0 1
EBN rbn 0 VBN 0 1
EBNC rbnc 0 VBNC 0 1
EBPC rbpc 0 VBPC 0 1
ECMC rcmc 0 CMC 0 1
XMPT rt rib rvd rvd sky130_fd_pr__pfet_01v8 w=1.05 l=2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMP5 rsp rib rvd rvd sky130_fd_pr__pfet_01v8 w=1.05 l=2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMP6 rsn rib rvd rvd sky130_fd_pr__pfet_01v8 w=1.05 l=2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMP1 rfn rip rt rt sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2 rfp rin rt rt sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN1 rfp rbn 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN2 rfn rbn 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN1C rfp rcmc 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN2C rfn rcmc 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN3 rop rbnc rfp 0 sky130_fd_pr__nfet_01v8 w=0.95 l=1.5 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
XMN4 ron rbnc rfn 0 sky130_fd_pr__nfet_01v8 w=0.95 l=1.5 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
XMP3 rop rbpc rsp rvd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP4 ron rbpc rsn rvd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends replica

XREP vdda b1 a1p a1n xota1.tail xota1.fp xota1.fn xota1.sp xota1.sn o1p o1n xota1.vbn xota1.vbnc xota1.vbpc c1 replica

* HOLDING SOURCES
* With the clocks stopped, CMC and the summing nodes have no DC path. DC servos hold the summing-node
* common mode at VCMI + 0.9 V - incm, drive the output difference to zero and set CMC where the
* switched capacitor would settle (CMC - VBN = output CM - VCM), each through 1 TOhm.
* The offset is read as the summing-node difference that the servo sets. Dividing the output by
* the DC gain instead would need a second analysis and would lean on the gain of the extracted OTA.
.subckt servo e h
R e f 1
C f 0 1e9
E h 0 f 0 1e4
.ends servo

Eicm eicm 0 value={v(vcmi) + 0.9 - incm - (v(a1p) + v(a1n)) / 2}
Edif edif 0 value={v(o1n) - v(o1p)}
Ecmc ecmc 0 value={(v(o1p) + v(o1n)) / 2 - v(vcm) + v(xota1.vbn) - v(c1)}
XSICM eicm hicm servo
XSDIF edif hdif servo
XSCMC ecmc hcmc servo
Eap hap 0 value={v(hicm) + v(hdif)}
Ean han 0 value={v(hicm) - v(hdif)}
Rap hap a1p 1T
Ran han a1n 1T
Rcmc hcmc c1 1T

.control
set num_threads=1
save v(vcm) v(vcmi) i(vb1) v(a1p) v(a1n) v(o1p) v(o1n) v(c1) v(xota1.vbn)

* OPERATING POINT
op

* CHECKS
* The output common mode settles where CMC - VBN = output CM - VCM, and mismatch between the sinks
* and their reference moves it by up to about 18 mV in 30 samples. Its window is therefore 50 mV,
* and the servo's own balance is checked separately.
let ocm_err_mv = 1e3 * abs((v(o1p) + v(o1n)) / 2 - v(vcm))
let cmfb_err_mv = 1e3 * abs((v(o1p) + v(o1n)) / 2 - v(vcm) + v(xota1.vbn) - v(c1))
let icm_err_mv = 1e3 * abs((v(a1p) + v(a1n)) / 2 - v(vcmi) - 0.9 + incm)
let odiff_mv = 1e3 * abs(v(o1p) - v(o1n))
let iref_ua = 1e6 * abs(i(vb1))
let sat_margin = 1
foreach d xmpt xmp5 xmp6
  let margin = abs(@m.xrep.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrep.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < sat_margin
    let sat_margin = margin
  end
end
foreach d xmp1 xmp2 xmp3 xmp4
  let margin = abs(@m.xrep.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrep.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < sat_margin
    let sat_margin = margin
  end
end
foreach d xmn1 xmn2 xmn1c xmn2c xmn3 xmn4
  let margin = abs(@m.xrep.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrep.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < sat_margin
    let sat_margin = margin
  end
end
let sat_margin_mv = 1e3 * sat_margin
let tail_margin_mv = 1e3 * (abs(@m.xrep.xmpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrep.xmpt.msky130_fd_pr__pfet_01v8[vdsat]))
print ocm_err_mv cmfb_err_mv icm_err_mv odiff_mv iref_ua sat_margin_mv tail_margin_mv
let op_ok = 1
if ocm_err_mv > 50 | cmfb_err_mv > 1 | icm_err_mv > 20 | odiff_mv > 0.1 | iref_ua < 5 | sat_margin_mv < 0 | tail_margin_mv < 50
  let op_ok = 0
end
print op_ok

* OFFSET
* The input difference (INP - INN of the OTA) that nulls the output difference
if op_ok > 0.5
  let offset_mv = 1e3 * (v(a1p) - v(a1n))
  print offset_mv
else
  echo ota_offset: an operating-point check failed, no offset printed
end
.endc

.end
