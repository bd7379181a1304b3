* Cavot trim-switch driver

.subckt cavot_trim_driver T0 T1 T2 T3 VCONT G0 G1 G2 G3 VDD VSS

* Invert each trim bit
xinv0p T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives 4.5 um2 of pass PMOS gate
xinv0n T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the PMOS
xinv1p T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 6 um2 of pass PMOS gate
xinv1n T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS
xinv2p T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives 9 um2 of pass PMOS gate
xinv2n T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the PMOS
xinv3p T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives 18 um2 of pass PMOS gate
xinv3n T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the PMOS

* Pass VCONT to the selected gates
* Low-threshold devices because at 1.62 V and -40 C both standard devices of a gate are nearly off with VCONT at 0.9 to 1.0 V.
* The PMOS is 0.6 um long because a deselected gate sits at VDD and the PMOS leakage flows into VCONT, while a longer device slows the gate near VCONT 1.0 V at ss and -40 C. At code 0000, ff and 85 C the deselected gates leak 0.38 uA into VCONT at 0.6 um, 0.17 uA at 0.75 um and 0.87 uA at 0.5 um; at 0.75 um the bit-0 gate took 5.21 ns to settle after the step to 0.95 V at ss and -40 C, 4.49 ns at 0.6 um.
* The NMOS is 0.5 um long because it conducts best there near 0.9 V at ss and -40 C, where the PMOS is weakest.
xpass0n VCONT T0 G0 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ carries VCONT up to about 0.9 V
xpass0p VCONT T0B G0 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ carries VCONT from about 0.85 V up
xpass1n VCONT T1 G1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as bit 0, whose gate wire dominates its load
xpass1pa VCONT T1B G1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weight 2, first of 2
xpass1pb VCONT T1B G1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weight 2, second of 2
xpass2na VCONT T2 G2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weight 4, first of 2
xpass2nb VCONT T2 G2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weight 4, second of 2
xpass2pa VCONT T2B G2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weight 4, first of 2
xpass2pb VCONT T2B G2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weight 4, second of 2
xpass3na VCONT T3 G3 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weight 8, first of 3
xpass3nb VCONT T3 G3 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weight 8, second of 3
xpass3nc VCONT T3 G3 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weight 8, third of 3
xpass3pa VCONT T3B G3 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weight 8, first of 4
xpass3pb VCONT T3B G3 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weight 8, second of 4
xpass3pc VCONT T3B G3 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weight 8, third of 4
xpass3pd VCONT T3B G3 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ weight 8, fourth of 4

* Pull the others to VDD
* Standard threshold and 0.5 um long because the pull-up leaks into VCONT while its bit is selected.
xpull0 G0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate within 1 mV of VDD against the pass gate leakage
xpull1 G1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weight 2
xpull2 G2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ weight 4
xpull3 G3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weight 8

.ends cavot_trim_driver
