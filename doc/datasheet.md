# Cavot VCO datasheet

Cavot is a hard-macro VCO for the clock PLL of an image sensor, on SKY130 at 1.8 V.
A four-stage differential ring turns the control voltage VCONT into two quadrature CMOS clocks, OUT_I and OUT_Q.
Each delay cell has two PMOS voltage-controlled-resistor loads, a base and four binary segments, and a 4-bit trim code selects how many segments sit at VCONT.
At power-up the search logic cavot_trim divides the ring by 4, counts it in a 256 ns window of the reference clock, and sets the code by successive approximation so that VCONT = 0.6 V gives 500 MHz at the part's own process, supply and temperature.
After that, VCONT belongs to the PLL loop.

## Pins

| cavot_vco pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VCONT | analog input | 0.2 to 1.0 V; the frequency falls as VCONT rises |
| IREF | analog input | 100 uA sunk into the macro from the reference |
| EN | input | high runs the ring; low stops it with OUT_I and OUT_Q low |
| TRIM[3:0] | input | load code; a 1 enables that segment in all eight loads |
| OUT_I, OUT_Q | output | CMOS clocks; OUT_Q lags OUT_I by 90 degrees |
| VCO_TAP | output | OUT_I through a tap buffer, for cavot_trim; OUT_Q has an identical buffer with no load |

| cavot_trim pin | direction | function |
|---|---|---|
| CLK_REF | input | 31.25 MHz reference; eight periods make the 256 ns window |
| RST_N | input | asynchronous reset, active low, released synchronously |
| START | input | sampled on rising edges of CLK_REF from the third after RST_N rises; a search starts when START is seen low at one edge and high at a later one, so hold it low and then high for at least one CLK_REF period (32 ns) each. A START already high when reset is released starts nothing, and one seen rising while a search runs is ignored |
| VCO_CLK | input | VCO_TAP |
| TRIM[3:0] | output | the code |
| DONE, VALID | output | DONE rises when the search ends; VALID rises with it only if the check count at the final code lies within 29 to 35 |

VALID flags a failed search (a dead ring, or a part beyond either end of the code range), not the +-8 % of trim accuracy.
One count is 15.625 MHz, and the count reads one of the two whole numbers around its true value depending on the ring's phase against the window, so VALID is high at every phase from 453.1 to 546.9 MHz, depends on the phase from 437.5 to 453.1 MHz and from 546.9 to 562.5 MHz, and is low outside 437.5 to 562.5 MHz.

## Operating range

| quantity | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| VCONT | 0.2 to 1.0 V |
| IREF | 100 uA |
| OUT_I, OUT_Q load | a sky130_fd_sc_hd__clkbuf_4 on its own supply through 20 fF of wire |
| CLK_REF | 31.25 MHz |
| search time | about 62 reference periods (2.0 us) from START |

The search runs with VCONT held at 0.6 V.
It takes code 1000 first and, for each bit from 3 down to 0, counts the ring and clears the bit if the count is above 33 (too fast) or below 12 (a count that lost converter edges).
Run it from the pins with `make trim` (see the README).

## Performance

Every figure below names where it comes from:
- **E**, extracted: the whole circuit with the drawn ring extracted by Magic (capacitance only) and the other blocks as schematics with junction areas and estimated wire loads, from `signoff run signoff/cavot.toml` inside the clean-clone CI run of commit 0629444;
- **S**, schematic: the same benches with every block a schematic, `signoff sim signoff/cavot.toml search tuning quadrature --schematic` on commit 891554d, whose netlists differ from the present ones only in the trim driver's pass PMOS (0.75 um there, 0.6 um now), and whose benches read the swing from peak to peak and the largest step over all sixteen codes;
- **M**, model: the Verilog-A model with the parameters that the model bench fitted at that corner in the run of 0629444, read at the landing codes of the tuning bench of that run by `doc/plots/datasheet_plots.tcl` (`doc/plots/model_figures.txt`).

The schematic ring carries none of the drawn ring's wiring (about 79 fF a node), so it runs 30 to 60 % faster, and its codes are too fast for the trim at the ff corners; the node capacitance was sized on the drawn ring.
The band, KVCO and trim rows are judged at the worst code the search can land on.

| row | limit | | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| band_top (band_top_fast at ff_cold and ff_hot), f at VCONT 0.2 V (MHz) | at least 700 | E | 672.9, missed | 877.5 | 719.9 | 597.1, missed | 559.3, missed |
| | | S | 617.7 | 955.1 | 741.8 | 817.0 | 698.4 |
| | | M | 676.1 | 864.9 | 714.9 | 598.2 | 557.6 |
| band_bottom, f at VCONT 1.0 V (MHz) | at most 350 | E | 313.0 | 214.5 | 257.6 | 339.8 | 408.9, missed |
| | | S | 402.3 | 310.3 | 354.7 | 473.6 | 508.0 |
| | | M | 311.3 | 213.0 | 257.9 | 339.9 | 410.0 |
| kvco_ratio, KVCO max/min over 350 to 700 MHz | at most 3.0 | E | 1.63 | 1.59 | 1.39 | 2.04 | 1.46 |
| | | S | 2.83 | 4.36 | 4.18 | 1.31 | 1.39 |
| | | M | 1.33 | 1.65 | 1.28 | 1.86 | 1.37 |
| trim_accuracy, distance from 500 MHz at VCONT 0.6 V after the search (%) | at most 8 | E | 1.69 | 1.16 | 3.62 | 2.35 | 3.93 |
| | | S | 5.87 | 0.59 | 5.65 | 34.25 | 21.66 |
| | | M | 1.69 | 1.27 | 3.82 | 2.20 | 4.09 |
| function_typical, the same at tt (%) | at most 8 | E | 1.69 | | | | |
| code after the search, VALID | | E | 0101, 1 | 1111, 1 | 1111, 1 | 0000, 1 | 0010, 1 (can also land on 0001) |
| untrimmed, code 1000 at 0.6 V (%) | reported | E | +19.1 | -32.3 | -26.4 | +77.0 | +45.2 |
| largest step between the codes the search visits (%) | reported | E | 6.60 | 4.05 | 3.28 | 12.70 | 7.82 |
| highest frequency the search visits (MHz) | reported | E | 595.6 | 494.2 | 481.9 | 885.3 | 726.0 |
| supply_current at 700 MHz (mA) | at most 5 (tt) | E | 4.51 | 4.31 | 4.34 | 4.62 | 4.71 |
| | | S | 4.47 | 4.29 | 4.24 | 4.65 | 4.71 |
| startup at the band edges (ns) | at most 20 | E | 6.07 | 8.94 | 10.42 | 4.85 | 5.38 |
| | | S | 6.54 | 5.85 | 5.27 | 5.46 | 4.10 |
| function_span, smallest OUT_I or OUT_Q swing over VCONT 0.2 to 1.0 V (% of VDD) | at least 90 | E | 99.99 | 99.79 | 99.91 | 100.00 | 99.99 |
| visited_swing, smallest OUT_I swing at a visited code (% of VDD) | at least 90 | E | 99.99 | 99.99 | 99.99 | 99.99 | 99.99 |
| gate_settle, segment gates within 2 mV of VCONT (ns) | at most 5 | E | 0.01 | 4.49 | 2.88 | 0.01 | 0.01 |
| | | S | 0.01 | 4.21 | 3.06 | 0.01 | 0.01 |
| quadrature, worst of 30 seeds at 500 MHz (deg) | at most 4 (tt) | E | 3.92 (seed 25) | | | | |
| | | S | 3.52 | | | | |
| model_agreement, model against the whole circuit at 0.6 V, worst code (%) | at most 3 | M against E | 0.23 | 1.77 | 0.52 | 0.92 | 0.44 |
| model_typical, the same at tt (%) | at most 3 | M against E | 0.23 | | | | |
| logic_bench, failed checks of the search logic's testbench | 0 | logic | 0, and 8 failed checks in the two listed misses | | | | |
| logic_reset, outputs unknown after reset | 0 | logic | 0 | | | | |
| logic_setup, worst setup slack of the routed logic (ns) | at least 0 | flow | 0.109 | | | | |
| logic_hold, worst hold slack of the routed logic (ns) | at least 0 | flow | 0.099 | | | | |
| logic_route, router and antenna violations | 0 | flow | 0 | | | | |
| kvco_ratio_typical (stretch) | at most 2.0 | E | 1.63 | | | | |
| f_top_typical (stretch, MHz) | at least 1000 | E | 672.9, missed | | | | |
| quadrature sigma, rising / falling (stretch, deg) | at most 1.25 | E | 1.97 / 1.66, missed | | | | |
| | | S | 1.45 / 1.24 | | | | |

The logic rows have no analog corner: the testbench runs in Icarus around a behavioural VCO whose code tables are the extracted whole circuit's at VCONT 0.6 V, and the flow times the routed logic at ss_100C_1v60 and ss_n40C_1v60 with VCO_CLK at 1.4 ns and at ff_n40C_1v95 with 0.65 ns, with 5 % derate.
The ring alone, extracted, holds its stage-2 to stage-4 skew to 0.10 ps at tt, 0.84 ps at ss_cold, 0.20 ps at ss_hot, 0.02 ps at ff_cold and 0.05 ps at ff_hot against 3 ps, and passes DRC and LVS (`signoff run signoff/cavot_ring.toml` in the same run).

### Tuning shape at the landing codes

The tuning bench prints, at each code the search can land on, the share of the loads' own tuning that the ring keeps and the largest current of the swing clamp at a sweep point inside 350 to 700 MHz (extracted ring, clean-clone CI run of 956ed73, whose other figures equal those of 0629444).
The device's ratios are the drain current of one low-threshold load (W 4.5 um, L 0.35 um) with 0.2 V across it.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| landing code | 0101 | 1111 | 1111 | 0000 | 0001, 0010 |
| f(0.2 V)/f(0.6 V) | 1.324 | 1.776 | 1.494 | 1.224 | 1.165, 1.175 |
| load device, I(0.2 V)/I(0.6 V) | 1.68 | 2.45 | 1.91 | 1.46 | 1.43 |
| f(1.0 V)/f(0.6 V) | 0.616 | 0.434 | 0.535 | 0.697 | 0.807, 0.790 |
| load device, I(1.0 V)/I(0.6 V) | 0.39 | 0.09 | 0.30 | 0.47 | 0.55 |
| clamp current in band, at most (uA) | 6.94 | 0.03 | 3.05 | 8.03 | 17.56, 14.25 |

### Rows not met

- **band_top** misses at tt (672.9 MHz), **band_top_fast** at ff_cold (597.1) and ff_hot (559.3), and **band_bottom** at ff_hot (408.9 MHz). The locked limits hold band_top_fast as out of reach, with the records of its attempts.
  The conductance floor beside the loads, a fixed conductance about the size of the base, flattens the tuning curve at the fast corners, whose landing codes enable few segments, and the low-threshold swing clamp conducts in band there.
  The ring keeps only 0.72 to 0.84 of its load's own f(0.2 V)/f(0.6 V).
  Both stand in `signoff/pending` with their attempts.
  A cell with a floor beside each segment, switched with it, and a standard-threshold clamp met band_bottom at every corner and band_top at ff_cold, but missed band_top at tt (689.8 MHz) and ss_hot (640.5 MHz), start-up at ss_hot (20.59 ns) and the KVCO ratio at ff_cold (3.06), so it was not kept (`doc/failures.md`).
  At ff_hot band_top_fast needs the ring to keep all of its load's ratio at steps of about 5 %, which a linear binary trim cannot give over the measured spread; that reckoning is in `signoff/pending`.
  At ss, 1.98 V and 85 C, outside the locked corners, both band edges also miss (see the README's crossing table).
- The stretch rows f_top_typical and the two quadrature sigma rows are missed. They gate nothing.
- At ss, 1.98 V and -40 C, outside the locked corners, the KVCO ratio is 3.70 (see the README's crossing table); it stands in `signoff/pending`.
- The model is compared at every code whose OUT_I has a clock at 0.6 V; ff_cold code 1111 and ff_hot codes 1101 to 1111 have none (see Model), and that stands in `signoff/pending`.

## Model

`model/cavot_vco.va` is a Verilog-A model of the macro for OpenVAF, and `make` compiles it into `build/cavot_vco.osdi`.
Load it in ngspice with `pre_osdi build/cavot_vco.osdi` in a `.control` block ahead of the netlist, and place it as an N device:

```
N1 VDD VSS VCONT EN TRIM0 TRIM1 TRIM2 TRIM3 OUT_I OUT_Q cavot_vco_fit
.model cavot_vco_fit cavot_vco f_top=... u_half=... steepness=... f_clamp=... v_threshold=... exponent=... sharpness=... clamp_slope=...
```

The phase accumulates on an internal node: a unit capacitance integrates the frequency, so that V(phase) is the phase in cycles, and OUT_I and OUT_Q are smooth functions of sin(2 pi phase), a quarter cycle apart.
The model has no event functions.
Its frequency law follows the cell.
The load of each output is the base (4 units) and the enabled segments (the code's units), all with their gates at VCONT, each unit weighted by its gate overdrive VDD - VCONT - v_threshold (smoothed over 40 mV) to the power exponent, relative to VCONT = 0.6 V.
The ring's frequency rises with that load as f_top load^steepness / (load^steepness + u_half^steepness), and never falls below the floor that the swing clamp holds where the loads carry little, f_clamp exp(clamp_slope (VCONT - 0.6 V)), the two joined by a power sum of order sharpness.
EN low holds the phase at zero and both outputs low, so start a simulation with EN low, as the macro powers up.

The model bench (`benches/model.tcl`) fits the eight parameters at each corner to transients of the ring block (the ring with its bias, trim driver, wire loads and the converter inputs of all four stages): every code at VCONT 0.55 V, and codes 0000, 0101, 1010 and 1111 also at 0.65, 1.0 and 0.2 V.
It writes the card into its run folder (`cavot_vco_fit.txt`), runs the model in ngspice at 0.6 V for every code, and compares it with separate runs of the whole circuit at 0.6 V, so that the agreement is not a fit residual.
The parameters it fitted in the clean-clone CI run of commit 0629444, printed to six digits:

| corner | f_top (Hz) | u_half | steepness | f_clamp (Hz) | v_threshold (V) | exponent | sharpness | clamp_slope (1/V) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.22931e+13 | 6.48777e+08 | 0.558141 | 2.96711e+08 | 0.560334 | 1.06592 | 6.26673 | -0.188465 |
| ss_cold | 1.26108e+09 | 26.9786 | 1.32078 | 2.25627e+08 | 0.735651 | 1.06726 | 3.83186 | -0.144239 |
| ss_hot | 1.37796e+09 | 37.9338 | 1.07138 | 2.48172e+08 | 0.348413 | 1.50841 | 2.57601 | -0.115842 |
| ff_cold | 3.96213e+09 | 66.4986 | 0.92257 | 2.13311e+08 | 0.811689 | 0.548627 | 1 | -0.344412 |
| ff_hot | 3.10535e+09 | 63.7763 | 1.09547 | 2.99675e+08 | 0.648065 | 0.707727 | 1 | -0.0936823 |

At tt the fit runs into the law's power-law limit (f_top and u_half both large, only their ratio matters), where the ring's response has no visible ceiling over the codes.
The model does not describe the ring's stop at its strongest loads: at tt from code 1100 near VCONT 0.2 V, at ff_cold from code 1110 at 0.55 V, and at 0.6 V at ff_cold code 1111 and ff_hot codes 1101 to 1111, where OUT_I of the whole circuit has no clock.
No code the search visits or lands on is among them, and the bench leaves them out of its comparison and names them.

## Curves

Each plot is drawn by `doc/plots/datasheet_plots.tcl` from the run folder of `signoff run signoff/cavot.toml` (`make datasheet-plots RUN=... RUN_NAME=...`), here the clean-clone CI run of commit 0629444, and names that run in its title.

![Frequency against VCONT, every code, each corner](plots/model_curves.png)

Frequency of OUT_I against VCONT for every code at each corner: the model's curves (lines), the ring block points that the model bench fitted them to, and the whole circuit at 0.6 V (open circles). The horizontal lines mark 350 and 700 MHz.
Near VCONT 0.2 V the strongest codes stop at tt and at the ff corners, which the model does not describe (see Model).

![KVCO across the band](plots/kvco.png)

KVCO against frequency at each landing code, from the tuning bench's 50 mV sweep of the extracted ring.
The KVCO ratio of the kvco_ratio row is taken over the segments between 350 and 700 MHz (vertical lines).

![Trimmed and untrimmed frequency](plots/trim.png)

Frequency at VCONT 0.6 V of code 1000 before the search (squares) and after DONE (circles, with the code), from the search bench with the RTL through d_cosim. The band is 500 MHz +-8 %.

![Quadrature error over 30 seeds](plots/quadrature.png)

Distance of the OUT_I to OUT_Q phase from 90 degrees at each of the 30 mismatch seeds, from rising and from falling edges, at tt with VCONT set to 500 MHz within 1 %.

![Drawn ring](../layout/cavot_ring.png)

The drawn ring, 2 by 2 cells with common-centroid input pairs and one fingered row for each load, drawn by `layout/cavot_ring.tcl` and pictured by `layout/plot_layout.py`.

## Stability and start-up

Cavot has one feedback loop besides the ring itself: the low-voltage cascode mirror of cavot_bias, in which IREF drives the reference device's gate, and NCAS, made from IREF through a PMOS mirror, sets the cascode whose drain is IREF.
The loop is shown stable by `benches/bias_loop.sp` (`make bias CORNER=...`), which drives the whole macro with the extracted ring and its real loads and reports the closed-loop response from a current into IREF to NBIAS, NCAS and PBIAS and a 10 % step of IREF with the ring running.
At every locked corner the response has no peaking (0 dB) with the ring enabled or stopped, its bandwidth is 41 to 89 MHz, and the step overshoots by at most 0.163 % (NBIAS at ff_cold) and settles within 2 % in 8.6 to 14.7 ns (`signoff sim` of the deck at each corner on the netlists of commit b2cf974, which 0629444 keeps).
A loop-gain measurement by double injection on a scratch copy of the block broken at the reference cascode's drain, which the project does not keep, gave 49 to 54 dB of DC gain and 85.7 to 90.6 degrees of phase margin at 51 to 88 MHz.
No block is self-biased: every bias current is mirrored from the external IREF, which charges its own node, so zero current is no resting state.
The other blocks hold no feedback amplifier: the delay cell's cross-coupled pair and the converter's cross-coupled inverters are positive feedback by design, the converter's preamp and core are open loop, and the trim driver is transmission gates and pull-ups.
The ring's own start-up from EN is the startup row.

## Phase noise

No phase-noise figure is given.
