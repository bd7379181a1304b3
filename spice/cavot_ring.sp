* Cavot ring

.subckt cavot_ring OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N VCONT G0 G1 G2 G3 NBIAS NCAS PBIAS EN VDD VSS

* four stages, crossed from stage 4 back to stage 1
XCELL1 OUT4N OUT4P OUT1P OUT1N VCONT G0 G1 G2 G3 NBIAS NCAS PBIAS EN VDD VSS cavot_delay_cell
XCELL2 OUT1P OUT1N OUT2P OUT2N VCONT G0 G1 G2 G3 NBIAS NCAS PBIAS EN VDD VSS cavot_delay_cell
XCELL3 OUT2P OUT2N OUT3P OUT3N VCONT G0 G1 G2 G3 NBIAS NCAS PBIAS EN VDD VSS cavot_delay_cell
XCELL4 OUT3P OUT3N OUT4P OUT4N VCONT G0 G1 G2 G3 NBIAS NCAS PBIAS EN VDD VSS cavot_delay_cell

* enable inverter
XENBP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XENBN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start device
* While EN is low it pulls OUT1P down, so the ring leaves a defined, unbalanced state when EN rises.
XSTART OUT1P ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dummies of the start device, one on every other node
XDUM1N OUT1N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDUM2P OUT2P VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDUM2N OUT2N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDUM3P OUT3P VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDUM3N OUT3N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDUM4P OUT4P VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDUM4N OUT4N VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends cavot_ring
