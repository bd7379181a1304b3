* Cavot delay cell

.subckt cavot_delay_cell INP INN OUTP OUTN VCONT G0 G1 G2 G3 F0 F1 F2 F3 NBIAS NCAS EN VDD VSS

* input pair
* Wide and low threshold, so that its gm stays above 1.41 times the load at code 1000 and
* VCONT 0.6 V at the ff corners, the strongest load the search meets. At 40 um that code
* stopped at ff and -40 C once the floors were switched with the segments.
XINP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 $ 7 um fingers
XINN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 $ matches XINP

* cascoded tail, 3.15 bias units (315 uA)
* At 3.5 units code 0000 at ff and -40 C ran short of load current near VCONT 0.85 V, and its
* KVCO ratio rose to 3.37.
XTC TAIL NCAS TMID VSS sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 nf=6 ad=1.827 as=2.436 pd=15.48 ps=20.68 $ cascode, 2.1 um fingers
XTS TMID NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=12.6 l=0.5 nf=6 ad=1.827 as=2.436 pd=15.48 ps=20.68 $ 3.15 times the reference device

* tail gate switch
* A low-threshold transmission gate, because an NMOS pass device alone stops short of NBIAS at ss and -40 C.
XENN NBIAS EN NGATE VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENP NBIAS ENB NGATE VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF NGATE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XINVP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XINVN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cross-coupled pair
* Kept small so that even fully on it carries far less than the tail, which always overturns it.
XCCP OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCCN OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* swing clamp
* Standard threshold, so it stays off over the swing in band at every corner and only turns on
* beyond about 0.6 V of drop. Near VCONT 1.0 V the loads alone leave the outputs falling
* together, and a ring started there never oscillates; at 0.25 um long the clamp was too weak
* for that at ff and -40 C.
XDIP OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XDIN OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* loads on OUTP: base of 16 units at VCONT, segments of 1 2 4 8 units
* One unit is a 0.45 um finger at L 0.65 um. Against 0.5 um it cuts the node capacitance that a
* given frequency needs by about a third, which keeps the pair's gm ahead of the strongest load
* at ff. At 0.7 um the loads no longer carried the tail at code 1000 at ss and -40 C, and the
* ring latched there. The base is 16 units so that the step from code 0000 stays near 12 % at
* ff, where the search lands.
XLBP OUTP VCONT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.65 nf=16 ad=1.044 as=1.174 pd=11.84 ps=13.32
XL0P OUTP G0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.45 l=0.65 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XL1P OUTP G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.65 nf=2 ad=0.1305 as=0.261 pd=1.48 ps=2.96
XL2P OUTP G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.65 nf=4 ad=0.261 as=0.3915 pd=2.96 ps=4.44
XL3P OUTP G3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.65 nf=8 ad=0.522 as=0.6525 pd=5.92 ps=7.4

* floors on OUTP, one beside each segment and switched with it
* Gate low while the bit is set, so each is a fixed conductance that spreads far less over the
* corners than the loads. They give the slow corners the extra conductance that reaches
* 460 MHz at code 1111 and keep the ring out of its latch at code 1000 there, while codes
* 0000 to 0010, where the ff corners land, keep the loads nearly alone.
XF0P OUTP F0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1P OUTP F1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.7 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XF2P OUTP F2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.7 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
XF3P OUTP F3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.7 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1

* loads and floors on OUTN
XLBN OUTN VCONT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.65 nf=16 ad=1.044 as=1.174 pd=11.84 ps=13.32
XL0N OUTN G0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.45 l=0.65 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XL1N OUTN G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.65 nf=2 ad=0.1305 as=0.261 pd=1.48 ps=2.96
XL2N OUTN G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.65 nf=4 ad=0.261 as=0.3915 pd=2.96 ps=4.44
XL3N OUTN G3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.65 nf=8 ad=0.522 as=0.6525 pd=5.92 ps=7.4
XF0N OUTN F0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1N OUTN F1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.7 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XF2N OUTN F2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.7 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
XF3N OUTN F3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.7 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1

* node capacitance
* A MOS capacitor in inversion over the whole swing, not MIM, whose capacitance corner (high at
* ss, low at ff) would multiply into the spread. With the pair's gates, the converter input and
* the drawn wiring it makes up the node.
XCAPP VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1.45 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ places the typical landing code near 515 MHz
XCAPN VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1.45 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XCAPP

.ends cavot_delay_cell
