* Cavot bias

.subckt cavot_bias IREF NCAS PBIAS VDD VSS

* reference branch
* The reference drain is the tail gate line (NBIAS), so IREF charges it directly and the bias never waits for enable.
XREFC IREF NCAS REFMID VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREF REFMID IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate, half a unit through a PMOS mirror
XCSNK CASP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPD CASP CASP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCPM NCAS CASP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* A narrow diode sets NCAS one overdrive above the tail's gate, so the tail keeps about 0.3 V across it.
XCASD NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* floor gate line, one unit
XPSC PBIAS NCAS PMID VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPS PMID IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* line capacitors
* They hold each line when the eight tail gates and the converters connect at enable.
XCAPNB IREF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCAPNC NCAS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCAPPB PBIAS VDD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends cavot_bias
