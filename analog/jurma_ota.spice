.subckt jurma_ota INP INN OUTP OUTN CMC VCM IBIAS P1 P1B P2 P2B VDDA VSSA

* MIRRORS
* Every mirror is built from unit devices with m (and mult, so that mismatch still scales with
* area). The kit picks its model bin from the total width, and a 2 um copy of a 50 um device
* landed in another bin and carried 25% more current than its ratio.
XMPD IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.05 l=2 m=10 mult=10 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ gm/ID 8 at L 2, 10 uA in 1 uA units
XMPT TAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.05 l=2 m=50 mult=50 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ gm/ID 8 at L 2, tail 5 x IBIAS
XMP5 SP IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.05 l=2 m=30 mult=30 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ gm/ID 8 at L 2, 30 uA, 0.6 of the tail
XMP6 SN IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.05 l=2 m=30 mult=30 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as XMP5

* INPUT PAIR
* The n-well of each device is tied to the common source.
* Each side is 16 fingers of 5 um, drawn interdigitated with the other side.
XMP1 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 13 at L 1, 25 uA, 330 uS; lvt because a standard pair would leave the tail no room at ss cold, where this one keeps 300 mV at INCM 0.8 V
XMP2 FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XMP1

* FOLDING SINKS
* Each sink is split between the bias (VBN) and the common-mode feedback (CMC).
XMN1 FP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.2 l=4 m=28 mult=28 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ gm/ID 11 at L 4, 28 of the 55 uA, long for flicker and offset
XMN2 FN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.2 l=4 m=28 mult=28 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMN1
XMN1C FP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.2 l=4 m=27 mult=27 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ gm/ID 11 at L 4, the other 27 uA under CMFB control
XMN2C FN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.2 l=4 m=27 mult=27 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMN1C

* CASCODES
XMN3 OUTP VBNC FP VSSA sky130_fd_pr__nfet_01v8 w=0.95 l=1.5 m=15 mult=15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ gm/ID 11 at L 1.5, 30 uA; L trades gain at ff hot against the folding pole
XMN4 OUTN VBNC FN VSSA sky130_fd_pr__nfet_01v8 w=0.95 l=1.5 m=15 mult=15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ as XMN3
XMP3 OUTP VBPC SP VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=15 mult=15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 13 at L 1, 30 uA; lvt so that VBPC stays 0.57 V above ground at ss cold
XMP4 OUTN VBPC SN VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=15 mult=15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XMP3

* SINK REFERENCE
* A 1/15 copy of one output branch. Its sink copy carries the branch current at the density of
* 55 uA, so VBN matches the sinks at their own drain voltage.
XMPA RP IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.05 l=2 m=2 mult=2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ gm/ID 8 at L 2, 2 uA
XMPAC VBN VBPC RP VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one XMP3 unit, same source drop as XMP5
XMNAC VBN VBNC RN VSSA sky130_fd_pr__nfet_01v8 w=0.95 l=1.5 ad=0.2755 as=0.2755 pd=2.48 ps=2.48 $ one XMN3 unit, same drain voltage on XMNA as on the sinks
XMNA RN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.2 l=4 m=2 mult=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ gm/ID 11 at L 4, two sink units at 1 uA

* CASCODE BIAS
XMPB VBNC IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.05 l=2 m=2 mult=2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ gm/ID 8 at L 2, 2 uA
XMNB VBNC VBNC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 3.4, VBNC 1.09 V leaves the sinks 0.29 V at tt
* XMNC mirrors the VBNC diode, not VBN. Taken from VBN it closed a loop with the sink reference
* (VBN needs VBPC low, VBPC needs VBN high) that powered up with no current.
XMNC VBPC VBNC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XMNB, 2 uA
XMPC VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 3.9, VBPC 0.79 V leaves the sources 0.37 V at tt

* COMMON-MODE FEEDBACK
* CS holds VCM - VBN from PHI2 and is laid across the sense capacitors in PHI1, so CMC settles
* where output CM - VCM = CMC - VBN.
XCCP OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF sense, also part of the output load
XCCN OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as XCCP
XCSP TP BP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, half the sense capacitor for a few clocks of settling
XCSN TN BN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as XCSP

* CMFB SWITCHES
* Every switch passes 0.5 to 1.3 V, so each is a minimum lvt transmission gate.
XS1N TP P1 OUTP VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt model floor, 100 fF needs no more
XS1P TP P1B OUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet_lvt L floor 0.35 um
XS2N BP P1 CMC VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XS1N
XS2P BP P1B CMC VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XS1P
XS3N TN P1 OUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XS1N
XS3P TN P1B OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XS1P
XS4N BN P1 CMC VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XS1N
XS4P BN P1B CMC VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XS1P
XS5N TP P2 VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XS1N
XS5P TP P2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XS1P
XS6N BP P2 VBN VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XS1N
XS6P BP P2B VBN VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XS1P
XS7N TN P2 VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XS1N
XS7P TN P2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XS1P
XS8N BN P2 VBN VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XS1N
XS8P BN P2B VBN VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XS1P

.ends jurma_ota
