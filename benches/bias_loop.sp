* Cavot bias loop response

.include $ROOT/spice/cavot_vco.sp

.param enable=1
.param tstep=40n
.param istep=10u

* Power the macro, EN rising at 1 ns
vsupply vdd 0 {vdd}
venable ensource 0 DC {enable*vdd} PWL(0 0 1n 0 1.1n {vdd})
renable ensource en 50
cenable en 0 50f

* Feed IREF as the bench fixture does
iref vdd iref 100u
cref iref 0 0.5p

* Probe IREF, AC and a 10 % step
iprobe vdd iref DC 0 AC 1 PWL(0 0 {tstep} 0 {tstep+100p} {istep})

* Hold VCONT at 0.6 V, code 1000
vcontrol vcontsource 0 0.6
rcontrol vcontsource vcont 1k
ccontrol vcont 0 2p
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdut vdd 0 vcont iref en trim0 trim1 trim2 trim3 outi outq tap cavot_vco

* Load the outputs
cwirei outi 0 20f
cwireq outq 0 20f
cwiret tap 0 5f

.csparam supply={vdd}
.csparam step_time={tstep}
.options klu

.control
set num_threads=1

* Sweep the closed loop, ring enabled
* The enabled operating point is the ring's balanced one. It puts the tail gates on the lines as
* in operation, and AC cannot start the ring.
ac dec 40 1k 10g
let nbias_db = vdb(iref)
let ncas_db = vdb(xdut.ncas)
let pbias_db = vdb(xdut.pbias)
let nbias_peak = vecmax(nbias_db) - nbias_db[0]
let ncas_peak = vecmax(ncas_db) - ncas_db[0]
let pbias_peak = vecmax(pbias_db) - pbias_db[0]
let nbias_corner = nbias_db[0] - 3
let ncas_corner = ncas_db[0] - 3
meas ac nbias_f3 when nbias_db=$&nbias_corner fall=1 > /dev/null
meas ac ncas_f3 when ncas_db=$&ncas_corner fall=1 > /dev/null
let nbias_bw_mhz = nbias_f3/1e6
let ncas_bw_mhz = ncas_f3/1e6
echo "nbias_bw_mhz = $&nbias_bw_mhz"
echo "ncas_bw_mhz = $&ncas_bw_mhz"
set peaks = ( $&nbias_peak $&ncas_peak $&pbias_peak )

* Sweep again with the ring stopped
alterparam enable=0
reset
ac dec 40 1k 10g
let nbias_db = vdb(iref)
let ncas_db = vdb(xdut.ncas)
let pbias_db = vdb(xdut.pbias)
let nbias_peak_db = vecmax(nbias_db) - nbias_db[0]
let ncas_peak_db = vecmax(ncas_db) - ncas_db[0]
let pbias_peak_db = vecmax(pbias_db) - pbias_db[0]

* Keep the larger peak
if $peaks[1] gt nbias_peak_db
  let nbias_peak_db = $peaks[1]
end
if $peaks[2] gt ncas_peak_db
  let ncas_peak_db = $peaks[2]
end
if $peaks[3] gt pbias_peak_db
  let pbias_peak_db = $peaks[3]
end

* Round to 0.001 dB, so that a flat response reads 0
let nbias_peak_db = floor(nbias_peak_db*1000 + 0.5)/1000
let ncas_peak_db = floor(ncas_peak_db*1000 + 0.5)/1000
let pbias_peak_db = floor(pbias_peak_db*1000 + 0.5)/1000
echo "nbias_peak_db = $&nbias_peak_db"
echo "ncas_peak_db = $&ncas_peak_db"
echo "pbias_peak_db = $&pbias_peak_db"
let peak_db = nbias_peak_db
if ncas_peak_db gt peak_db
  let peak_db = ncas_peak_db
end
if pbias_peak_db gt peak_db
  let peak_db = pbias_peak_db
end
echo "peak_db = $&peak_db"

* Step IREF with the ring running
* The lines recover from the enable edge within 30 ns at every corner, before the step.
save iref xdut.ncas xdut.pbias outi
tran 10p 80n 0 20p

* Time the ring after the step
let half = supply/2
meas tran edgefirst when v(outi)=$&half rise=1 td=55n > /dev/null
meas tran edgelast when v(outi)=$&half rise=5 td=55n > /dev/null
let period = (edgelast - edgefirst)/4
let ring_mhz = 1/period/1e6
echo "ring_mhz = $&ring_mhz"
set period = "$&period"

* Average each line over one ring period to take out its ripple
* Each average is placed at the middle of its window, so that it does not lag the line.
linearize v(iref) v(xdut.ncas) v(xdut.pbias)
let dt = time[1] - time[0]
let last = length(time) - 1
let width = floor($period/dt + 0.5)
let tail = last - width
let times = time[width, last] - width*dt/2
let index = vector(length(times))
let after = times ge step_time
let before = vecmax(index*(times lt (step_time - width*dt/2)))
let ending = vecmax(index*(times lt (time[last] - 5n)))

* Measure each line against its own change
* A line has settled once it stays within 2 % of its change.
let band = 0.02
let settle = 0
let overshoot_pct = 0
let line = 1
while line le 3
  if line eq 1
    let wave = v(iref)
  end
  if line eq 2
    let wave = v(xdut.ncas)
  end
  if line eq 3
    let wave = v(xdut.pbias)
  end
  let sum = integ(wave)
  let average = (sum[width, last] - sum[0, tail])/(width*dt)
  let start = average[before]
  let final = mean(average[ending, length(average) - 1])
  let change = final - start
  let overshoot = vecmax(change*(average - final)*after)/change^2*100
  let overshoot = floor(overshoot*1000 + 0.5)/1000
  if overshoot gt overshoot_pct
    let overshoot_pct = overshoot
  end
  let outside = abs(average - final) gt abs(change)*band
  let latest = vecmax(index*outside*after)
  if times[latest] - step_time gt settle
    let settle = times[latest] - step_time
  end
  if line eq 1
    let nbias_overshoot_pct = overshoot
  end
  if line eq 2
    let ncas_overshoot_pct = overshoot
  end
  if line eq 3
    let pbias_overshoot_pct = overshoot
  end
  let line = line + 1
end
let settle_ns = settle*1e9
echo "nbias_overshoot_pct = $&nbias_overshoot_pct"
echo "ncas_overshoot_pct = $&ncas_overshoot_pct"
echo "pbias_overshoot_pct = $&pbias_overshoot_pct"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_ns = $&settle_ns"
.endc

.end
