.subckt jurma_comparator INP INN CLK Q QB VDDA VSSA

* INPUT PAIR AND TAIL
XM1 fp INP tail VSSA sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 um2 a side: 30 samples gave 7.5 mV sigma with the latch, 3 sigma under 30 mV
XM2 fn INN tail VSSA sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XM1
XM3 tail CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 1 at full drive, triode, 70 mV drop at the 90 uA peak

* REGENERATIVE LATCH
XM4 outm outp fp VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 5 at L 0.15, 70 uA peak for fast regeneration
XM5 outp outm fn VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 5 at L 0.15, 70 uA peak for fast regeneration
XM6 outm outp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 7 at L 0.15 near mid-rail, same width as the NMOS
XM7 outp outm VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 7 at L 0.15 near mid-rail, same width as the NMOS

* PRECHARGE
XM8 outm CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gm/ID 1 at full drive, small because reset lasts 170 ns
XM9 outp CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gm/ID 1 at full drive, small because reset lasts 170 ns
XM10 fp CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gm/ID 1 at full drive, small because reset lasts 170 ns
XM11 fn CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gm/ID 1 at full drive, small because reset lasts 170 ns

* OUTPUT BUFFERS
* The latch outputs are buffered before the SR latch. Loading outm and outp with the SR latch
* directly gave more than 2 mV of hysteresis, because its input capacitance depends on the held
* state. The first inverters have a low threshold so that the common-mode dip of a slow decision
* never asserts both latch inputs.
XM12 bm outm VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gm/ID 1 at full drive, seven times the PMOS strength for a low threshold
XM13 bm outm VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gm/ID 1 at full drive, minimum width for a low threshold
XM14 bp outp VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gm/ID 1 at full drive, seven times the PMOS strength for a low threshold
XM15 bp outp VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gm/ID 1 at full drive, minimum width for a low threshold
XM16 setb bm VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gm/ID 1 at full drive, 0.34 mA into 5 fF of latch gates
XM17 setb bm VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ gm/ID 1 at full drive, 0.19 mA into 5 fF of latch gates
XM18 resetb bp VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gm/ID 1 at full drive, 0.34 mA into 5 fF of latch gates
XM19 resetb bp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ gm/ID 1 at full drive, 0.19 mA into 5 fF of latch gates

* NAND SR LATCH
XM20 Q setb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1 at full drive, 0.11 mA gives a 0.3 ns edge into 30 fF
XM21 Q QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1 at full drive, 0.11 mA gives a 0.3 ns edge into 30 fF
XM22 Q setb sq VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1 at full drive, stacked pair at least as strong as the PMOS
XM23 sq QB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1 at full drive, stacked pair at least as strong as the PMOS
XM24 QB resetb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1 at full drive, 0.11 mA gives a 0.3 ns edge into 30 fF
XM25 QB Q VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1 at full drive, 0.11 mA gives a 0.3 ns edge into 30 fF
XM26 QB resetb sqb VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1 at full drive, stacked pair at least as strong as the PMOS
XM27 sqb Q VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 1 at full drive, stacked pair at least as strong as the PMOS

* WIRE LOADS
C1 fp VSSA 1f
C2 fn VSSA 1f
C3 tail VSSA 1f
C4 outm VSSA 2f
C5 outp VSSA 2f
C6 Q VSSA 3f
C7 QB VSSA 3f
C8 bm VSSA 1f
C9 bp VSSA 1f
C10 setb VSSA 1f
C11 resetb VSSA 1f
C12 INP VSSA 2f
C13 INN VSSA 2f
C14 CLK VSSA 3f

.ends jurma_comparator
