* Cavot ring skew, stage 2 to stage 4

.param vcont=0.6
.param rsource=1k
.param cnode=10f

* Supply and enable, EN rising at 1 ns
vsupply vdd 0 {vdd}
venable ensource 0 DC 0 PWL(0 0 1n 0 1.1n {vdd})
renable ensource en 100

* Hold VCONT and the segment gates at code 1000
* G3 follows VCONT and G0 to G2 sit at VDD, each through about the trim driver's resistance.
vcontrol vcontsource 0 {vcont}
rcontrol vcontsource vcont {rsource}
rgate3 vcontsource g3 {rsource}
rgate2 vdd g2 {rsource}
rgate1 vdd g1 {rsource}
rgate0 vdd g0 {rsource}

* Make NBIAS, NCAS and PBIAS from a copy of the bias unit
ibiasn vdd nbias 100u
xrefcasc nbias ncas refmid 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref refmid nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibiasc vdd ncas 50u
xcasdiode ncas ncas 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
ibiasp pbias 0 100u
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcapnbias nbias 0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcapncas ncas 0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcappbias pbias vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

xring out1p out1n out2p out2n out3p out3n out4p out4n vcont g0 g1 g2 g3 nbias ncas pbias en vdd 0 cavot_ring

* Load every output node
c1p out1p 0 {cnode}
c1n out1n 0 {cnode}
c2p out2p 0 {cnode}
c2n out2n 0 {cnode}
c3p out3p 0 {cnode}
c3n out3n 0 {cnode}
c4p out4p 0 {cnode}
c4n out4n 0 {cnode}

.control
set num_threads=1
save out2p out2n out4p out4n
tran 5p 80n 0 10p

* Differential crossings of stages 2 and 4
let d2 = v(out2p) - v(out2n)
let d4 = v(out4p) - v(out4n)

* Estimate the settled period from the last two crossings of stage 2
meas tran tlast when d2=0 rise=last
meas tran flast when d2=0 fall=last
let estimate = 2 * abs(tlast - flast)

* Step through 8 periods that end about a period before the last crossing
* The window is placed from the end, because the start-up at ss and -40 C
* lasts several times longer than at the other corners.
let rising = 0
let falling = 0
let total = 0
let tnext = tlast - 9.5 * estimate
repeat 8
  meas tran t2 when d2=0 rise=1 td=$&tnext
  meas tran t2next when d2=0 rise=2 td=$&tnext
  meas tran t4 when d4=0 rise=1 td=$&t2
  meas tran f2 when d2=0 fall=1 td=$&t2
  meas tran f4 when d4=0 fall=1 td=$&f2
  let period = t2next - t2
  let rising = rising + abs(t4 - t2 - period / 4)
  let falling = falling + abs(f4 - f2 - period / 4)
  let total = total + period
  let tnext = t2 + period / 2
end

* Report
let skew_ps = rising / 8 * 1e12
let skew_fall_ps = falling / 8 * 1e12
let freq_mhz = 8 / total / 1e6
echo "skew_ps = $&skew_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "freq_mhz = $&freq_mhz"
.endc

.end
