* Cavot delay cell

.subckt cavot_delay_cell INP INN OUTP OUTN VCONT G0 G1 G2 G3 NBIAS NCAS PBIAS EN VDD VSS

* input pair
* Wide and low threshold, so that its gm stays above 1.41 times the load at code 1000 and
* VCONT 0.6 V at ff and -40 C, the strongest load the search meets. Its gate is a third of the
* node capacitance of the stage before.
XINP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=6.38 as=7.25 pd=44.55 ps=52.9 $ 5 um fingers
XINN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=6.38 as=7.25 pd=44.55 ps=52.9 $ matches XINP

* cascoded tail, 3.15 bias units (315 uA)
* Set from ss at -40 C, where the on-side drop must stay below the loads' overdrive at the
* 350 MHz point; more tail moves the loads out of triode there.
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

* conductance floor
* Gate on PBIAS, so each device is a fixed triode conductance near VDD. It holds the swing at ss
* and -40 C, where the loads carry little near VCONT 0.8 to 1.0 V, at the cost of some tuning
* range at the fast corners.
XFLP OUTP PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XFLN OUTN PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* swing clamp
* Off below about 0.45 V of drop. Without it the ring falls into a rail-to-rail relaxation mode
* at ss near VCONT 1.0 V, where the loads are nearly off.
XDIP OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDIN OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads on OUTP: base of 4 units at VCONT, segments of 1 2 4 8 units
* One unit is a 0.45 um finger at L 0.35 um, the length with the smallest conductance spread
* over corners. The segments add little channel capacitance against the node's, so the codes
* follow the load conductance.
XLBP OUTP VCONT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 nf=4 ad=0.261 as=0.3915 pd=2.96 ps=3.81
XL0P OUTP G0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.45 l=0.35 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XL1P OUTP G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.35 nf=2 ad=0.0653 as=0.1305 pd=0.74 ps=1.48
XL2P OUTP G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 nf=4 ad=0.261 as=0.3915 pd=2.96 ps=3.81
XL3P OUTP G3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.35 nf=8 ad=0.522 as=0.6525 pd=5.92 ps=6.77

* loads on OUTN
XLBN OUTN VCONT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 nf=4 ad=0.261 as=0.3915 pd=2.96 ps=3.81
XL0N OUTN G0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.45 l=0.35 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XL1N OUTN G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.35 nf=2 ad=0.0653 as=0.1305 pd=0.74 ps=1.48
XL2N OUTN G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 nf=4 ad=0.261 as=0.3915 pd=2.96 ps=3.81
XL3N OUTN G3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.35 nf=8 ad=0.522 as=0.6525 pd=5.92 ps=6.77

* node capacitance
* A MOS capacitor in inversion over the whole swing, not MIM, whose capacitance corner (high at
* ss, low at ff) would multiply into the spread. With the converter input and about 80 fF of
* wiring it makes up the node.
XCAPP VSS OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1.8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ at 2.5 um code 15 stayed below 460 MHz at ss
XCAPN VSS OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1.8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XCAPP

.ends cavot_delay_cell
