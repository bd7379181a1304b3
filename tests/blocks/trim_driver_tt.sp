* Cavot trim driver testbench, typical corner

* The runner writes kit.spice, the kit's tt models and standard cells, into the run folder.
.include kit.spice
.include ../../spice/cavot_trim_driver.sp
.temp 27

.param vdd=1.8
.param loadscale=1 wirecap=30f
.param vlow=0.35 vhigh=1.0
.param stepmode=1 togglemode=0
.param trimdc=0 vcontdc=0.6
.param unitwidth={0.5*loadscale}

* Tighten the tolerance because every settling figure is read at 1 mV.
.options reltol=1e-4

* Power the driver apart from the code buffers
vsupply vdd 0 {vdd}
vbuffer vddbuf 0 {vdd}

* Feed VCONT through the loop filter's impedance
vcontsource vcontsource 0 DC {vcontdc} PWL(0 {vlow} 5n {vlow} 5.1n {vhigh} 35n {vhigh} 35.1n {vlow} 70n {vlow} 70.1n {vhigh} 100n {vhigh} 100.1n {vlow})
rcont vcontsource vcont 1k
ccont vcont 0 2p

* Drive the code through kit buffers
* Two PWL sources in series give either pattern, all bits set and then cleared around the VCONT steps, or one bit at a time.
vstep0 step0 0 DC {trimdc*vdd} PWL(0 {stepmode*vdd} 60n {stepmode*vdd} 60.1n 0)
vstep1 step1 0 DC {trimdc*vdd} PWL(0 {stepmode*vdd} 60n {stepmode*vdd} 60.1n 0)
vstep2 step2 0 DC {trimdc*vdd} PWL(0 {stepmode*vdd} 60n {stepmode*vdd} 60.1n 0)
vstep3 step3 0 DC {trimdc*vdd} PWL(0 {stepmode*vdd} 60n {stepmode*vdd} 60.1n 0)
vtoggle0 code0 step0 DC 0 PWL(0 0 5n 0 5.1n {togglemode*vdd} 25n {togglemode*vdd} 25.1n 0)
vtoggle1 code1 step1 DC 0 PWL(0 0 45n 0 45.1n {togglemode*vdd} 65n {togglemode*vdd} 65.1n 0)
vtoggle2 code2 step2 DC 0 PWL(0 0 85n 0 85.1n {togglemode*vdd} 105n {togglemode*vdd} 105.1n 0)
vtoggle3 code3 step3 DC 0 PWL(0 0 125n 0 125.1n {togglemode*vdd} 145n {togglemode*vdd} 145.1n 0)
xbuffer0 code0 0 0 vddbuf vddbuf t0 sky130_fd_sc_hd__buf_2
xbuffer1 code1 0 0 vddbuf vddbuf t1 sky130_fd_sc_hd__buf_2
xbuffer2 code2 0 0 vddbuf vddbuf t2 sky130_fd_sc_hd__buf_2
xbuffer3 code3 0 0 vddbuf vddbuf t3 sky130_fd_sc_hd__buf_2

xdriver t0 t1 t2 t3 vcont g0 g1 g2 g3 vdd 0 cavot_trim_driver

* Load each line with its segments and wire
* Each line is lumped into one device with the total width of its segments, 8 loads x weight x unit width.
vringnode ringnode 0 {vdd - 0.4}
xload0 ringnode g0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={8*unitwidth} l=0.35 ad={8*unitwidth*0.29} as={8*unitwidth*0.29} pd={2*(8*unitwidth+0.29)} ps={2*(8*unitwidth+0.29)}
xload1 ringnode g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={16*unitwidth} l=0.35 ad={16*unitwidth*0.29} as={16*unitwidth*0.29} pd={2*(16*unitwidth+0.29)} ps={2*(16*unitwidth+0.29)}
xload2 ringnode g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={32*unitwidth} l=0.35 ad={32*unitwidth*0.29} as={32*unitwidth*0.29} pd={2*(32*unitwidth+0.29)} ps={2*(32*unitwidth+0.29)}
xload3 ringnode g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={64*unitwidth} l=0.35 ad={64*unitwidth*0.29} as={64*unitwidth*0.29} pd={2*(64*unitwidth+0.29)} ps={2*(64*unitwidth+0.29)}
cwire0 g0 0 {wirecap}
cwire1 g1 0 {wirecap}
cwire2 g2 0 {wirecap}
cwire3 g3 0 {wirecap}

* Hold each gate of a selected copy 10 mV above VCONT
vronc ronc 0 DC 0.6
xron vdd vdd vdd vdd ronc rong0 rong1 rong2 rong3 vdd 0 cavot_trim_driver
vron0 rong0 ronc DC 10m
vron1 rong1 ronc DC 10m
vron2 rong2 ronc DC 10m
vron3 rong3 ronc DC 10m

* Probe a copy of the weight 8 line and its wire
vprobe probe 0 DC 0.6 AC 1
xprobe ringnode probe vdd vdd sky130_fd_pr__pfet_01v8_lvt w={64*unitwidth} l=0.35 ad={64*unitwidth*0.29} as={64*unitwidth*0.29} pd={2*(64*unitwidth+0.29)} ps={2*(64*unitwidth+0.29)}
cprobe probe 0 {wirecap}

.control
set num_threads=1
echo "compatibility mode = $ngbehavior"
set failures = 0
set sentinel = -1e30

* Step VCONT at code 1111, then clear the code and step again at 0000
echo "running VCONT steps 0.35 to 1.0 V and back, codes 1111 and 0000"
alterparam stepmode = 1
alterparam togglemode = 0
alterparam vlow = 0.35
alterparam vhigh = 1.0
reset
delete all
save vdd vcont vcontsource g0 g1 g2 g3
tran 10p 130n 0 20p

set starts = ( 5n 35n )
set ends = ( 35n 60n )
set targets = ( 1.0 0.35 )
set stepnames = ( rise fall )
let bit = 0
while bit le 3
  set bit = "$&bit"
  let step = 1
  while step le 2
    set step = "$&step"
    set start = $starts[$step]
    set stop = $ends[$step]
    set target = $targets[$step]
    set name = $stepnames[$step]_g$bit
    let track = abs(v(g$bit) - v(vcont))
    let settle = abs(v(g$bit) - $target)
    let ttrack = $sentinel
    let tsettle = $sentinel
    let trackend = $sentinel
    let settleend = $sentinel
    meas tran ttrack when track=1e-3 cross=LAST from=$start to=$stop > /dev/null
    meas tran tsettle when settle=1e-3 cross=LAST from=$start to=$stop > /dev/null
    meas tran trackend find track at=$stop > /dev/null
    meas tran settleend find settle at=$stop > /dev/null
    if (ttrack eq $sentinel) or (tsettle eq $sentinel) or (trackend eq $sentinel) or (settleend eq $sentinel) or (trackend ge 1e-3) or (settleend ge 1e-3)
      echo "ERROR: $name does not settle to 1 mV within the step"
      let failed = $failures + 1
      set failures = "$&failed"
    else
      let trackns = (ttrack - $start)*1e9
      let settlens = (tsettle - $start)*1e9
      echo "track_ns_vcont_$name = $&trackns"
      echo "settle_ns_vcont_$name = $&settlens"
    end
    let step = $step + 1
  end

  * Check that a cleared bit holds its gate at VDD through both steps
  let offtime = $sentinel
  let offend = $sentinel
  let disturb = $sentinel
  let off = abs(v(vdd) - v(g$bit))
  meas tran offtime when off=1e-3 cross=LAST from=60n to=70n > /dev/null
  meas tran offend find off at=70n > /dev/null
  meas tran disturb max off from=70n to=130n > /dev/null
  if (offtime eq $sentinel) or (offend eq $sentinel) or (disturb eq $sentinel) or (offend ge 1e-3)
    echo "ERROR: g$bit does not reach VDD within 10 ns of its bit clearing"
    let failed = $failures + 1
    set failures = "$&failed"
  else
    let offns = (offtime - 60n)*1e9
    let disturbmv = disturb*1000
    echo "off_ns_g$bit = $&offns"
    echo "off_disturb_mv_g$bit = $&disturbmv"
    if disturb ge 1e-3
      echo "ERROR: g$bit moves $&disturbmv mV off VDD while VCONT steps"
      let failed = $failures + 1
      set failures = "$&failed"
    end
  end
  let bit = $bit + 1
end
destroy all

* Toggle one bit at a time at four VCONT levels
set levels = ( 0.35 0.6 0.9 1.0 )
set levelnames = ( vcont350mv vcont600mv vcont900mv vcont1000mv )
let level = 1
while level le 4
  set level = "$&level"
  set vhold = $levels[$level]
  set levelname = $levelnames[$level]
  echo "running trim bit toggles at VCONT $vhold V"
  alterparam stepmode = 0
  alterparam togglemode = 1
  alterparam vlow = $vhold
  alterparam vhigh = $vhold
  reset
  delete all
  save vdd vcont t0 t1 t2 t3 g0 g1 g2 g3
  tran 10p 165n 0 20p

  let bit = 0
  while bit le 3
    set bit = "$&bit"
    let ton = 5n + 40n*$bit
    let toff = ton + 20n
    let tend = toff + 20n
    set name = $levelnames[$level]_g$bit
    let track = abs(v(g$bit) - v(vcont))
    let settle = abs(v(g$bit) - $vhold)
    let off = abs(v(vdd) - v(g$bit))
    let kick = abs(v(vcont) - $vhold)
    let ttrack = $sentinel
    let tsettle = $sentinel
    let toffset = $sentinel
    let trackend = $sentinel
    let settleend = $sentinel
    let offend = $sentinel
    let kickmax = $sentinel
    meas tran ttrack when track=1e-3 cross=LAST from=$&ton to=$&toff > /dev/null
    meas tran tsettle when settle=1e-3 cross=LAST from=$&ton to=$&toff > /dev/null
    meas tran toffset when off=1e-3 cross=LAST from=$&toff to=$&tend > /dev/null
    meas tran trackend find track at=$&toff > /dev/null
    meas tran settleend find settle at=$&toff > /dev/null
    meas tran offend find off at=$&tend > /dev/null
    meas tran kickmax max kick from=$&ton to=$&toff > /dev/null
    if (ttrack eq $sentinel) or (tsettle eq $sentinel) or (toffset eq $sentinel) or (kickmax eq $sentinel) or (trackend eq $sentinel) or (settleend eq $sentinel) or (offend eq $sentinel)
      echo "ERROR: $name measurement failed"
      let failed = $failures + 1
      set failures = "$&failed"
    else
      if (trackend ge 1e-3) or (settleend ge 1e-3) or (offend ge 1e-3)
        echo "ERROR: $name does not settle to 1 mV within 20 ns"
        let failed = $failures + 1
        set failures = "$&failed"
      else
        let trackns = (ttrack - ton)*1e9
        let settlens = (tsettle - ton)*1e9
        let offns = (toffset - toff)*1e9
        let kickmv = kickmax*1000
        echo "track_ns_$name = $&trackns"
        echo "settle_ns_$name = $&settlens"
        echo "off_ns_$name = $&offns"
        echo "vcont_kick_mv_$name = $&kickmv"
        if trackns gt 5
          echo "ERROR: $name takes $&trackns ns to follow VCONT within 1 mV, more than 5 ns"
          let failed = $failures + 1
          set failures = "$&failed"
        end
      end
    end
    let bit = $bit + 1
  end
  destroy all
  let level = $level + 1
end

* Sweep the on-resistance over the VCONT span
echo "running on-resistance sweep, VCONT 0.2 to 1.0 V"
reset
delete all
dc vronc 0.2 1.0 0.05
let bit = 0
while bit le 3
  set bit = "$&bit"
  let ron = $sentinel
  let ron = 0.01/abs(i(vron$bit))/1000
  let ronmax = vecmax(ron)
  let ronlow = ron[0]
  let ronhigh = ron[length(ron)-1]
  echo "ron_max_kohm_g$bit = $&ronmax"
  echo "ron_vcont200mv_kohm_g$bit = $&ronlow"
  echo "ron_vcont1000mv_kohm_g$bit = $&ronhigh"
  if (ronmax le 0) or (ronmax gt 1e6)
    echo "ERROR: g$bit on-resistance is not measured"
    let failed = $failures + 1
    set failures = "$&failed"
  end
  let bit = $bit + 1
end
destroy all

* Read the leakage into VCONT with every bit cleared and every bit set
set codes = ( 0 1 )
set codenames = ( code0000 code1111 )
set dclevels = ( 0.2 1.0 )
set dcnames = ( vcont200mv vcont1000mv )
let code = 1
while code le 2
  set code = "$&code"
  let point = 1
  while point le 2
    set point = "$&point"
    set name = $codenames[$code]_$dcnames[$point]
    echo "running leakage, $name"
    alterparam trimdc = $codes[$code]
    alterparam vcontdc = $dclevels[$point]
    reset
    delete all
    op
    * VCONT moves by the leakage times the 1 kohm source resistance
    let leak = $sentinel
    let leak = -i(vcontsource)*1e9
    let shift = abs(leak)
    echo "leak_na_$name = $&leak"
    echo "vcont_shift_uv_$name = $&shift"
    if (leak eq $sentinel) or (shift gt 500)
      echo "ERROR: $name leakage is not measured or moves VCONT by more than 0.5 mV"
      let failed = $failures + 1
      set failures = "$&failed"
    end
    destroy all
    let point = $point + 1
  end
  let code = $code + 1
end

* Measure the weight 8 line's capacitance
set probes = ( 0.35 0.6 1.0 1.8 )
set probenames = ( gate350mv gate600mv gate1000mv gate1800mv )
let point = 1
while point le 4
  set point = "$&point"
  alter vprobe dc = $probes[$point]
  ac lin 1 100e6 100e6
  let cload = $sentinel
  let cload = abs(imag(i(vprobe)))/(2*pi*100e6)*1e15
  echo "cload_ff_g3_$probenames[$point] = $&cload"
  if (cload le 1) or (cload gt 10000)
    echo "ERROR: load probe is not measured"
    let failed = $failures + 1
    set failures = "$&failed"
  end
  destroy all
  let point = $point + 1
end

* Report the verdict
if $failures gt 0
  echo "ERROR: $failures trim driver checks failed"
  quit 1
end
echo "trim driver checks passed"
quit 0
.endc

.end
