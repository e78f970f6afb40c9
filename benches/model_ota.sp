JURMA OTA1 in its integration-phase load for the model: loop gain, swing, slew current and noise

* ngspice has no periodic noise analysis, so every figure here is an estimate from .noise with the
* switches held in the integration phase (PHI2) and the chopper in one state.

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
Vip vip_src 0 0.9
Rip vip_src inp 5k
Cip inp 0 2p
Vin vin_src 0 0.9
Rin vin_src inn 5k
Cin inn 0 2p

* HELD PHASES
* PHI2 high and PHI1 low through 100 Ohm, comparator clock low, y1 = +1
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

* HELD CHOPPER
* One chopper state, straight through: CHI and CH high, CHBI and CHB low, CHN low and CHBN high,
* each through 100 Ohm like the phases.
Vchi chi_src 0 {vdd}
Vchbi chbi_src 0 0
Vch ch_src 0 {vdd}
Vchb chb_src 0 0
Vchn chn_src 0 0
Vchbn chbn_src 0 {vdd}
Rchi chi_src chi 100
Rchbi chbi_src chbi 100
Rch ch_src ch 100
Rchb chb_src chb 100
Rchn chn_src chn 100
Rchbn chbn_src chbn 100

* BIAS
* IB2 has no OTA2 here, so its sink is parked on the supply.
XBIAS ib1 ib2 vcmi vcmi vdda 0 jurma_bias
Vib1 b1 ib1 0
Vib2 vdda ib2 0

* STAGE 1, INTEGRATION
* Vnoise sits between the summing node and the chopper's input, so the input-referred noise is
* that of OTA1 and its chopper switches together. In-band noise there reaches the integrator input
* at unity gain, because Cs1 carries the summing-node voltage at the end of each PHI2 as if it
* were input.
XSC1 inp inn vrefp vrefn vcmi y yb sump sumn v1p v1n p1 p1 p1b p2 p2 p2b vdda 0 jurma_sc1
Vnoise chopp sump dc 0 ac {nac}
XCH1 chopp sumn kp kn outp outn v1p v1n chi chbi ch chn chb chbn vdda 0 jurma_chop
XOTA1 gatep gaten outp outn cmc vcm b1 p1 p1b p2 p2b vdda 0 jurma_ota
XCMP1 v1p v1n clk q qb vdda 0 jurma_comparator
XLOAD v1p v1n vrefp vrefn vcm vcmi y yb y yb vcmi vcmi vcm vcm p1 p1 p1b p2 p2 p2b vdda 0 jurma_sc2

* TOP-LEVEL WIRES
* 20 fF on each net between blocks, as in the modulator
Cwsp sump 0 20f
Cwsn sumn 0 20f
Cwgp gatep 0 20f
Cwgn gaten 0 20f
Cwop outp 0 20f
Cwon outn 0 20f
Cwvp v1p 0 20f
Cwvn v1n 0 20f

* HOLDING SOURCES
* As in the loop-gain bench, DC servos hold CMC and the summing nodes at their clocked balance
* through 1 TOhm and are open at every analysis frequency. The holding resistors are made
* noiseless, because their current noise into the summing nodes is a bench artefact that would
* dominate below 1 kHz.
.subckt servo e h
R e f 1 noisy=0
C f 0 1e9
E h 0 f 0 1e4
.ends servo

Eicm eicm 0 value={v(vcmi) - (v(gatep) + v(gaten)) / 2}
* Vswing sets the differential output that the servo holds, zero but in the swing sweep
Vswing swing 0 dc 0
Edm edm 0 value={v(outn) - v(outp) + v(swing)}
Ecm ecm 0 value={(v(outp) + v(outn)) / 2 - v(vcm) + v(xota1.vbn) - v(cmc)}
XHI eicm hicm servo
XHD edm hdm servo
XHC ecm hcm servo
Ehp hp 0 value={v(hicm) + v(hdm)}
Ehn hn 0 value={v(hicm) - v(hdm)}
Rhp hp sump 1T noisy=0
Rhn hn sumn 1T noisy=0
Rhc hcm cmc 1T noisy=0

* LOOP PROBES
* Tian's method between the chopper and OTA1's gates, driven in antiphase: run 1 drives the series
* sources and run 2 the currents, as in ota_ac. Both are zero in the noise runs, and Vnoise is
* driven only there.
.param dmv = 1
.param nac = 0
.param dmi = 0
Vtp gatep kp dc 0 ac {dmv}
Vtn gaten kn dc 0 ac {dmv} 180
Itp 0 gatep dc 0 ac {dmi}
Itn 0 gaten dc 0 ac {dmi} 180
Cwkp kp 0 20f
Cwkn kn 0 20f

* SATURATION REPLICA
* One finger of each output-stack device and of the input pair, on buffered copies of OTA1's own
* node voltages, because the extracted devices are renumbered. It gives the pair's gate capacitance
* and the cascodes' saturation edges, printed beside the swing that the sweep finds, and loads
* nothing.
.subckt replica VDDA IBIAS INP TAIL FP SP OUTP VBNC VBPC
EVD cvd 0 VDDA 0 1
EIB cib 0 IBIAS 0 1
EIP cip 0 INP 0 1
ET ct 0 TAIL 0 1
EFP cfp 0 FP 0 1
ESP csp 0 SP 0 1
EOP cop 0 OUTP 0 1
EBNC cbnc 0 VBNC 0 1
EBPC cbpc 0 VBPC 0 1
XMP1 cfn cip ct ct sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Rfn cfn 0 10k
XMN3 cop cbnc cfp 0 sky130_fd_pr__nfet_01v8 w=0.95 l=1.5 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
XMP3 cop cbpc csp cvd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends replica
XREP vdda b1 gatep xota1.tail xota1.fp xota1.sp outp xota1.vbnc xota1.vbpc replica

* The first loop run keeps its operating point as a plot of its own.
.option keepopinfo

.control
set num_threads=1
save v(vcm) v(vcmi) i(vib1) v(gatep) v(gaten) v(outp) v(outn) v(v1p) v(v1n) v(cmc) i(vtp) i(vtn)
+ v(xota1.sp) v(xota1.fp)

* OPERATING POINT AND FIRST LOOP RUN
ac dec 20 10 10g
set run1 = $curplot
setplot op1
let ocm_err_mv = 1e3 * abs((v(outp) + v(outn)) / 2 - v(vcm))
let icm_err_mv = 1e3 * abs((v(gatep) + v(gaten)) / 2 - v(vcmi))
let iref_ua = 1e6 * abs(i(vib1))
let out_high = v(xota1.sp) - abs(@m.xrep.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let out_low = v(xota1.fp) + abs(@m.xrep.xmn3.msky130_fd_pr__nfet_01v8[vdsat])
let pair_cgg_ff = 16e15 * abs(@m.xrep.xmp1.msky130_fd_pr__pfet_01v8_lvt[cgg])
set ocm_text = "$&ocm_err_mv"
set icm_text = "$&icm_err_mv"
set iref_text = "$&iref_ua"
set high_text = "$&out_high"
set low_text = "$&out_low"
set cgg_text = "$&pair_cgg_ff"
let op_ok = 1
if ocm_err_mv > 10 | icm_err_mv > 20 | iref_ua < 5 | out_high < out_low
  let op_ok = 0
end

if op_ok < 0.5
  echo "model_ota: operating-point check failed, no figures printed"
else
  * LOOP GAIN
  alterparam dmv = 0
  alterparam dmi = 1
  reset
  ac dec 20 10 10g
  set run2 = $curplot
  let vx1 = ({$run1}.v(gatep) - {$run1}.v(gaten)) / 2
  let ix1 = ({$run1}.i(vtp) - {$run1}.i(vtn)) / 2
  let vo1 = ({$run1}.v(outp) - {$run1}.v(outn)) / 2
  let vx2 = ({$run2}.v(gatep) - {$run2}.v(gaten)) / 2
  let ix2 = ({$run2}.i(vtp) - {$run2}.i(vtn)) / 2
  let loop = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let gain_ratio_db = db(vo1 / vx1)
  let beta_db = loop_db - gain_ratio_db
  let dc_gain = -1e3
  let feedback = 1e3
  let phase = 1e6
  meas ac dc_gain find gain_ratio_db at=10
  meas ac feedback find beta_db at=100k
  meas ac phase find loop_deg when loop_db=0 fall=last
  let unity = -1
  meas ac unity when loop_db=$&feedback fall=last
  let loop_ok = 1
  if dc_gain < -999 | feedback > 999 | phase > 1e5 | unity < 0
    let loop_ok = 0
  end
  let gain1_db = dc_gain
  let ugb1_mhz = unity / 1e6
  let beta1 = 10^(feedback / 20)
  let pm1_deg = 180 + phase
  set gain_text = "$&gain1_db"
  set ugb_text = "$&ugb1_mhz"
  set beta_text = "$&beta1"
  set pm_text = "$&pm1_deg"
  set loop_text = "$&loop_ok"

  * NOISE
  * in band at the integrator input, the 1 MHz density, and the Cs1 top plates over the loop's
  * whole bandwidth, whose per-device totals the model bench sums for OTA1 and the chopper
  alterparam dmi = 0
  alterparam nac = 1
  reset
  noise v(v1p, v1n) vnoise dec 20 46 23.4k 1
  set band = $curplot
  noise v(v1p, v1n) vnoise lin 1 1meg 1meg
  set spot = $curplot
  noise v(xsc1.topp, xsc1.topn) vnoise dec 10 100k 3g 1
  set plates = $curplot
  let total = {$band}.inoise_total
  let floor = {$spot}.inoise_spectrum
  set total_text = "$&total"
  set floor_text = "$&floor"

  * SWING
  * The servo holds the differential output at each step of Vswing, and OTA1's incremental gain is
  * the step over the change of its input. The swing ends where that gain has fallen 20 dB below
  * the loop run's gain at 10 Hz, on the nearer side. Under the sign-off's HSPICE-compatible
  * settings every point of a DC sweep here starts with gmin stepping, about half a second each,
  * so the sweep covers only the two ends, in 50 mV steps.
  let edge_db = $gain_text - 20
  set edge_text = "$&edge_db"
  dc vswing 0.4 1.2 0.05
  let input = v(gatep) - v(gaten)
  let incremental_db = -db(abs(deriv(input)))
  let upper = 10
  meas dc upper when incremental_db=$edge_text fall=1
  set upper_text = "$&upper"
  dc vswing -1.2 -0.4 0.05
  let input = v(gatep) - v(gaten)
  let incremental_db = -db(abs(deriv(input)))
  let lower = -10
  meas dc lower when incremental_db=$edge_text rise=last
  let upper = $upper_text
  let swing_diff = upper
  if -lower < upper
    let swing_diff = -lower
  end
  set swing_text = "$&swing_diff"
  let swing_ok = 1
  if upper > 9 | lower < -9
    let swing_ok = 0
  end

  let total = $total_text
  let floor = $floor_text
  let thermal = floor * sqrt(23.4k - 46)
  if $loop_text < 0.5 | swing_ok < 0.5 | total <= 0 | floor <= 0
    echo "model_ota: a loop, noise or swing measure failed, no figures printed"
  else
    let inband_noise_uv = total * 1e6
    let flicker_uv = 0
    if total > thermal
      let flicker_uv = sqrt(total^2 - thermal^2) * 1e6
    end
    let floor_nv = floor * 1e9
    echo "gain1_db = $gain_text"
    echo "ugb1_mhz = $ugb_text"
    echo "beta1 = $beta_text"
    echo "pm1_deg = $pm_text"
    echo "inband_noise_uv = $&inband_noise_uv"
    echo "flicker_uv = $&flicker_uv"
    echo "floor_nv = $&floor_nv"
    echo "ocm_err_mv = $ocm_text"
    echo "icm_err_mv = $icm_text"
    echo "iref_ua = $iref_text"
    echo "out_high = $high_text"
    echo "out_low = $low_text"
    echo "pair_cgg_ff = $cgg_text"
    echo "swing_diff = $swing_text"
    echo "PLATE NOISE"
    setplot $plates
    print all
  end
end
.endc

.end
