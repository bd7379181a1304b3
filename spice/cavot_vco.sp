* Cavot VCO top

.subckt cavot_vco VDD VSS VCONT IREF EN TRIM0 TRIM1 TRIM2 TRIM3 OUT_I OUT_Q VCO_TAP

* bias, with IREF as the tail gate line
XBIAS IREF NCAS PBIAS VDD VSS cavot_bias

* segment gate selectors
XDRV TRIM0 TRIM1 TRIM2 TRIM3 VCONT G0 G1 G2 G3 VDD VSS cavot_trim_driver

* ring
XRING OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N VCONT G0 G1 G2 G3 IREF NCAS PBIAS EN VDD VSS cavot_ring

* converters on stages 2 (I) and 4 (Q)
XD2SI OUT2P OUT2N OUT_I EN IREF NCAS VDD VSS cavot_d2s
XD2SQ OUT4P OUT4N OUT_Q EN IREF NCAS VDD VSS cavot_d2s

* dummy converter inputs on stages 1 and 3
* Copies of the converter's preamp (pair, loads, tail and its enable switch), so that stages 1
* and 3 see the input capacitance of stages 2 and 4, its Miller part included. OUT_Q then stays
* a quarter period behind OUT_I without two more switching converters.
XDENP DENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDENN DENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNCN NCAS EN DNC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNCP NCAS DENB DNC VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNCOFF DNC DENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDT1 DCASC1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XDC1 DTAIL1 DNC DCASC1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XD1P DRAIN1N OUT1P DTAIL1 VSS sky130_fd_pr__nfet_01v8 w=15.2 l=0.4 nf=8 ad=2.204 as=2.755 pd=17.52 ps=21.9
XD1N DRAIN1P OUT1N DTAIL1 VSS sky130_fd_pr__nfet_01v8 w=15.2 l=0.4 nf=8 ad=2.204 as=2.755 pd=17.52 ps=21.9
XDR1P VDD DRAIN1N VSS sky130_fd_pr__res_high_po w=1.41 l=9.5
XDR1N VDD DRAIN1P VSS sky130_fd_pr__res_high_po w=1.41 l=9.5
XDT3 DCASC3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XDC3 DTAIL3 DNC DCASC3 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XD3P DRAIN3N OUT3P DTAIL3 VSS sky130_fd_pr__nfet_01v8 w=15.2 l=0.4 nf=8 ad=2.204 as=2.755 pd=17.52 ps=21.9
XD3N DRAIN3P OUT3N DTAIL3 VSS sky130_fd_pr__nfet_01v8 w=15.2 l=0.4 nf=8 ad=2.204 as=2.755 pd=17.52 ps=21.9
XDR3P VDD DRAIN3N VSS sky130_fd_pr__res_high_po w=1.41 l=9.5
XDR3N VDD DRAIN3P VSS sky130_fd_pr__res_high_po w=1.41 l=9.5

* tap buffers
* OUT_Q carries a twin of the OUT_I tap buffer, left unloaded, so both clocks see the same load.
XTAPI OUT_I VSS VSS VDD VDD VCO_TAP sky130_fd_sc_hd__clkbuf_2
XTAPQ OUT_Q VSS VSS VDD VDD QTAP sky130_fd_sc_hd__clkbuf_2

* estimated wire loads
* Segment gate lines from the driver to the ring.
CWG0 G0 VSS 20f
CWG1 G1 VSS 20f
CWG2 G2 VSS 20f
CWG3 G3 VSS 20f
CWNB IREF VSS 15f
CWNC NCAS VSS 15f
CWPB PBIAS VSS 15f
CWI OUT_I VSS 4f
CWQ OUT_Q VSS 4f

.ends cavot_vco
