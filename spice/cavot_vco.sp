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
* Only the converter's input pair and tail unit. Stages 1 and 3 then load alike, as do 2 and 4,
* which keeps OUT_Q a quarter period behind OUT_I without two more switching converters.
XDUM1P VDD OUT1P DTAIL1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDUM1N VDD OUT1N DTAIL1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDUM1T DTAIL1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDUM3P VDD OUT3P DTAIL3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDUM3N VDD OUT3N DTAIL3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDUM3T DTAIL3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tap buffers
* OUT_Q carries a twin of the OUT_I tap buffer, left unloaded, so both clocks see the same load.
XTAPI OUT_I VSS VSS VDD VDD VCO_TAP sky130_fd_sc_hd__clkbuf_2
XTAPQ OUT_Q VSS VSS VDD VDD QTAP sky130_fd_sc_hd__clkbuf_2

* estimated wire loads
* Ring nets are 2 by 2 cell routes, about 40 um of metal 2 each. They go once the ring is drawn.
CW1P OUT1P VSS 8f
CW1N OUT1N VSS 8f
CW2P OUT2P VSS 8f
CW2N OUT2N VSS 8f
CW3P OUT3P VSS 8f
CW3N OUT3N VSS 8f
CW4P OUT4P VSS 8f
CW4N OUT4N VSS 8f
* Segment gate lines run to all eight loads.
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
