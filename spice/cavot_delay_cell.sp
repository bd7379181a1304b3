* Cavot delay cell

.subckt cavot_delay_cell INP INN OUTP OUTN VCONT G0 G1 G2 G3 NBIAS NCAS PBIAS EN VDD VSS

* input pair
* Low threshold and wide, so the pair keeps its gain at the low VCONT end and the tail keeps headroom at 1.62 V.
XINP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XINN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascoded tail, 2.1 bias units (210 uA)
* Less tail would leave less than 0.3 V of swing at VCONT 0.2 V; more moves the loads out of triode above the 350 MHz point.
XTC TAIL NCAS TMID VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=4 ad=1.218 as=1.827 pd=10.72 ps=16.08
XTS TMID NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.5 nf=4 ad=1.218 as=1.827 pd=10.72 ps=16.08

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

* current floor, 0.84 bias units a side
* Each side sources 40% of the tail, so the outputs cannot collapse when the loads are below threshold near VCONT 1.0 V.
XFLP OUTP PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
XFLN OUTN PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94

* loads on OUTP: base at VCONT, segments 1 2 4 8 units of w=0.7
* The base is 8.6 units, so one unit is at most 11.6% of the load at code 0000.
XLBP OUTP VCONT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL0P OUTP G0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XL1P OUTP G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XL2P OUTP G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XL3P OUTP G3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 ad=1.624 as=1.624 pd=11.78 ps=11.78

* loads on OUTN
XLBN OUTN VCONT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL0N OUTN G0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XL1N OUTN G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XL2N OUTN G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XL3N OUTN G3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1 ad=1.624 as=1.624 pd=11.78 ps=11.78

* node capacitance
* MIM rather than MOS capacitance, so the node load does not change over the swing.
XCAPP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XCAPN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

.ends cavot_delay_cell
