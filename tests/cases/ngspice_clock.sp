Clock waveforms for the measurement tests
* Writes ngspice_clock.txt in the working directory, so run it from
* tests/cases with "ngspice -b ngspice_clock.sp". The output is committed.

* Enable edge at 1.05 ns
VEN en 0 pulse(0 1.8 1n 100p 100p 100n 200n)

* 1 GHz clocks, OUT_Q rises 10 ps late and falls 5 ps early
VI drive_i 0 pulse(0 1.8 3n 50p 50p 450p 1n)
RI drive_i out_i 500
CI out_i 0 20f
VQ drive_q 0 pulse(0 1.8 3.26n 50p 50p 435p 1n)
RQ drive_q out_q 500
CQ out_q 0 20f

* Steady 1 mA load
VSUP vsup 0 dc 1.8
RSUP vsup 0 1.8k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 16n
wrdata ngspice_clock.txt v(en) v(out_i) v(out_q) i(vsup)
.endc
.end
