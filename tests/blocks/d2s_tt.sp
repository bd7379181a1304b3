* Cavot converter testbench, typical corner

* The runner writes kit.spice, the kit's tt models and standard cells, into the run folder.
.include kit.spice
.include ../../spice/cavot_d2s.sp
.temp 27

.param vdd=1.8
.param freq=500e6 swing=0.5 tenable=1n cinoffset=0
.param vcm={vdd + 0.05 - swing/2}
.param rsource=1k

* Power the converter alone
* The converter has its own supply so that its current is read apart from the clock buffer and bias.
vsupply vdd 0 {vdd}
vbuffer vddbuf 0 {vdd}
vbias vddbias 0 {vdd}

* Make NB and NC from a copy of the bias unit
* NC comes from a narrower diode, so the unit's middle node sits near 0.3 V as in a low-voltage cascode.
ibiasnb vddbias nb 100u
xunittail unitmid nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunitcasc nb nc unitmid 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibiasnc vddbias nc 100u
xncref nc nc 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Drive EN through a kit buffer
venable ensource 0 DC {vdd} PWL(0 0 {tenable} 0 {tenable + 100p} {vdd})
xenbuf ensource 0 0 vddbuf vddbuf en sky130_fd_sc_hd__buf_2

* Drive the inputs as the ring does, top 50 mV above VDD, through about its output resistance
* The DC values set the operating point of the input capacitance run only.
vinp inpsource 0 DC {vcm + cinoffset} AC 1 SIN({vcm} {swing/2} {freq} 0 0 0)
vinn innsource 0 DC {vcm - cinoffset} AC 1 180 SIN({vcm} {swing/2} {freq} 0 0 180)
rinp inpsource inp {rsource}
rinn innsource inn {rsource}

xconverter inp inn out en nb nc vdd 0 cavot_d2s

* Load OUT with its wire and clock buffer
cwire out 0 20f
xclkbuf out 0 0 vddbuf vddbuf clk sky130_fd_sc_hd__clkbuf_4
cclk clk 0 20f

.control
set num_threads=1
echo "compatibility mode = $ngbehavior"
set failures = 0
set sentinel = -1e30

* Run the clock cases over the ring's 0.1 to 0.6 V, then search the smallest swing at 500 MHz and 1.25 GHz
set freqs = ( 350e6 350e6 500e6 500e6 500e6 700e6 700e6 700e6 1.25e9 1.25e9 500e6 500e6 500e6 500e6 500e6 1.25e9 1.25e9 1.25e9 1.25e9 1.25e9 )
set swings = ( 0.1 0.6 0.1 0.45 0.6 0.1 0.2 0.6 0.1 0.6 0.08 0.06 0.04 0.03 0.02 0.08 0.06 0.04 0.03 0.02 )
set names = ( at_350mhz_100mv at_350mhz_600mv at_500mhz_100mv at_500mhz_450mv at_500mhz_600mv at_700mhz_100mv at_700mhz_200mv at_700mhz_600mv at_1250mhz_100mv at_1250mhz_600mv at_500mhz_80mv at_500mhz_60mv at_500mhz_40mv at_500mhz_30mv at_500mhz_20mv at_1250mhz_80mv at_1250mhz_60mv at_1250mhz_40mv at_1250mhz_30mv at_1250mhz_20mv )
set ncases = 20
set nchecked = 10
set minswing500 = 0.1
set minswing1250 = 0.1
set search500 = 1
set search1250 = 1

let run = 1
while run le $ncases
  set run = "$&run"
  set f = $freqs[$run]
  set s = $swings[$run]
  set name = $names[$run]
  echo "running $name: $f Hz, $s V swing"
  alterparam freq = $f
  alterparam swing = $s
  alterparam tenable = 1n
  reset
  let period = 1/$f
  let tstop = 3n + 12*period
  let t0 = tstop - 8*period
  delete all
  save vdd inp inn out en vsupply#branch
  tran 1p $&tstop 0 2p

  let half = v(vdd)[0]/2
  let vd = v(inp) - v(inn)

  * Count rising crossings in the last eight periods
  let n = length(time)
  let late = time[1,n-1] gt t0
  let outhigh = v(out) gt half
  let outrise = (outhigh[1,n-1] - outhigh[0,n-2]) gt 0.5
  let edgesout = mean(outrise*late)*length(late)
  let inhigh = vd gt 0
  let inrise = (inhigh[1,n-1] - inhigh[0,n-2]) gt 0.5
  let edgesin = mean(inrise*late)*length(late)

  let vhigh = $sentinel
  let vlow = $sentinel
  meas tran vhigh max v(out) from=$&t0 to=$&tstop > /dev/null
  meas tran vlow min v(out) from=$&t0 to=$&tstop > /dev/null
  let toggles = (edgesout eq edgesin) and (edgesin ge 7) and (vhigh ge 1.8*half) and (vlow le 0.2*half)

  if $run le $nchecked
    echo "edges_out_$name = $&edgesout"
    echo "edges_in_$name = $&edgesin"
    if toggles eq 0
      echo "ERROR: $name does not toggle at full swing (edges $&edgesout of $&edgesin, $&vlow to $&vhigh V)"
      let failed = $failures + 1
      set failures = "$&failed"
    else
      let inr = $sentinel
      let outr = $sentinel
      let inf = $sentinel
      let outf = $sentinel
      let fallr = $sentinel
      let nextr = $sentinel
      let current = $sentinel
      meas tran inr when vd=0 rise=1 from=$&t0 > /dev/null
      meas tran outr when v(out)=$&half rise=1 from=$&inr > /dev/null
      meas tran inf when vd=0 fall=1 from=$&t0 > /dev/null
      meas tran outf when v(out)=$&half fall=1 from=$&inf > /dev/null
      meas tran fallr when v(out)=$&half fall=1 from=$&outr > /dev/null
      meas tran nextr when v(out)=$&half rise=1 from=$&fallr > /dev/null
      meas tran current avg i(vsupply) from=$&t0 to=$&tstop > /dev/null
      if (inr eq $sentinel) or (outr eq $sentinel) or (inf eq $sentinel) or (outf eq $sentinel) or (fallr eq $sentinel) or (nextr eq $sentinel) or (current eq $sentinel)
        echo "ERROR: $name measurement failed"
        let failed = $failures + 1
        set failures = "$&failed"
      else
        let riseps = (outr - inr)*1e12
        let fallps = (outf - inf)*1e12
        let duty = 100*(fallr - outr)/(nextr - outr)
        let currentua = -current*1e6
        echo "delay_rise_ps_$name = $&riseps"
        echo "delay_fall_ps_$name = $&fallps"
        let skewps = riseps - fallps
        echo "delay_skew_ps_$name = $&skewps"
        echo "duty_pct_$name = $&duty"
        echo "idd_ua_$name = $&currentua"
        if ($f le 700e6) and ((riseps gt 0.5e12*period) or (fallps gt 0.5e12*period))
          echo "ERROR: $name output lags by more than half a period, so its polarity is wrong"
          let failed = $failures + 1
          set failures = "$&failed"
        end
        if ($f le 700e6) and ((duty lt 45) or (duty gt 55))
          echo "ERROR: $name duty cycle $&duty % is outside 45 to 55 %"
          let failed = $failures + 1
          set failures = "$&failed"
        end
        * Two converters at 1.4 mA beside the 1.9 mA of the ring, bias and driver keep the macro
        * under its 5 mA at 700 MHz; the core's doubled current buys matching.
        if ($f eq 700e6) and (currentua gt 1400)
          echo "ERROR: $name draws $&currentua uA, above the 1400 uA budget"
          let failed = $failures + 1
          set failures = "$&failed"
        end
      end
    end
  else
    * Keep a search going only while every larger swing toggled
    echo "toggles_$name = $&toggles"
    if ($f eq 500e6) and ($search500 eq 1)
      if toggles eq 1
        set minswing500 = $s
      else
        set search500 = 0
      end
    end
    if ($f eq 1.25e9) and ($search1250 eq 1)
      if toggles eq 1
        set minswing1250 = $s
      else
        set search1250 = 0
      end
    end
  end
  destroy all
  let run = $run + 1
end

let minmv = $minswing500*1000
echo "min_swing_mv_500m = $&minmv"
let minmv = $minswing1250*1000
echo "min_swing_mv_1250m = $&minmv"

* Enable with the ring already running
echo "running enable step at 1.25 GHz, 0.3 V swing"
alterparam freq = 1.25e9
alterparam swing = 0.3
alterparam tenable = 3n
reset
let period = 1/1.25e9
let tstop = 6n + 12*period
let t0 = tstop - 8*period
delete all
save vdd inp inn out en vsupply#branch
tran 1p $&tstop 0 2p
let half = v(vdd)[0]/2
let vd = v(inp) - v(inn)
let ten = $sentinel
let settledin = $sentinel
let settledout = $sentinel
let earlyhigh = $sentinel
meas tran ten when v(en)=$&half rise=1 > /dev/null
meas tran settledin when vd=0 rise=1 from=$&t0 > /dev/null
meas tran settledout when v(out)=$&half rise=1 from=$&settledin > /dev/null
meas tran earlyhigh max v(out) from=0.2n to=$&ten > /dev/null
if (ten eq $sentinel) or (settledin eq $sentinel) or (settledout eq $sentinel) or (earlyhigh eq $sentinel)
  echo "ERROR: enable measurement failed"
  let failed = $failures + 1
  set failures = "$&failed"
else
  * Find the first input edge from which every output edge has its settled delay
  * The tolerance of 2.5 % of a period keeps every later output period within 5 % of the settled one.
  let settled = settledout - settledin
  let tolerance = 0.025*period
  let lastbad = 0
  let tready = $sentinel
  let edge = 1
  while edge le 8
    let tin = $sentinel
    let tout = $sentinel
    meas tran tin when vd=0 rise=$&edge from=$&ten > /dev/null
    meas tran tout when v(out)=$&half rise=1 from=$&tin > /dev/null
    if (tin eq $sentinel) or (tout eq $sentinel)
      let lastbad = edge
    else
      if abs(tout - tin - settled) gt tolerance
        let lastbad = edge
      else
        if lastbad eq edge - 1
          let tready = tout - ten
        end
      end
    end
    let edge = edge + 1
  end
  echo "enable_late_edges = $&lastbad"
  let earlymv = earlyhigh*1000
  echo "out_before_enable_mv = $&earlymv"
  if earlyhigh gt 0.2*half
    echo "ERROR: OUT is not held low before EN rises"
    let failed = $failures + 1
    set failures = "$&failed"
  end
  if (tready eq $sentinel) or (lastbad eq 8)
    echo "ERROR: the converter is not running within eight input periods of EN"
    let failed = $failures + 1
    set failures = "$&failed"
  else
    let readyns = tready*1e9
    echo "enable_to_running_ns = $&readyns"
    if readyns gt 2
      echo "ERROR: enable takes $&readyns ns, more than 2 ns"
      let failed = $failures + 1
      set failures = "$&failed"
    end
  end
end
destroy all

* Disable with the ring stopped, both inputs at the top of their swing
echo "running stopped ring with EN low"
alterparam swing = 0
alterparam tenable = 1
reset
delete all
save out vsupply#branch
tran 1p 10n 0 5p
let outmax = $sentinel
let idle = $sentinel
meas tran outmax max v(out) from=1n to=10n > /dev/null
meas tran idle avg i(vsupply) from=5n to=10n > /dev/null
if (outmax eq $sentinel) or (idle eq $sentinel)
  echo "ERROR: disabled measurement failed"
  let failed = $failures + 1
  set failures = "$&failed"
else
  let outmaxmv = outmax*1000
  let idleua = -idle*1e6
  echo "out_disabled_mv = $&outmaxmv"
  echo "idd_disabled_ua = $&idleua"
  if outmax gt 0.1
    echo "ERROR: OUT is not held low with EN low"
    let failed = $failures + 1
    set failures = "$&failed"
  end
  if idleua gt 10
    echo "ERROR: disabled current $&idleua uA is above 10 uA"
    let failed = $failures + 1
    set failures = "$&failed"
  end
end
destroy all

* Measure the input capacitance with differential drive at 500 MHz
echo "running input capacitance at the crossing and at both ends of a 0.5 V swing"
alterparam swing = 0.5
alterparam tenable = 1n
set offsets = ( 0 0.25 -0.25 )
set offsetnames = ( crossing top bottom )
set cinmax = 0
let point = 1
while point le 3
  set point = "$&point"
  set offset = $offsets[$point]
  set offsetname = $offsetnames[$point]
  alterparam cinoffset = $offset
  reset
  delete all
  save vinp#branch
  ac lin 1 500e6 500e6
  let cinff = $sentinel
  let cinff = abs(imag(i(vinp)))/(2*pi*500e6)*1e15
  echo "cin_ff_$offsetname = $&cinff"
  if (cinff le 0.1) or (cinff ge 50)
    echo "ERROR: input capacitance $&cinff fF is outside 0.1 to 50 fF"
    let failed = $failures + 1
    set failures = "$&failed"
  end
  if cinff gt $cinmax
    set cinmax = "$&cinff"
  end
  destroy all
  let point = $point + 1
end
echo "cin_ff_max = $cinmax"

* Report the verdict
if $failures gt 0
  echo "ERROR: $failures converter checks failed"
  quit 1
end
echo "converter checks passed"
quit 0
.endc

.end
