* Cavot converter offset from edge times

.param freq=500e6 swing=0.45
.param vcm={vdd - swing/2}

* Power the converter and its load
vsupply vdd 0 {vdd}
vbuffer vddbuf 0 {vdd}
vbias vddbias 0 {vdd}

* Bias NB and NC from a tenfold unit
* Ten units in parallel carry 1 mA, so the bias lines keep the unit's voltages with a tenth of its mismatch, as the macro shares them between both converters.
ibiasnb vddbias nb 1m
xunittail unitmid nb 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=6.38 as=6.38 pd=52.8 ps=52.8
xunitcasc nb nc unitmid 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=6.38 as=6.38 pd=52.8 ps=52.8
ibiasnc vddbias nc 1m
xncref nc nc 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=10 ad=2.392 as=2.392 pd=25.8 ps=25.8
venable en 0 {vdd}

* Drive the inputs as the ring does
vinp inpsource 0 DC {vcm} SIN({vcm} {swing/2} {freq} 0 0 0)
vinn innsource 0 DC {vcm} SIN({vcm} {swing/2} {freq} 0 0 180)
rinp inpsource inp 1k
rinn innsource inn 1k

xconverter inp inn out en nb nc vdd 0 cavot_d2s

* Load OUT with its wire and clock buffer
cwire out 0 20f
xclkbuf out 0 0 vddbuf vddbuf clk sky130_fd_sc_hd__clkbuf_4
cclk clk 0 20f

.control
set num_threads=1
echo "compatibility mode = $ngbehavior"

* Time the edges with this sample's mismatch, then without any
* The nominal pass gives the reference edge, so the figures are the sample's own edge shifts in input volts.
let period = 1/500e6
let tstop = 3n + 6*period
let t0 = tstop - 3*period
let pass = 1
while pass le 2
  if pass eq 2
    alterparam MC_MM_SWITCH = 0
    reset
  end
  save inp inn out vdd
  tran 1p $&tstop 0 2p
  let half = v(vdd)[0]/2
  let vd = v(inp) - v(inn)
  let rise = 0
  let fall = 0
  let slopes = 0
  let edge = 1
  while edge le 3
    meas tran inr when vd=0 rise=$&edge from=$&t0 > /dev/null
    meas tran outr when v(out)=$&half rise=1 from=$&inr > /dev/null
    meas tran inf when vd=0 fall=$&edge from=$&t0 > /dev/null
    meas tran outf when v(out)=$&half fall=1 from=$&inf > /dev/null
    let early = inr - 5p
    let late = inr + 5p
    meas tran vdearly find vd at=$&early > /dev/null
    meas tran vdlate find vd at=$&late > /dev/null
    let rise = rise + (outr - inr)/3
    let fall = fall + (outf - inf)/3
    let slopes = slopes + (vdlate - vdearly)/10e-12/3
    let edge = edge + 1
  end
  if pass eq 1
    set samplerise = "$&rise"
    set samplefall = "$&fall"
    set slope = "$&slopes"
  else
    set nominalrise = "$&rise"
    set nominalfall = "$&fall"
  end
  destroy all
  let pass = pass + 1
end

* Convert the edge shifts to input volts
let shiftrise = ($samplerise - $nominalrise)*1e12
let shiftfall = ($samplefall - $nominalfall)*1e12
let slopemvps = $slope*1e-9
let offsetrise = shiftrise*slopemvps
let offsetfall = shiftfall*slopemvps
let delayrise = $nominalrise*1e12
let delayfall = $nominalfall*1e12
echo "delay_rise_ps = $&delayrise"
echo "delay_fall_ps = $&delayfall"
echo "shift_rise_ps = $&shiftrise"
echo "shift_fall_ps = $&shiftfall"
echo "slope_mv_per_ps = $&slopemvps"
echo "offset_rise_mv = $&offsetrise"
echo "offset_fall_mv = $&offsetfall"
quit 0
.endc

.end
