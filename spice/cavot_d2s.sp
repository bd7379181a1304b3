* Cavot differential-to-CMOS converter

.subckt cavot_d2s INP INN OUT EN NB NC VDD VSS

* Invert the enable
xenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic inverter
xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* Gate the cascode bias
* The switch sits on the cascode gate, not in the tail stack, to keep the headroom at ss and -40 C.
xncn NC EN NCLOCAL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the cascode gate well within 1 ns of EN
xncp NC ENB NCLOCAL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries NC where the NMOS is nearly off, above 1.1 V at 1.62 V
xncoff NCLOCAL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only discharges one cascode gate

* Sink the tail current
xtail CASC NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit, 100 uA
xcasc TAIL NCLOCAL CASC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the unit's cascode

* Steer it with the ring outputs
* The pair is low threshold because the crossing can sit at 1.22 V at 1.62 V, which leaves the tail too little room with standard devices.
xinp DRAINP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switches the tail fully at 0.2 V of swing and adds about 5 fF to a ring node
xinn DRAINN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xinp

* Load the pair with diodes
xloadp DRAINP DRAINP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low threshold holds the drain above 0.6 V at ss and -40 C
xloadn DRAINN DRAINN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xloadp

* Mirror both drains into two rail-to-rail nodes
* Each node has one fast edge (PMOS mirror) and one slow edge (PMOS then NMOS mirror), in opposite order, so the two branches together give equal rising and falling delays.
xupp AMPP DRAINP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:1 with the load
xfeedp SINKP DRAINP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:1 with the load
xupn AMPN DRAINN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:1 with the load
xfeedn SINKN DRAINN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:1 with the load
xsinkp SINKP SINKP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the full 100 uA with a fast pole
xdownn AMPN SINKP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1
xsinkn SINKN SINKN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the full 100 uA with a fast pole
xdownp AMPP SINKN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1

* Park every node while disabled
xoffp DRAINP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the mirrors off, minimum width
xoffn DRAINN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the mirrors off, minimum width
xparkp AMPP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds OUT low, minimum width
xparkn AMPN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ puts the other branch in the matching state

* Square up both branches
xsqpp CMOSN AMPP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ small, to keep AMPP light
xsqpn CMOSN AMPP VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ small, to keep AMPP light
xsqnp CMOSP AMPN VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ matches xsqpp
xsqnn CMOSP AMPN VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ matches xsqpn

* Couple the branches
* A weak cross-coupled pair makes both nodes switch together, between the fast and the slow edge.
xcrossap CMOSP CMOSN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weaker than the squaring inverter, which always overturns it
xcrossan CMOSP CMOSN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xcrossbp CMOSN CMOSP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xcrossap
xcrossbn CMOSN CMOSP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xcrossan

* Drive the output
xoutp OUT CMOSN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 fF of wire and a clkbuf_4 input
xoutn OUT CMOSN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the PMOS width for equal edges at tt
xdummyp SPARE CMOSP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gives CMOSP the load of CMOSN
xdummyn SPARE CMOSP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gives CMOSP the load of CMOSN

.ends cavot_d2s
