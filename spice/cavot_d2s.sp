* Cavot differential-to-CMOS converter

.subckt cavot_d2s INP INN OUT EN NB NC VDD VSS

* Invert the enable
xenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic inverter
xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* Gate the cascode bias
* The switch sits on the cascode gate, not in the tail stack, to keep the headroom at ss and -40 C.
xncn NC EN NCLOCAL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the cascode gates well within 1.5 ns of EN
xncp NC ENB NCLOCAL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries NC where the NMOS is nearly off, above 1.1 V at 1.62 V
xncoff NCLOCAL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only discharges the cascode gates

* Sink the preamp tail
xtaila CASCA NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two bias units, 200 uA
xcasca TAILA NCLOCAL CASCA VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ the units' cascode

* Amplify the ring outputs
* Standard threshold and 6.1 um2 a device hold the pair near 2.5 mV of offset, where an lvt pair of that size gives 3 mV. The width is what 50 fF of input capacitance allows at the crossing.
xinap AN INP TAILA VSS sky130_fd_pr__nfet_01v8 w=15.2 l=0.4 nf=8 ad=2.204 as=2.755 pd=17.52 ps=21.9
xinan AP INN TAILA VSS sky130_fd_pr__nfet_01v8 w=15.2 l=0.4 nf=8 ad=2.204 as=2.755 pd=17.52 ps=21.9
xloadap VDD AN VSS sky130_fd_pr__res_high_po w=1.41 l=9.5 $ about 2.5 kOhm, 0.5 V of swing a side
xloadan VDD AP VSS sky130_fd_pr__res_high_po w=1.41 l=9.5

* Sink the core tail
* The core runs on four bias units, because its mirrors set slewing edges, so their mismatch reaches the input almost undivided by the preamp; twice the current cut the offset sigma from 7.6 to 5.2 mV, where longer or wider mirrors only slowed the edges.
* The tail has three times the units' area, because its current moves both edges together and so reaches the I-to-Q skew unattenuated. Its W/L is below the units', which the longer channel would otherwise turn into 240 uA.
xtail CASC NB VSS VSS sky130_fd_pr__nfet_01v8 w=26.4 l=1 nf=8 ad=3.828 as=4.785 pd=28.72 ps=35.9 $ four bias units, 400 uA
xcasc TAIL NCLOCAL CASC VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ the units' cascode

* Steer it with the preamp outputs
* The pair is low threshold because the preamp outputs sit near 1.1 V on their low side at 1.62 V, which leaves the tail too little room with standard devices.
xinp DRAINP AP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ wider devices slow the core more than they gain in matching
xinn DRAINN AN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matches xinp

* Load the pair with diodes
xloadp DRAINP DRAINP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ low threshold holds the drain above 0.6 V at ss and -40 C; 9 um for the doubled current
xloadn DRAINN DRAINN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ matches xloadp

* Mirror both drains into two rail-to-rail nodes
* Each node has one fast edge (PMOS mirror) and one slow edge (PMOS then NMOS mirror), in opposite order, so the two branches together give equal rising and falling delays.
xupp AMPP DRAINP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ 1:1 with the load
xfeedp SINKP DRAINP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ 1:1 with the load
xupn AMPN DRAINN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ 1:1 with the load
xfeedn SINKN DRAINN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ 1:1 with the load

* The NMOS mirrors are long, because at 0.15 um their mismatch was the largest share of the offset.
xsinkp SINKP SINKP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdownn AMPN SINKP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1:1
xsinkn SINKN SINKN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdownp AMPP SINKN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1:1

* Park every node while disabled
xoffp DRAINP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the mirrors off, minimum width
xoffn DRAINN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the mirrors off, minimum width
xparkp AMPP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds OUT low, minimum width
xparkn AMPN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ puts the other branch in the matching state

* Square up both branches
* No NMOS on a switching edge is narrower than 0.84 um, because the kit's narrow NMOS devices match far worse than their area suggests.
xsqpp CMOSN AMPP VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xsqpn CMOSN AMPP VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xsqnp CMOSP AMPN VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches xsqpp
xsqnn CMOSP AMPN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ matches xsqpn

* Couple the branches
* A weak cross-coupled pair makes both nodes switch together, between the fast and the slow edge.
xcrossap CMOSP CMOSN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ weaker than the squaring inverter, which always overturns it
xcrossan CMOSP CMOSN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcrossbp CMOSN CMOSP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches xcrossap
xcrossbn CMOSN CMOSP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xcrossan

* Drive the output
xoutp OUT CMOSN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 fF of wire and a clkbuf_4 input
xoutn OUT CMOSN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the PMOS width for equal edges at tt
xdummyp SPARE CMOSP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gives CMOSP the load of CMOSN
xdummyn SPARE CMOSP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gives CMOSP the load of CMOSN

.ends cavot_d2s
