JURMA OTA loop gains in both integrators, both phases, differential and common mode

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

* CTIA MODEL AND FIRST-STAGE OUTPUT
* The input common mode incm sets the OTA input common mode to VCMI + 0.9 V - incm, because the
* input capacitors have no reset switch.
.param incm = 0.9
.csparam incm = {incm}
Vip vip_src 0 {incm}
Rip vip_src inp 5k
Cip inp 0 2p
Vin vin_src 0 {incm}
Rin vin_src inn 5k
Cin inn 0 2p
Vv1 v1 0 0.9

* HELD PHASES
* The switch gates sit at DC through 100 Ohm, one set for the integration phase (PHI2) and one for
* the sampling phase (PHI1). Comparator clocks stay low to keep the latches out of the operating point.
Vp1i p1i_src 0 0
Vp1bi p1bi_src 0 {vdd}
Vp2i p2i_src 0 {vdd}
Vp2bi p2bi_src 0 0
Rp1i p1i_src p1i 100
Rp1bi p1bi_src p1bi 100
Rp2i p2i_src p2i 100
Rp2bi p2bi_src p2bi 100
Vp1s p1s_src 0 {vdd}
Vp1bs p1bs_src 0 0
Vp2s p2s_src 0 0
Vp2bs p2bs_src 0 {vdd}
Rp1s p1s_src p1s 100
Rp1bs p1bs_src p1bs 100
Rp2s p2s_src p2s 100
Rp2bs p2bs_src p2bs 100
Vclk clk_src 0 0
Rclk clk_src clk 100
Vy y 0 {vdd}
Vyb yb 0 0

* CHOPPER
* OTA1 is measured through its chopper, held in one state.
Vchi chi_src 0 {vdd}
Vchbi chbi_src 0 0
Vch ch_src 0 {vdd}
Vchn chn_src 0 0
Vchb chb_src 0 0
Vchbn chbn_src 0 {vdd}
Rchi chi_src chi 100
Rchbi chbi_src chbi 100
Rch ch_src ch 100
Rchn chn_src chn 100
Rchb chb_src chb 100
Rchbn chbn_src chbn 100

* BIAS
* One bias block for each phase's pair of OTAs, with a meter in every reference line. The first
* block's VCMI serves every setup.
XBI r1i r2i vcmi vcmi vdda 0 jurma_bias
XBS r1s r2s vcmi_spare vcmi_spare vdda 0 jurma_bias
Vb1i b1i r1i 0
Vb1s b1s r1s 0
Vb2i b2i r2i 0
Vb2s b2s r2s 0

* PROBES
* Differential loop: Tian's method at the OTA inputs, a series source between each summing node
* and its gate and a current into the gate, driven in antiphase. Run 1 drives the sources, run 2
* the currents, and T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)) on half the differences.
* Common-mode loop: it closes inside the cell, so current is injected into CMC in run 3 and into
* both outputs in run 4, and T = -Z12 Z21 / (Z11 Z22) of the (CMC, output CM) pair.
.param dmv = 1
.param dmi = 0
.param cmc = 0
.param cmo = 0

* STAGE 1, INTEGRATION
XSC1I inp inn vrefp vrefn vcmi y yb s1ip s1in o1ip o1in p1i p1i p1bi p2i p2i p2bi vdda 0 jurma_sc1
XCH1I s1ip s1in k1ip k1in q1ip q1in o1ip o1in chi chbi ch chn chb chbn vdda 0 jurma_chop
XOTA1I g1ip g1in q1ip q1in c1i vcm b1i p1i p1bi p2i p2bi vdda 0 jurma_ota
XCMP1I o1ip o1in clk q1i q1bi vdda 0 jurma_comparator
XLD1I o1ip o1in vrefp vrefn vcm vcmi y yb y yb vcmi vcmi vcm vcm p1i p1i p1bi p2i p2i p2bi vdda 0 jurma_sc2
Vt1ip g1ip k1ip dc 0 ac {dmv}
Vt1in g1in k1in dc 0 ac {dmv} 180
It1ip 0 g1ip dc 0 ac {dmi}
It1in 0 g1in dc 0 ac {dmi} 180
Ic1i 0 c1i dc 0 ac {cmc}
Io1ip 0 o1ip dc 0 ac {cmo}
Io1in 0 o1in dc 0 ac {cmo}

* STAGE 1, SAMPLING
XSC1S inp inn vrefp vrefn vcmi y yb s1sp s1sn o1sp o1sn p1s p1s p1bs p2s p2s p2bs vdda 0 jurma_sc1
XCH1S s1sp s1sn k1sp k1sn q1sp q1sn o1sp o1sn chi chbi ch chn chb chbn vdda 0 jurma_chop
XOTA1S g1sp g1sn q1sp q1sn c1s vcm b1s p1s p1bs p2s p2bs vdda 0 jurma_ota
XCMP1S o1sp o1sn clk q1s q1bs vdda 0 jurma_comparator
XLD1S o1sp o1sn vrefp vrefn vcm vcmi y yb y yb vcmi vcmi vcm vcm p1s p1s p1bs p2s p2s p2bs vdda 0 jurma_sc2
Vt1sp g1sp k1sp dc 0 ac {dmv}
Vt1sn g1sn k1sn dc 0 ac {dmv} 180
It1sp 0 g1sp dc 0 ac {dmi}
It1sn 0 g1sn dc 0 ac {dmi} 180
Ic1s 0 c1s dc 0 ac {cmc}
Io1sp 0 o1sp dc 0 ac {cmo}
Io1sn 0 o1sn dc 0 ac {cmo}

* STAGE 2, INTEGRATION
XSC2I v1 v1 vrefp vrefn vcm vcmi y yb y yb s2ip s2in o2ip o2in p1i p1i p1bi p2i p2i p2bi vdda 0 jurma_sc2
XOTA2I g2ip g2in o2ip o2in c2i vcm b2i p1i p1bi p2i p2bi vdda 0 jurma_ota
XCMP2I o2ip o2in clk q2i q2bi vdda 0 jurma_comparator
Vt2ip g2ip s2ip dc 0 ac {dmv}
Vt2in g2in s2in dc 0 ac {dmv} 180
It2ip 0 g2ip dc 0 ac {dmi}
It2in 0 g2in dc 0 ac {dmi} 180
Ic2i 0 c2i dc 0 ac {cmc}
Io2ip 0 o2ip dc 0 ac {cmo}
Io2in 0 o2in dc 0 ac {cmo}

* STAGE 2, SAMPLING
XSC2S v1 v1 vrefp vrefn vcm vcmi y yb y yb s2sp s2sn o2sp o2sn p1s p1s p1bs p2s p2s p2bs vdda 0 jurma_sc2
XOTA2S g2sp g2sn o2sp o2sn c2s vcm b2s p1s p1bs p2s p2bs vdda 0 jurma_ota
XCMP2S o2sp o2sn clk q2s q2bs vdda 0 jurma_comparator
Vt2sp g2sp s2sp dc 0 ac {dmv}
Vt2sn g2sn s2sn dc 0 ac {dmv} 180
It2sp 0 g2sp dc 0 ac {dmi}
It2sn 0 g2sn dc 0 ac {dmi} 180
Ic2s 0 c2s dc 0 ac {cmc}
Io2sp 0 o2sp dc 0 ac {cmo}
Io2sn 0 o2sn dc 0 ac {cmo}

* TOP-LEVEL WIRES
C1ip s1ip 0 20f
C1in s1in 0 20f
C1op o1ip 0 20f
C1on o1in 0 20f
C1sp s1sp 0 20f
C1sn s1sn 0 20f
C1sop o1sp 0 20f
C1son o1sn 0 20f
C1ikp k1ip 0 20f
C1ikn k1in 0 20f
C1iqp q1ip 0 20f
C1iqn q1in 0 20f
C1skp k1sp 0 20f
C1skn k1sn 0 20f
C1sqp q1sp 0 20f
C1sqn q1sn 0 20f
C1chi chi 0 20f
C1chbi chbi 0 20f
C1ch ch 0 20f
C1chb chb 0 20f
C1chn chn 0 20f
C1chbn chbn 0 20f
C2ip s2ip 0 20f
C2in s2in 0 20f
C2op o2ip 0 20f
C2on o2in 0 20f
C2sp s2sp 0 20f
C2sn s2sn 0 20f
C2sop o2sp 0 20f
C2son o2sn 0 20f

* SATURATION REPLICAS
* The extracted OTAs have renumbered devices, so their operating points are read from one finger
* of each signal device group, rebuilt here on buffered copies of the OTA's own node voltages.
* Each replica carries the finger's bias exactly and loads nothing. Its own nodes start with c,
* because ngspice does not tell fp from FP.
.subckt replica VDDA IBIAS INP INN TAIL FP FN SP SN OUTP OUTN VBN VBNC VBPC CMC
EVD cvd 0 VDDA 0 1
EIB cib 0 IBIAS 0 1
EIP cip 0 INP 0 1
EIN cin 0 INN 0 1
ET ct 0 TAIL 0 1
EFP cfp 0 FP 0 1
EFN cfn 0 FN 0 1
ESP csp 0 SP 0 1
ESN csn 0 SN 0 1
EOP cop 0 OUTP 0 1
EON con 0 OUTN 0 1
EBN cbn 0 VBN 0 1
EBNC cbnc 0 VBNC 0 1
EBPC cbpc 0 VBPC 0 1
ECMC ccmc 0 CMC 0 1
XMPT ct cib cvd cvd sky130_fd_pr__pfet_01v8 w=1.05 l=2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMP5 csp cib cvd cvd sky130_fd_pr__pfet_01v8 w=1.05 l=2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMP6 csn cib cvd cvd sky130_fd_pr__pfet_01v8 w=1.05 l=2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMP1 cfn cip ct ct sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2 cfp cin ct ct sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN1 cfp cbn 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN2 cfn cbn 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN1C cfp ccmc 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN2C cfn ccmc 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN3 cop cbnc cfp 0 sky130_fd_pr__nfet_01v8 w=0.95 l=1.5 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
XMN4 con cbnc cfn 0 sky130_fd_pr__nfet_01v8 w=0.95 l=1.5 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
XMP3 cop cbpc csp cvd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP4 con cbpc csn cvd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends replica

XREP1I vdda b1i g1ip g1in xota1i.tail xota1i.fp xota1i.fn xota1i.sp xota1i.sn q1ip q1in xota1i.vbn xota1i.vbnc xota1i.vbpc c1i replica
XREP1S vdda b1s g1sp g1sn xota1s.tail xota1s.fp xota1s.fn xota1s.sp xota1s.sn q1sp q1sn xota1s.vbn xota1s.vbnc xota1s.vbpc c1s replica
XREP2I vdda b2i g2ip g2in xota2i.tail xota2i.fp xota2i.fn xota2i.sp xota2i.sn o2ip o2in xota2i.vbn xota2i.vbnc xota2i.vbpc c2i replica
XREP2S vdda b2s g2sp g2sn xota2s.tail xota2s.fp xota2s.fn xota2s.sp xota2s.sn o2sp o2sn xota2s.vbn xota2s.vbnc xota2s.vbpc c2s replica

* HOLDING SOURCES
* With the clocks stopped, CMC and the summing nodes have no DC path. In clocked operation the
* summing nodes return to VCMI (stage 1: VCMI + 0.9 V - incm) in every PHI1, the integrators keep their outputs apart by no more
* than the signal, and the switched capacitor settles when CMC - VBN = output CM - VCM. DC servos
* solve those balances and hold each node through 1 TOhm, which also covers junction leakage (a few
* pA at the hot corners). Their sense paths are low-passed at 0.2 nHz, so they are open in every
* AC run.
.subckt servo e h
R e f 1
C f 0 1e9
E h 0 f 0 1e4
.ends servo

Ei1i ei1i 0 value={v(vcmi) + 0.9 - incm - (v(g1ip) + v(g1in)) / 2}
Ed1i ed1i 0 value={v(o1in) - v(o1ip)}
Ec1i ec1i 0 value={(v(o1ip) + v(o1in)) / 2 - v(vcm) + v(xota1i.vbn) - v(c1i)}
XI1I ei1i hi1i servo
XD1I ed1i hd1i servo
XC1I ec1i hc1i servo
Ep1i hp1i 0 value={v(hi1i) + v(hd1i)}
En1i hn1i 0 value={v(hi1i) - v(hd1i)}
R1ip hp1i s1ip 1T
R1in hn1i s1in 1T
Rc1i hc1i c1i 1T

Ei1s ei1s 0 value={v(vcmi) + 0.9 - incm - (v(g1sp) + v(g1sn)) / 2}
Ed1s ed1s 0 value={v(o1sn) - v(o1sp)}
Ec1s ec1s 0 value={(v(o1sp) + v(o1sn)) / 2 - v(vcm) + v(xota1s.vbn) - v(c1s)}
XI1S ei1s hi1s servo
XD1S ed1s hd1s servo
XC1S ec1s hc1s servo
Ep1s hp1s 0 value={v(hi1s) + v(hd1s)}
En1s hn1s 0 value={v(hi1s) - v(hd1s)}
R1sp hp1s s1sp 1T
R1sn hn1s s1sn 1T
Rc1s hc1s c1s 1T

Ei2i ei2i 0 value={v(vcmi) - (v(g2ip) + v(g2in)) / 2}
Ed2i ed2i 0 value={v(o2in) - v(o2ip)}
Ec2i ec2i 0 value={(v(o2ip) + v(o2in)) / 2 - v(vcm) + v(xota2i.vbn) - v(c2i)}
XI2I ei2i hi2i servo
XD2I ed2i hd2i servo
XC2I ec2i hc2i servo
Ep2i hp2i 0 value={v(hi2i) + v(hd2i)}
En2i hn2i 0 value={v(hi2i) - v(hd2i)}
R2ip hp2i s2ip 1T
R2in hn2i s2in 1T
Rc2i hc2i c2i 1T

Ei2s ei2s 0 value={v(vcmi) - (v(g2sp) + v(g2sn)) / 2}
Ed2s ed2s 0 value={v(o2sn) - v(o2sp)}
Ec2s ec2s 0 value={(v(o2sp) + v(o2sn)) / 2 - v(vcm) + v(xota2s.vbn) - v(c2s)}
XI2S ei2s hi2s servo
XD2S ed2s hd2s servo
XC2S ec2s hc2s servo
Ep2s hp2s 0 value={v(hi2s) + v(hd2s)}
En2s hn2s 0 value={v(hi2s) - v(hd2s)}
R2sp hp2s s2sp 1T
R2sn hn2s s2sn 1T
Rc2s hc2s c2s 1T

* STARTING POINT
* The servo loops have a DC gain of 1e4 around the OTA. The extracted netlists need a start near the
* answer and more Newton iterations than the default, or they fall into gmin stepping for minutes.
.option itl1=1000 keepopinfo
.nodeset v(o1ip)=0.9 v(o1in)=0.9 v(o1sp)=0.9 v(o1sn)=0.9 v(o2ip)=0.9 v(o2in)=0.9 v(o2sp)=0.9 v(o2sn)=0.9
.nodeset v(q1ip)=0.9 v(q1in)=0.9 v(q1sp)=0.9 v(q1sn)=0.9
.nodeset v(k1ip)={1.35 - incm} v(k1in)={1.35 - incm} v(k1sp)={1.35 - incm} v(k1sn)={1.35 - incm}
.nodeset v(g1ip)={1.35 - incm} v(g1in)={1.35 - incm} v(g1sp)={1.35 - incm} v(g1sn)={1.35 - incm}
.nodeset v(g2ip)=0.45 v(g2in)=0.45 v(g2sp)=0.45 v(g2sn)=0.45
.nodeset v(hd1i)=0 v(hd1s)=0 v(hd2i)=0 v(hd2s)=0
.nodeset v(hi1i)={1.35 - incm} v(hi1s)={1.35 - incm} v(hi2i)=0.45 v(hi2s)=0.45

.control
set num_threads=1
save v(vcm) v(vcmi) i(vb1i) i(vb1s) i(vb2i) i(vb2s)
+ v(g1ip) v(g1in) v(o1ip) v(o1in) v(c1i) i(vt1ip) i(vt1in)
+ v(g1sp) v(g1sn) v(o1sp) v(o1sn) v(c1s) i(vt1sp) i(vt1sn)
+ v(g2ip) v(g2in) v(o2ip) v(o2in) v(c2i) i(vt2ip) i(vt2in)
+ v(g2sp) v(g2sn) v(o2sp) v(o2sn) v(c2s) i(vt2sp) i(vt2sn)

* OPERATING POINT AND FIRST LOOP RUN
* Every ac run solves the operating point again, which takes most of a run. The first loop run keeps
* its operating point as the plot op1 (keepopinfo), and the checks read it there.
ac dec 20 10 10g
set run1 = $curplot
setplot op1
* stage 2 samples V1, whose common mode is VCM, so only stage 1 follows incm
let shift_1i = 0.9 - incm
let shift_1s = 0.9 - incm
let shift_2i = 0
let shift_2s = 0
let ocm_err = 0
let icm_err = 0
let sat_margin = 1
let tail_margin = 1
foreach k 1i 1s 2i 2s
  let ocm = abs((v(o{$k}p) + v(o{$k}n)) / 2 - v(vcm))
  let icm = abs((v(g{$k}p) + v(g{$k}n)) / 2 - v(vcmi) - shift_{$k})
  if ocm > ocm_err
    let ocm_err = ocm
  end
  if icm > icm_err
    let icm_err = icm
  end
  foreach d xmpt xmp5 xmp6
    let margin = abs(@m.xrep{$k}.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrep{$k}.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
    if margin < sat_margin
      let sat_margin = margin
    end
  end
  foreach d xmp1 xmp2 xmp3 xmp4
    let margin = abs(@m.xrep{$k}.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrep{$k}.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if margin < sat_margin
      let sat_margin = margin
    end
  end
  foreach d xmn1 xmn2 xmn1c xmn2c xmn3 xmn4
    let margin = abs(@m.xrep{$k}.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrep{$k}.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
    if margin < sat_margin
      let sat_margin = margin
    end
  end
  let margin = abs(@m.xrep{$k}.xmpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrep{$k}.xmpt.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < tail_margin
    let tail_margin = margin
  end
end
* IREF is the first OTA's line, 10 uA nominal; the second runs at 0.7 of it
let iref = abs(i(vb1i))
if abs(i(vb1s)) < iref
  let iref = abs(i(vb1s))
end
let ocm_err_mv = 1e3 * ocm_err
let icm_err_mv = 1e3 * icm_err
let iref_ua = 1e6 * iref
let sat_margin_mv = 1e3 * sat_margin
let tail_margin_mv = 1e3 * tail_margin
print ocm_err_mv icm_err_mv iref_ua sat_margin_mv tail_margin_mv
let op_ok = 1
if ocm_err_mv > 10 | icm_err_mv > 20 | iref_ua < 5 | sat_margin_mv < 0 | tail_margin_mv < 50
  let op_ok = 0
end
print op_ok

* LOOP GAINS
if op_ok > 0.5
  alterparam dmv = 0
  alterparam dmi = 1
  reset
  ac dec 20 10 10g
  set run2 = $curplot
  alterparam dmi = 0
  alterparam cmc = 1
  reset
  ac dec 20 10 10g
  set run3 = $curplot
  alterparam cmc = 0
  alterparam cmo = 0.5
  reset
  ac dec 20 10 10g
  let failed = 0
  foreach k 1i 1s 2i 2s
    * differential: Tian's return ratio, and the OTA's own gain from the source-driven run; the
    * unity-gain frequency is where |T| falls to the feedback factor, T over that gain at 100 kHz
    let vx1 = ({$run1}.v(g{$k}p) - {$run1}.v(g{$k}n)) / 2
    let ix1 = ({$run1}.i(vt{$k}p) - {$run1}.i(vt{$k}n)) / 2
    let vo1 = ({$run1}.v(o{$k}p) - {$run1}.v(o{$k}n)) / 2
    let vx2 = ({$run2}.v(g{$k}p) - {$run2}.v(g{$k}n)) / 2
    let ix2 = ({$run2}.i(vt{$k}p) - {$run2}.i(vt{$k}n)) / 2
    let loop = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    let gain_ratio_db = db(vo1 / vx1)
    let beta_db = loop_db - gain_ratio_db
    * common mode
    let z11 = {$run3}.v(c{$k})
    let z21 = ({$run3}.v(o{$k}p) + {$run3}.v(o{$k}n)) / 2
    let z12 = v(c{$k})
    let z22 = (v(o{$k}p) + v(o{$k}n)) / 2
    let cm_loop = -z12 * z21 / (z11 * z22)
    let cm_loop_db = db(cm_loop)
    let cm_loop_deg = 180 / pi * cph(cm_loop)
    let dc_gain = -1e3
    let feedback = 1e3
    let phase = 1e6
    let cm_phase = 1e6
    meas ac dc_gain find gain_ratio_db at=10
    meas ac feedback find beta_db at=100k
    meas ac phase find loop_deg when loop_db=0 fall=last
    meas ac cm_phase find cm_loop_deg when cm_loop_db=0 fall=last
    let unity = -1
    meas ac unity when loop_db=$&feedback fall=last
    if dc_gain < -999 | feedback > 999 | phase > 1e5 | cm_phase > 1e5 | unity < 0
      let failed = 1
    end
    let gain{$k} = dc_gain
    let ugb{$k} = unity / 1e6
    let pm{$k} = 180 + phase
    let cm_pm{$k} = 180 + cm_phase
  end
  if failed > 0.5
    echo ota_ac: a loop measure failed, no figures printed
  else
    let gain1_db = gain1i
    let gain2_db = gain2i
    let ugb1_mhz = ugb1i
    let ugb2_mhz = ugb2i
    let pm1_int_deg = pm1i
    let pm1_samp_deg = pm1s
    let pm2_int_deg = pm2i
    let pm2_samp_deg = pm2s
    let cm_pm1_int_deg = cm_pm1i
    let cm_pm1_samp_deg = cm_pm1s
    let cm_pm2_int_deg = cm_pm2i
    let cm_pm2_samp_deg = cm_pm2s
    print gain1_db gain2_db ugb1_mhz ugb2_mhz
    print pm1_int_deg pm1_samp_deg pm2_int_deg pm2_samp_deg
    print cm_pm1_int_deg cm_pm1_samp_deg cm_pm2_int_deg cm_pm2_samp_deg
    * worst of each, whichever load gave it
    let gain_db = gain1_db
    if gain2_db < gain_db
      let gain_db = gain2_db
    end
    let ugb_mhz = ugb1_mhz
    if ugb2_mhz < ugb_mhz
      let ugb_mhz = ugb2_mhz
    end
    let pm_deg = pm1_int_deg
    if pm1_samp_deg < pm_deg
      let pm_deg = pm1_samp_deg
    end
    if pm2_int_deg < pm_deg
      let pm_deg = pm2_int_deg
    end
    if pm2_samp_deg < pm_deg
      let pm_deg = pm2_samp_deg
    end
    let cm_pm_deg = cm_pm1_int_deg
    if cm_pm1_samp_deg < cm_pm_deg
      let cm_pm_deg = cm_pm1_samp_deg
    end
    if cm_pm2_int_deg < cm_pm_deg
      let cm_pm_deg = cm_pm2_int_deg
    end
    if cm_pm2_samp_deg < cm_pm_deg
      let cm_pm_deg = cm_pm2_samp_deg
    end
    print gain_db ugb_mhz pm_deg cm_pm_deg
  end
end
.endc

.end
