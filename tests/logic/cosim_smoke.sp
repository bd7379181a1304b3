Cavot trim search through d_cosim

* bench clocks and controls
vref ref_a 0 pulse(0 1.8 16n 100p 100p 15.9n 32n)
vrst rst_a 0 pwl(0 0 100n 0 100.1n 1.8)
vstart start_a 0 pwl(0 0 200n 0 200.1n 1.8 300n 1.8 300.1n 0
+ 2700n 0 2700.1n 1.8 2800n 1.8 2800.1n 0
+ 5190n 0 5190.1n 1.8 5290n 1.8 5290.1n 0)

* VCO law for each search
* Mode 1 holds the VCO at 505 MHz, mode 2 at 1.2 GHz, and mode 0 lets TRIM set
* 350 MHz x 1.08^code through the control voltage.
vmode mode 0 pwl(0 1 2600n 1 2600.1n 2 5100n 2 5100.1n 0)
bcontrol control 0 v = v(mode) < 0.5 ? 8*v(trim3_a) + 4*v(trim2_a) + 2*v(trim1_a) + v(trim0_a)
+ : (v(mode) < 1.5 ? 16 : 17)
avco control vco_clk vco
.model vco d_osc cntl_array=[0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17]
+ freq_array=[350.00e6 378.00e6 408.24e6 440.90e6 476.17e6 514.26e6 555.41e6 599.84e6
+ 647.83e6 699.65e6 755.62e6 816.07e6 881.36e6 951.87e6 1028.02e6 1110.26e6 505e6 1200e6]
+ duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p

* bridges with explicit delays
abridge_in [ref_a rst_a start_a] [clk_ref rst_n start] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
abridge_out [trim3 trim2 trim1 trim0 done valid] [trim3_a trim2_a trim1_a trim0_a done_a valid_a] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

* search logic
asearch [clk_ref rst_n start vco_clk] [trim3 trim2 trim1 trim0 done valid] search
.model search d_cosim simulation="ivlng" delay=10p
+ sim_args=["../../cavot_trim_cosim.vvp"]

.control
set num_threads=1
echo "compatibility mode = $ngbehavior"
save trim3_a trim2_a trim1_a trim0_a done_a valid_a start_a
tran 1n 7600n

* preset figures that a failed measure leaves alone
let failures = 0
let t_done_fixed = 0
let t_done_fast = 0
let t_done_trim = 0

* read the 505 MHz search
meas tran t_done_fixed when v(done_a)=0.5 rise=1
meas tran t3 find v(trim3_a) at=2590n
meas tran t2 find v(trim2_a) at=2590n
meas tran t1 find v(trim1_a) at=2590n
meas tran t0 find v(trim0_a) at=2590n
meas tran d find v(done_a) at=2590n
meas tran va find v(valid_a) at=2590n
let fixed_trim = 8*(t3 gt 0.5) + 4*(t2 gt 0.5) + 2*(t1 gt 0.5) + (t0 gt 0.5)
let fixed_done = d gt 0.5
let fixed_valid = va gt 0.5
let fixed_periods = (t_done_fixed - 200n) / 32n
echo fixed_trim = $&fixed_trim
echo fixed_done = $&fixed_done
echo fixed_valid = $&fixed_valid
echo fixed_periods = $&fixed_periods
if fixed_trim ne 15 or fixed_done ne 1 or fixed_valid ne 1 or fixed_periods lt 62 or fixed_periods gt 63
  let failures = failures + 1
end

* read the 1.2 GHz search
meas tran t_done_fast when v(done_a)=0.5 rise=2
meas tran t3 find v(trim3_a) at=5090n
meas tran t2 find v(trim2_a) at=5090n
meas tran t1 find v(trim1_a) at=5090n
meas tran t0 find v(trim0_a) at=5090n
meas tran d find v(done_a) at=5090n
meas tran va find v(valid_a) at=5090n
let fast_trim = 8*(t3 gt 0.5) + 4*(t2 gt 0.5) + 2*(t1 gt 0.5) + (t0 gt 0.5)
let fast_done = d gt 0.5
let fast_valid = va gt 0.5
let fast_periods = (t_done_fast - 2700n) / 32n
echo fast_trim = $&fast_trim
echo fast_done = $&fast_done
echo fast_valid = $&fast_valid
echo fast_periods = $&fast_periods
if fast_trim ne 0 or fast_done ne 1 or fast_valid ne 0 or fast_periods lt 62 or fast_periods gt 63
  let failures = failures + 1
end

* read the search on the code-dependent VCO
meas tran t_done_trim when v(done_a)=0.5 rise=3
meas tran t3 find v(trim3_a) at=7590n
meas tran t2 find v(trim2_a) at=7590n
meas tran t1 find v(trim1_a) at=7590n
meas tran t0 find v(trim0_a) at=7590n
meas tran d find v(done_a) at=7590n
meas tran va find v(valid_a) at=7590n
let landed_trim = 8*(t3 gt 0.5) + 4*(t2 gt 0.5) + 2*(t1 gt 0.5) + (t0 gt 0.5)
let landed_done = d gt 0.5
let landed_valid = va gt 0.5
let landed_periods = (t_done_trim - 5190n) / 32n
echo trim = $&landed_trim
echo done = $&landed_done
echo valid = $&landed_valid
echo periods = $&landed_periods
if landed_trim ne 5 or landed_done ne 1 or landed_valid ne 1 or landed_periods lt 62 or landed_periods gt 63
  let failures = failures + 1
end

echo failures = $&failures
if failures gt 0
  quit 1
end
quit 0
.endc

.end
