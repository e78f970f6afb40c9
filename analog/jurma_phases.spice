.subckt jurma_phases PHI1 PHI2 P1 P1B P1D P1DB P2 P2B P2D P2DB VDDA VSSA

* PHASE 1 GATING
* P1 is held low until P2D has fallen. This keeps the non-overlap at every corner, whatever the
* spread of the delay line.
XM1 done2 P2D VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 2 slows the gate, so P1 rises at least 1.5 ns after P2D falls at every corner
XM2 done2 P2D VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XM1, twice its width
XM3 early1b PHI1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1 at full drive, 0.1 mA into the next stage
XM4 early1b done2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1 at full drive, 0.1 mA into the next stage
XM5 early1b PHI1 stack1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1 at full drive, stacked pair matches the PMOS pull-up
XM6 stack1 done2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1 at full drive, stacked pair matches the PMOS pull-up

* PHASE 1 EARLY DRIVERS
XM7 early1 early1b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 1 at full drive, slowed to match the pass-gate branch
XM8 early1 early1b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gm/ID 1 at full drive, slowed to match the pass-gate branch
XM9 P1B early1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ gm/ID 1 at full drive, 0.28 mA into 80 fF
XM10 P1B early1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 1 at full drive, 0.22 mA into 80 fF, trimmed for skew
XM11 early1pass VDDA early1b VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on, stands in for one inverter delay
XM12 early1pass VSSA early1b VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ always on, stands in for one inverter delay
XM13 P1 early1pass VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ gm/ID 1 at full drive, 0.57 mA into 150 fF
XM14 P1 early1pass VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ gm/ID 1 at full drive, 0.4 mA into 150 fF

* PHASE 1 DELAY LINE
* Bottom-plate sampling needs the late phase to fall after the early one; its rise may follow the
* early phase at once. A switch across the capacitor bypasses the line while the early phase is high,
* so the late phase rises a few gate delays after it, and the charge transfer does not start in a
* second burst of edges 2.6 ns later, which cost about a sixth of the Newton iterations of a ff_cold run.
XM15 delay1in P1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 1 at full drive, minimum load on the phase
XM16 delay1in P1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ gm/ID 1 at full drive, three times the NMOS for equal edges
XR1 delay1in delay1rc VSSA sky130_fd_pr__res_high_po w=0.35 l=50 $ 51 kOhm, 2.6 ns time constant with the capacitor below
XC1 delay1rc VSSA sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, so that the delay follows the resistor and capacitor spread
XBY1 delay1rc P1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the 50 fF in 0.1 ns while P1 is high, so P1D rises with P1 and only its fall is delayed
XM17 late1 delay1rc VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 1 at full drive, minimum size to limit crowbar current on the slow edge
XM18 late1 delay1rc VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ gm/ID 1 at full drive, three times the NMOS for a mid-rail threshold

* PHASE 1 LATE DRIVERS
XM19 late1b late1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 1 at full drive, slowed to match the pass-gate branch
XM20 late1b late1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gm/ID 1 at full drive, slowed to match the pass-gate branch
XM21 P1D late1b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1 at full drive, 0.4 mA into 150 fF
XM22 P1D late1b VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 1 at full drive, 0.33 mA into 150 fF
XM23 late1pass VDDA late1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on, stands in for one inverter delay
XM24 late1pass VSSA late1 VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ always on, stands in for one inverter delay
XM25 P1DB late1pass VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ gm/ID 1 at full drive, 0.57 mA into 150 fF, wider than the P1D NMOS for skew
XM26 P1DB late1pass VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 1 at full drive, 0.33 mA into 150 fF

* PHASE 2 GATING
* P2 is held low until P1D has fallen. This keeps the non-overlap at every corner, whatever the
* spread of the delay line.
XM27 done1 P1D VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 2 slows the gate, so P2 rises at least 1.5 ns after P1D falls at every corner
XM28 done1 P1D VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XM27, twice its width
XM29 early2b PHI2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1 at full drive, 0.1 mA into the next stage
XM30 early2b done1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1 at full drive, 0.1 mA into the next stage
XM31 early2b PHI2 stack2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1 at full drive, stacked pair matches the PMOS pull-up
XM32 stack2 done1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1 at full drive, stacked pair matches the PMOS pull-up

* PHASE 2 EARLY DRIVERS
XM33 early2 early2b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 1 at full drive, slowed to match the pass-gate branch
XM34 early2 early2b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gm/ID 1 at full drive, slowed to match the pass-gate branch
XM35 P2B early2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ gm/ID 1 at full drive, 0.28 mA into 80 fF
XM36 P2B early2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 1 at full drive, 0.22 mA into 80 fF, trimmed for skew
XM37 early2pass VDDA early2b VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on, stands in for one inverter delay
XM38 early2pass VSSA early2b VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ always on, stands in for one inverter delay
XM39 P2 early2pass VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ gm/ID 1 at full drive, 0.57 mA into 150 fF
XM40 P2 early2pass VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ gm/ID 1 at full drive, 0.4 mA into 150 fF

* PHASE 2 DELAY LINE
XM41 delay2in P2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 1 at full drive, minimum load on the phase
XM42 delay2in P2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ gm/ID 1 at full drive, three times the NMOS for equal edges
XR2 delay2in delay2rc VSSA sky130_fd_pr__res_high_po w=0.35 l=50 $ 51 kOhm, 2.6 ns time constant with the capacitor below
XC2 delay2rc VSSA sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, so that the delay follows the resistor and capacitor spread
XBY2 delay2rc P2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XBY1, so P2D rises with P2 and only its fall is delayed
XM43 late2 delay2rc VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 1 at full drive, minimum size to limit crowbar current on the slow edge
XM44 late2 delay2rc VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ gm/ID 1 at full drive, three times the NMOS for a mid-rail threshold

* PHASE 2 LATE DRIVERS
XM45 late2b late2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 1 at full drive, slowed to match the pass-gate branch
XM46 late2b late2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gm/ID 1 at full drive, slowed to match the pass-gate branch
XM47 P2D late2b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1 at full drive, 0.4 mA into 150 fF
XM48 P2D late2b VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 1 at full drive, 0.33 mA into 150 fF
XM49 late2pass VDDA late2 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on, stands in for one inverter delay
XM50 late2pass VSSA late2 VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ always on, stands in for one inverter delay
XM51 P2DB late2pass VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ gm/ID 1 at full drive, 0.57 mA into 150 fF, wider than the P2D NMOS for skew
XM52 P2DB late2pass VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 1 at full drive, 0.33 mA into 150 fF

* WIRE LOADS
C1 PHI1 VSSA 2f
C2 PHI2 VSSA 2f
C3 early1b VSSA 1f
C4 early2b VSSA 1f
C5 early1 VSSA 1f
C6 early2 VSSA 1f
C7 delay1in VSSA 1f
C8 delay2in VSSA 1f
C9 late1 VSSA 1f
C10 late2 VSSA 1f
C11 late1b VSSA 1f
C12 late2b VSSA 1f
C13 P1 VSSA 5f
C14 P1B VSSA 5f
C15 P1D VSSA 5f
C16 P1DB VSSA 5f
C17 P2 VSSA 5f
C18 P2B VSSA 5f
C19 P2D VSSA 5f
C20 P2DB VSSA 5f

.ends jurma_phases
