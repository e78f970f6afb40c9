JURMA OTA1 input noise in the integration phase, chopper held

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
Vnoise chopp sump dc 0 ac 1
XCH1 chopp sumn gatep gaten outp outn v1p v1n chi chbi ch chn chb chbn vdda 0 jurma_chop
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
Edm edm 0 value={v(outn) - v(outp)}
Ecm ecm 0 value={(v(outp) + v(outn)) / 2 - v(vcm) + v(xota1.vbn) - v(cmc)}
XHI eicm hicm servo
XHD edm hdm servo
XHC ecm hcm servo
Ehp hp 0 value={v(hicm) + v(hdm)}
Ehn hn 0 value={v(hicm) - v(hdm)}
Rhp hp sump 1T noisy=0
Rhn hn sumn 1T noisy=0
Rhc hcm cmc 1T noisy=0

.control
set num_threads=1

* OPERATING POINT
op
let ocm_err_mv = 1e3 * abs((v(outp) + v(outn)) / 2 - v(vcm))
let icm_err_mv = 1e3 * abs((v(gatep) + v(gaten)) / 2 - v(vcmi))
let iref_ua = 1e6 * abs(i(vib1))
set ocm_text = "$&ocm_err_mv"
set icm_text = "$&icm_err_mv"
set iref_text = "$&iref_ua"
let op_ok = 1
if ocm_err_mv > 10 | icm_err_mv > 20 | iref_ua < 5
  let op_ok = 0
end

if op_ok < 0.5
  echo "ota_noise: operating-point check failed, no figures printed"
else
  * ANALYSES
  * A run with a summary interval leaves its totals plot current, the single-point run its spectrum.
  * Per-device totals are filled in because a summary interval is given, and each is an rms value
  * over the run's range. The third run looks at the Cs1 top plates, whose voltage at the end of
  * every PHI2 is kept as an input sample. Those samples are white at 3 MHz because the loop is far
  * wider, so 1/64 of their variance lies in the band. Below 100 kHz flicker dominates and is left
  * to the in-band figure.
  noise v(v1p, v1n) vnoise dec 20 46 23.4k 1
  set band = $curplot
  noise v(v1p, v1n) vnoise lin 1 1meg 1meg
  set spot = $curplot
  noise v(xsc1.topp, xsc1.topn) vnoise dec 10 100k 3g 1
  set plates = $curplot

  * BREAKDOWN
  * The signal-path devices of OTA1 and the chopper's switches are listed. The bias copies, the
  * CMFB and sc1's switches and everything outside are summed into the remainder.
  let total = {$band}.inoise_total
  let listed = 0
  let sampled = 0
  let sampled_chopper = 0
  foreach dev xmp5 xmp6
    let part = {$band}.inoise_total.m.xota1.{$dev}.msky130_fd_pr__pfet_01v8
    let listed = listed + part^2
    let sampled = sampled + {$plates}.onoise_total.m.xota1.{$dev}.msky130_fd_pr__pfet_01v8^2
    let part_{$dev} = part * 1e6
  end
  foreach dev xmp1 xmp2 xmp3 xmp4
    let part = {$band}.inoise_total.m.xota1.{$dev}.msky130_fd_pr__pfet_01v8_lvt
    let listed = listed + part^2
    let sampled = sampled + {$plates}.onoise_total.m.xota1.{$dev}.msky130_fd_pr__pfet_01v8_lvt^2
    let part_{$dev} = part * 1e6
  end
  foreach dev xmn1 xmn2 xmn1c xmn2c xmn3 xmn4
    let part = {$band}.inoise_total.m.xota1.{$dev}.msky130_fd_pr__nfet_01v8
    let listed = listed + part^2
    let sampled = sampled + {$plates}.onoise_total.m.xota1.{$dev}.msky130_fd_pr__nfet_01v8^2
    let part_{$dev} = part * 1e6
  end
  foreach dev xiap xian xibp xibn
    let part = {$band}.inoise_total.m.xch1.{$dev}.msky130_fd_pr__nfet_01v8_lvt
    let listed = listed + part^2
    let sampled_chopper = sampled_chopper + {$plates}.onoise_total.m.xch1.{$dev}.msky130_fd_pr__nfet_01v8_lvt^2
    let part_{$dev} = part * 1e6
  end
  foreach dev xoapn xoann xobpn xobnn
    let part = {$band}.inoise_total.m.xch1.{$dev}.msky130_fd_pr__nfet_01v8_lvt
    let listed = listed + part^2
    let sampled_chopper = sampled_chopper + {$plates}.onoise_total.m.xch1.{$dev}.msky130_fd_pr__nfet_01v8_lvt^2
    let part_{$dev} = part * 1e6
  end
  foreach dev xoapp xoanp xobpp xobnp
    let part = {$band}.inoise_total.m.xch1.{$dev}.msky130_fd_pr__pfet_01v8_lvt
    let listed = listed + part^2
    let sampled_chopper = sampled_chopper + {$plates}.onoise_total.m.xch1.{$dev}.msky130_fd_pr__pfet_01v8_lvt^2
    let part_{$dev} = part * 1e6
  end

  * FIGURES
  * The white part is the 1 MHz density over the band and flicker is the rest of the total. The
  * sampled figure takes OTA1's devices and the chopper's switches together, and each part is
  * printed as well.
  let floor = {$spot}.inoise_spectrum
  let thermal = floor * sqrt(23.4k - 46)
  if total > 0 & floor > 0 & sampled > 0 & total^2 >= listed
    let inband_noise_uv = total * 1e6
    let thermal_uv = thermal * 1e6
    let flicker_uv = 0
    if total > thermal
      let flicker_uv = sqrt(total^2 - thermal^2) * 1e6
    end
    let sampled_thermal_uv = sqrt((sampled + sampled_chopper) / 64) * 1e6
    let sampled_ota_uv = sqrt(sampled / 64) * 1e6
    let sampled_chopper_uv = sqrt(sampled_chopper / 64) * 1e6
    let floor_nv = floor * 1e9
    let noise_other_uv = sqrt(total^2 - listed) * 1e6
    echo "inband_noise_uv = $&inband_noise_uv"
    echo "thermal_uv = $&thermal_uv"
    echo "flicker_uv = $&flicker_uv"
    echo "sampled_thermal_uv = $&sampled_thermal_uv"
    echo "sampled_ota_uv = $&sampled_ota_uv"
    echo "sampled_chopper_uv = $&sampled_chopper_uv"
    echo "floor_nv = $&floor_nv"
    foreach dev xmn1 xmn2 xmn1c xmn2c xmp5 xmp6 xmp1 xmp2 xmn3 xmn4 xmp3 xmp4 xiap xian xibp xibn xoapn xoapp xoann xoanp xobpn xobpp xobnn xobnp
      let shown = part_{$dev}
      echo "noise_{$dev}_uv = $&shown"
    end
    echo "noise_other_uv = $&noise_other_uv"
    echo "ocm_err_mv = $ocm_text"
    echo "icm_err_mv = $icm_text"
    echo "iref_ua = $iref_text"
  else
    echo "ota_noise: the noise totals are zero or inconsistent, no figures printed"
  end
end
.endc

.end
