.subckt jurma_ota INP INN OUTP OUTN CMC VCM IBIAS P1 P1B P2 P2B VDDA VSSA
XMPD IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.05 l=2 m=10 mult=10 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMPA RP IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.05 l=2 m=2 mult=2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMPAC VBN VBPC RP VDDA sky130_fd_pr__pfet_01v8_lvt w=2.67 l=0.5 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
XMNAC VBN VBNC RN VSSA sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMNA RN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=4 m=2 mult=2 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMPB VBNC IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.05 l=2 m=2 mult=2 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMNB VBNC VBNC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC VBPC VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=4 m=2 mult=2 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMPC VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPT TAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.05 l=2 m=50 mult=50 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMP1 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMP2 FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMN1 FP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=4 m=28 mult=28 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMN2 FN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=4 m=28 mult=28 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMN1C FP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=4 m=27 mult=27 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMN2C FN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=4 m=27 mult=27 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMN3 OUTP VBNC FP VSSA sky130_fd_pr__nfet_01v8 w=0.7 l=1 m=15 mult=15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMN4 OUTN VBNC FN VSSA sky130_fd_pr__nfet_01v8 w=0.7 l=1 m=15 mult=15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMP3 OUTP VBPC SP VDDA sky130_fd_pr__pfet_01v8_lvt w=2.67 l=0.5 m=15 mult=15 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
XMP4 OUTN VBPC SN VDDA sky130_fd_pr__pfet_01v8_lvt w=2.67 l=0.5 m=15 mult=15 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
XMP5 SP IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.05 l=2 m=30 mult=30 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMP6 SN IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.05 l=2 m=30 mult=30 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMS1N TP P1 OUTP VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1P TP P1B OUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2N BP P1 CMC VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2P BP P1B CMC VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3N TN P1 OUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3P TN P1B OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4N BN P1 CMC VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4P BN P1B CMC VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5N TP P2 VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5P TP P2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS6N BP P2 VBN VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS6P BP P2B VBN VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS7N TN P2 VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS7P TN P2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS8N BN P2 VBN VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS8P BN P2B VBN VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3 TP BP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC4 TN BN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
CW1 OUTP VSSA 3f
CW2 OUTN VSSA 3f
CW3 FP VSSA 2f
CW4 FN VSSA 2f
CW5 TAIL VSSA 3f
CW6 CMC VSSA 3f
.ends
