JURMA OTA alone, open-loop gain and unity-gain frequency into capacitive loads

* SUPPLY AND COMMON MODE
Vdd vdda 0 {vdd}
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 100
Ccm vcm 0 10p

* REFERENCE CURRENT
* the 10 uA that jurma_bias gives at tt, from an ideal source so that the drawn cell is judged alone
Iref ibias 0 10u

* HELD PHASES
* integration phase: the CMFB sense capacitors face the outputs' reference side
Vp1 p1_src 0 0
Vp1b p1b_src 0 {vdd}
Vp2 p2_src 0 {vdd}
Vp2b p2b_src 0 0
Rp1 p1_src p1 100
Rp1b p1b_src p1b 100
Rp2 p2_src p2 100
Rp2b p2b_src p2b 100

* DEVICE UNDER TEST
XOTA inp inn outp outn cmc vcm ibias p1 p1b p2 p2b vdda 0 jurma_ota

* LOADS
* Ci1 in series with the summing node, stage 2's Cs2v and the comparator come to about 1 pF a side
Clp outp 0 1p
Cln outn 0 1p

* INPUTS
* The input common mode is VCMI, 0.45 V. A DC servo holds the output difference at zero through the
* input difference, and another holds CMC where the clocked CMFB settles. Both are open in AC.
.param vcmi = 0.45
.subckt servo e h
R e f 1
C f 0 1e9
E h 0 f 0 1e4
.ends servo
Ed ed 0 value={v(outn) - v(outp)}
XSD ed hd servo
Eip inp_dc 0 value={vcmi + v(hd)}
Ein inn_dc 0 value={vcmi - v(hd)}
Vacp inp inp_dc dc 0 ac 0.5
Vacn inn inn_dc dc 0 ac 0.5 180
Ec ec 0 value={(v(outp) + v(outn)) / 2 - v(vcm) + v(xota.vbn) - v(cmc)}
XSC ec hc servo
Rc hc cmc 1T noisy=0

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(vcm) v(cmc) v(xota.tail) v(xota.fp) v(xota.fn)

* OPERATING POINT
op
let ocm_err_mv = 1e3 * abs((v(outp) + v(outn)) / 2 - v(vcm))
let offset_mv = 1e3 * (v(inp) - v(inn))
print ocm_err_mv offset_mv
let op_ok = 1
if ocm_err_mv > 10 | abs(offset_mv) > 20
  let op_ok = 0
end
print op_ok

* OPEN-LOOP GAIN
if op_ok > 0.5
  ac dec 20 10 1g
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gain_mag_db = db(gain)
  let dc_gain = -1e3
  let unity = -1
  meas ac dc_gain find gain_mag_db at=10
  meas ac unity when gain_mag_db=0 fall=last
  if dc_gain < -999 | unity < 0
    echo ota_alone: a measure failed, no figures printed
  else
    let gain_db = dc_gain
    let ugf_mhz = unity / 1e6
    print gain_db ugf_mhz
  end
else
  echo ota_alone: operating-point check failed, no figures printed
end
.endc

.end
