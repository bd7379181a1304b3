# Design failures

Each failure below was met while designing Cavot, with its cause and the fix that was taken.
Figures name the run that showed them. "Ring run" means a transient of cavot_ring and cavot_bias alone with ideal segment-gate levels, outside CI.
"Code run" means a transient of the whole cavot_vco on a scratch copy of the netlists, outside CI, with the trim pins held by DC sources and VCONT stepped through 0.2, 0.6 and 1.0 V for 30 ns each; frequency is read from the differential crossings of stage 2 over the last periods of each step, and the swing is the peak-to-peak of OUT2P.
Code runs of the redesign used the converter of the first cut and, where stated, a plain capacitor in place of the node capacitance.

## Tail gate switch stopped short of NBIAS at ss_cold

At ss, 1.62 V and -40 C, an NMOS pass device on the tail gate passed the 0.98 V NBIAS line only up to 0.85 V, and the ring drew 0.63 mA instead of about 1.1 mA (ring run, ss_cold, VCONT 0.6 V).
The NMOS had 0.64 V of gate drive against a threshold raised by the cold, slow corner and its body bias.
The switch is now a transmission gate of low-threshold devices.

## Floor gate line collapsed at ss_cold

A standard-threshold PMOS diode on the floor line needed more than the 1.62 V supply, so PBIAS fell to 0.05 V and the floors turned fully on (ring run, ss_cold).
The diode and the floors are low-threshold devices.

## Ring latched in common mode with the loads near threshold

Without a floor, at VCONT 1.0 V and tt the loads could not carry half the tail current, so every cell's outputs fell together and the stages settled alternately all low and all high (ring run, tt, VCONT 1.0 V).
Four inverting stages invert the common mode an even number of times, so that state holds.
Each output now has a PMOS current floor that sources part of the tail current whatever the loads do.

## Floor of half the tail held the cross-coupled pair

With each floor sourcing half the tail, the high side of a cell had floor, load and cross-coupled current together close to the tail current, and the cell latched at VCONT 1.0 V (ring run, tt).
The floors were cut to 40% of the tail and the cross-coupled pair to w=0.42 l=0.5, so the tail always overturns a cell.

## Loads left triode above the 350 MHz point

With a 280 uA tail, the on-side load current exceeded the loads' saturation current near VCONT 0.65 V at tt, the swing jumped to rail to rail and the frequency fell from 456 to 234 MHz within 0.1 V, for a KVCO ratio of 3.55 at code 7 (ring run, tt).
The tail was cut to 210 uA with floors of 84 uA a side, which moved the jump below 350 MHz and gave a ratio of 2.58 in the same run.
The jump itself remains, and at ss_cold it sits between VCONT 0.55 and 0.8 V (see the early measurement below).

## d_cosim nodes met analog nodes of the same name

The search logic's output nodes trim0 to trim3, done and valid had the names of the analog nets TRIM0 to TRIM3, DONE and VALID, and ngspice folds case, so the logic's outputs never reached the buffers.
Every digital node of the search bench now carries a d_ prefix.

## START rose before reset was released

The bench raised START at 100 ns, before the synchronised reset had released the logic, so the logic never saw a rising edge and never searched.
START now rises at 200 ns, five reference periods after RST_N.

## Search stopped on a too-small timestep at ss_hot

The ss_hot search run stopped at 672 ns with "timestep too small" at the branch of the EN source, which drove the enable gates of the whole macro through 50 ohm and nothing else.
The bench now gives EN the 50 fF of a pin, and the same deck then ran past that point.

## Untrimmed spread far above the trim range

The spread was measured before the trim was sized, as the plan asks, with the tuning and search benches at every corner (schematic, one `signoff run signoff/cavot.toml`).
At VCONT 0.6 V code 1000 runs at 135 MHz at ss_cold, 571.5 MHz at tt, 770 MHz at ff_hot and 1014 MHz at ff_cold, a spread of 7.5 against the 2.8 that sixteen steps of at most 11.9% cover.
At ss_cold the loads' overdrive at VCONT 0.6 V is about 0.35 V, so they leave triode before they carry the on-side current, and every code runs rail to rail at 118 to 248 MHz.
At ff_hot codes 10 to 15 give no converter edges at all, because the ring swing falls below what the converter resolves.
The redesigned cell (below) brought the spread at code 1000 to 807.5 / 299.8 = 2.69 (search bench in `signoff run signoff/cavot.toml`, extracted ring).

## Quadrature error under mismatch

Over 30 fixed seeds at tt, code 1000 and VCONT set to 500 MHz, the phase error was 1.18 to 14.9 degrees (quadrature bench, schematic).
Rising and falling edges err in opposite directions, which is the signature of an offset against slow edges rather than of unequal stage delays.
The converter's own offset deck (benches/d2s_offset.sp, 30 fixed seeds at tt through a scratch configuration outside signoff/) put its input-referred sigma at 29.7 mV rising and 30.2 mV falling, the NMOS mirrors and the lvt PMOS loads and mirrors the largest parts.
A standard-threshold preamp with res_high_po loads brought it to 19.4 and 19.1 mV, and the core at twice the current with longer and wider mirrors to 7.6 and 6.8 mV (the same deck).
With that converter and the redesigned ring the phase error over the 30 seeds is 0.3 to 4.10 degrees, one sample above 4, with a sigma of 2.09 degrees from rising edges and 1.63 from falling edges (quadrature bench in `signoff run signoff/cavot.toml`, extracted ring).
The 2.5 mV budget of each converter is not met, and the row stands in `signoff/pending`.

The next round split the error first (tt, 30 seeds).
The converter deck gave 7.61 mV rising and 6.75 mV falling at a 428 ps delay, edge shifts of 5.75 and 5.10 ps, or about 1.46 and 1.30 degrees for the difference of two converters at 500 MHz.
The ring alone (`signoff sim signoff/cavot_ring.toml ring --corner tt --samples 30`, extracted) gave an RMS stage-2 to stage-4 skew of 4.71 ps rising and 4.97 ps falling at 606 MHz, about 1.0 degree.
The ring bench prints the skew's magnitude, so the RMS was taken over the samples' values rather than signoff's sigma of the magnitudes.
To find each group's share, every device outside one group was given the kit's `mult=1e8`, which enters only the kit's mismatch terms:
- in the ring (schematic, 846 MHz), the low-threshold input pair gives 3.08 ps of the 3.32 ps, the loads 1.12 ps, floor and clamp 0.6 ps, tail 0.2 ps and the cross-coupled pair 0.02 ps; the kit's mismatch coefficient for the low-threshold NMOS is 5.46 mV um against 3.36 for the standard one;
- in the converter with its core at 400 uA, the PMOS load and mirrors give 3.4 mV, the squaring, cross-coupled and output devices 2.7 mV, the preamp pair 2.6 mV, the core pair 2.3 mV, the NMOS mirrors 2.0 mV and the tails 1.4 mV.
Converter variants, each on the converter deck (rising / falling sigma in mV, delay in ps): preamp resistors of about 5 kOhm, 7.10 / 6.56, 455; with the preamp tail at 100 uA, 7.72 / 6.76, 459; PMOS load and mirrors at 12 / 0.7 um, 11.5 / 9.7, 664; NMOS mirrors at 16 / 1.2 um, 12.8 / 11.3, 602; core pair at 12 / 0.3 um, 8.2 / 7.1, 496; squaring inverters at L 0.3 um, 9.6 / 8.3, 515; NMOS mirrors at 4 / 0.3 um, 7.33 / 6.94, 362; core tail at 400 uA, 5.24 / 5.61, 328; core tail at 600 uA, 6.19 / 7.62, 319; core tail at 400 uA with PMOS load and mirrors at 9 / 0.35 um, 5.05 / 4.83, 337; a second resistor-loaded stage, 6.97 / 5.63, 457, and 4.62 / 4.32 with the 400 uA core.
Most of the offset is edge shift where the mirrors slew, so only the core's current moves it much, and larger devices slow the edges and make it worse.
The converter now runs its core at 400 uA with 9 um PMOS loads and mirrors (5.05 / 4.83 mV, 331 ps at 700 MHz at tt, 350 ps at ss_cold), at 1.25 to 1.37 mA a converter at 700 MHz; the block testbench's budget went from 900 to 1400 uA, since the macro's 5 mA leaves room for it.
With the preamp pair alone at 2.6 mV, the 2.5 mV budget cannot be met at the present input size.
In the same round the node capacitors were shortened from 2.5 to 1.8 um (see the trim section below), and with the old converter the worst seed rose to 4.25 degrees (sigma 2.32 / 1.71) at code 1000, which now reaches 500 MHz only near VCONT 0.75 V. The quadrature bench now runs at code 0101, the code that a tt part lands on, so that 500 MHz falls near VCONT 0.6 V as in use.
With the 400 uA core and code 0101 the worst of the 30 seeds is 3.92 degrees (sample 25), sigma 1.97 rising and 1.66 falling (clean-clone CI run of commit 26c0e6c, extracted ring), so the row is met with 0.08 degrees of margin and the stretch sigma rows are not.

## d_cosim lost the logic in a folder with capitals

In a clone under a folder with capital letters, ngspice folded the case of the path in sim_args, Icarus could not open the image, and d_cosim ran with no ports, so DONE never rose (CI run on a clean clone).
The search bench now copies the image into its run folder and names it there without a path, and every bench fails on Icarus's "unable to open" and on d_cosim's port-count warning.

## Benches timed out on a loaded CI machine

With 25 minutes allowed, the tt search and tuning benches did not finish in a clean-clone CI run, because all five corners and the 30 quadrature samples shared eight cores; alone, the tt search takes about 12 minutes.
The search and tuning benches now have 90 minutes and the quadrature bench 40.

## Planted fault ended the search on a too-small timestep

With the ring stopped by the planted fault, ngspice took steps of tens of nanoseconds, and the first code edge from the logic at 672 ns ended the run with "timestep too small" in the trim driver, so the fault crashed the bench instead of failing its row.
Holding the internal step to 50 ps was tried and made things worse: ngspice then rejected a step after d_cosim had advanced, and Icarus's shim stopped the tt search on "time reversal".
A 1 ns bound was tried next: it carried the faulted run through, but the unpatched tt search then stopped on the same time reversal at 272 ns (the search deck by hand with the kit's spinit, schematic), and `signoff sim` on the search bench logged it too.
No step bound is kept. The search bench now measures every code at VCONT 0.6 V before the search, and a ring with no OUT_I edge at any code is read as giving no clock, 100 % off, without running the d_cosim transient.
With the fault planted, function_typical then fails at 100 % in 2 min 22 s (`signoff sim signoff/cavot.toml search --corner tt` on a patched copy, schematic).

## Block testbenches ran without the kit's compatibility mode

The converter and trim driver testbenches ran as plain `ngspice -b` decks with no .spiceinit, so ngspice printed "No compatibility mode selected!" and read the kit's models wrongly, and they named the kit by its install path.
Every deck outside signoff now runs through `tests/run_decks.tcl`, which gives it its own folder under build/, the kit's spinit as .spiceinit there, and the kit's models and cells from `$PDK_ROOT`; a deck that does not print `compatibility mode = hsa` fails.

## Early measurement at ss_cold and ff_hot

The tuning bench was run once at each corner before the trim is resized (`signoff sim signoff/cavot.toml tuning --corner ss_cold` and `--corner ff_hot`, schematic, outside CI, on commit 1c0e26b).
Their logs are identical to those of the same bench in that commit's clean-clone CI run.

| f at VCONT 0.6 V (MHz) | codes 0 to 15 |
|---|---|
| ss_cold | 117.9, 120.1, 122.3, 124.3, 126.1, 128.1, 130.3, 132.6, 134.9, 138.8, 145.7, 158.8, 177.1, 201.2, 226.5, 250.9 |
| ff_hot | 547.5, 579.5, 608.0, 636.0, 662.9, 688.8, 713.0, 738.2, 770.1, 795.8, then no clock at codes 10 to 15 |

At ss_cold the bench itself prints a figure only for code 15; codes 0 to 14 are read here from the rising edges of OUT_I in the same run's code table, whose periods agree within 0.2 % (see the next failure).
- Untrimmed spread, f(0.6 V) at code 1000: 770.1 MHz at ff_hot over 134.9 MHz at ss_cold is 5.71; with 1014.2 MHz at ff_cold (search bench, CI run) it is 7.52. Both are far above the 2.8 the trim covers.
- Tuning-shape ratios against the budgets f(0.2 V) >= 1.53 f(0.6 V) and f(1.0 V) <= 0.65 f(0.6 V): at ff_hot, code 0 (the only landing code), 704.7 / 547.5 = 1.29 and 268.1 / 547.5 = 0.49; at ss_cold, code 15, the ring stops at VCONT 0.2 and 0.25 V, so the first ratio has no value (f(0.3 V) / f(0.6 V) = 722.9 / 250.9 = 2.88), and 96.0 / 250.9 = 0.38.
- f at VCONT 1.0 V at ss_cold: 96.0 MHz at code 15, the only code the bench sweeps there.
- Highest frequency the search visits: 770.1 MHz at ff_hot (code 1000, the search then steps down to 0000). At ss_cold the bench prints none, because code 1000 has no figure of its own; read from the edges it is 134.9 MHz at code 1000, where the count of about 8.6 reads as a dead ring and the search steps down to 0000 with VALID low.
- At ss_cold, code 15 runs at 500.6 MHz at VCONT 0.5 V and 399.7 MHz at 0.55 V, has no steady clock from 0.6 to 0.75 V, and runs at 108.9 MHz at 0.8 V: the loads leave triode there and the ring jumps to its rail-to-rail mode.

So the spread exceeds 2.8, and at ss_cold the ring stops at the low end of the VCONT range (0.2 and 0.25 V at code 15), where the band's top should be.
The base, the unit segment and the cross-coupled pair are not resized from these figures yet; the rows they break stand in `signoff/pending`.

## Code table too short for the slow codes at ss_cold

The code table holds each code for 60 ns, enough for 8 settled periods at 200 MHz after the 5 ns skip.
At ss_cold and VCONT 0.6 V codes 0 to 14 run at 118 to 227 MHz with equal periods, but only 4 to 7 settled periods fall in their windows, so the search and tuning benches read them as having no steady clock; at ss_hot the same holds for codes 0 to 6, at 134 to 216 MHz (search bench, `signoff sim`), and the band, KVCO, start-up, swing and settling rows are not judged there (early measurement above).
The hold was not lengthened. In the redesigned ring every code runs above 200 MHz at VCONT 0.6 V except code 0 at ss_cold, which is neither visited nor landed on there, so no row depends on it.

## Search ended on a too-small timestep at ss_hot

In the clean-clone CI run of commit 1c0e26b, the ss_hot search stopped at 672 ns with "timestep too small" at the trim driver's inverted bit 3, when the first code edge from the logic arrived, so trim_accuracy had no value at ss_hot.
The same deck run by hand to 760 ns with the kit's spinit stopped at the same point, and also with 500 ps dac_bridge edges or with rshunt 1e15; it ran through with d_cosim's output delay at 100 ps instead of 10 ps, with reltol 1e-4, or with Gear integration.
Gear was tried first: on the tt code table it agrees with the trapezoidal rule within 0.06 % at every code (the code-table deck by hand, schematic), and it carried the whole ss_hot search to its end (code 1111, VALID low, 381.9 MHz after DONE over 28 periods, 23.6 %; `signoff sim signoff/cavot.toml search --corner ss_hot`, schematic).
But it made the ff_cold search deck 28 % slower (804 s against 627 s, by hand), and the clean-clone CI run of commit 9183c7e took 30 min 56 s.
The logic's output delay in the search deck is now 100 ps, with the trapezoidal rule. Why 10 ps fails is not known: the runs show only that the deck fails with the 10 ps delay and the trapezoidal rule together, and runs through when either is changed.
With it the whole ss_hot search ran to its end: code 1111, VALID low, 382.0 MHz after DONE over 28 periods, 23.6 % off (`signoff sim signoff/cavot.toml search --corner ss_hot`, schematic).

## The trim lost a third of its reach to the segments' channel capacitance

At tt the sixteen codes of the first cut spanned 372 to 671 MHz (1.80), where the loads' conductance spans 2.74.
Reckoned from the netlist, the four segments of a load at L 1 um hold 10.5 um2 of gate, about 90 fF in triode, against a node of about 170 fF at code 0, so the node grew by half from code 0 to code 15 and 2.74 / 1.5 leaves 1.8.
The loads are now 0.45 um fingers at L 0.35 um, 2.4 um2 of segment gate in all, and the channel of the segments adds under a tenth of the node.
In the redesigned cell the codes at tt span 257 to 800 MHz with a node of varactors and 320 to 753 MHz with the MOS capacitor (tuning bench, `signoff sim`, schematic); what is left of the loss is the conductance floor, which acts as a fixed part of the base (see below).

## A fixed tail met a load conductance spread of 25 in one code

At ss_cold the load's conductance at VCONT 1.0 V is 6 uS a micron against 71 at 0.6 V and 152 at 0.2 V (operating point, Vsd 0.1 V, L 0.35 um), so with a fixed tail the swing of one code changes 25-fold over the span, and across codes and corners the cell meets both a gain below what four stages need and a swing far above the loads' overdrive.
The redesign was reached in these steps, each a code run at the five corners unless stated:
- Loads at L 0.35 um, no MIM, 200 fF plain node capacitor, tail 200 uA, first-cut floor: no clock at ff_cold code 1000 at 0.6 V (gain below 1.41), rail-to-rail relaxation at 1.0 V at every corner.
- Tail 300 uA, input pair w 30 to 40 um, floor of half the tail: f(0.6 V) at code 1000 is 932.8 MHz at ff_cold and 337.0 MHz at ss_cold, a spread of 2.77, under the device floor of 3.95; relaxation remains at ss_cold near 1.0 V.
- A low-threshold cross-coupled pair of 1, 2 and 4 um at L 0.35 um: no figure moved by more than 2 %, because the outputs sit within a few hundred millivolts of VDD and the pair stays off.
- No floor, with a diode-connected low-threshold PMOS clamp on each output: the tuning curve turned back up near 1.0 V at ss_cold (201 MHz at 0.8 V, 388 MHz at 1.0 V, code 15), a jump that a PLL cannot use.
- Floor and clamp together: smooth and monotonic at every corner and code, bottom of the swing at least 0.54 V above VSS at ss_cold 1.0 V; spread 2.81 at code 1000.
The floor PMOS sits in triode near VDD, so it is a fixed conductance of about the base's, which keeps the swing at ss_cold bounded and costs tuning range at the fast corners (f(0.2 V) / f(0.6 V) of 1.17 to 1.26 at ff code 0).

## Varactor node capacitance, tried twice and not kept

With the varactor's gate on the output and its well at 1.2 V from an ideal source (code run, 12 devices w 5 um l 0.5 um a side), f(0.6 V) at code 1000 was 658.4 MHz at ff_cold and 592.9 MHz at ss_cold, a spread of 1.11, but the capacitance falls as the swing grows, and f(1.0 V) at ss_cold stayed at 398 to 412 MHz at every code, above the 350 MHz that band_bottom allows. It was dropped for that, before a well bias was built.
With the gate on VDD and the well on the output, the capacitance grows with the drop below VDD, which steepens both ends of the tuning curve: f(0.2 V) / f(0.6 V) at code 1000 rose from 1.35 to 1.40 at tt and from 1.25 to 1.28 at ff_cold, and the spread fell from 2.67 to 2.45 (code runs with the redesigned converter and 79 fF of estimated wiring, 7 devices a side).
It was not kept, for three reasons found once it was in the benches and the layout:
- ngspice stopped the ss_cold code table and the tt enable step on "out of range for cosh" in the varactor model's charge expression while finding the operating point (tuning and search benches, `signoff sim`, schematic);
- Magic's full rules flag every kit-drawn varactor under licon.16 ("All taps must be contacted"), a kit varactor with default parameters alone included, so the drawn ring cannot pass DRC;
- the varactor wells added about 35 fF of junction capacitance to each ring node (114 fF of extracted wiring against 79 fF).
The node capacitance is an NMOS capacitor in inversion (w 5 um l 2.5 um) with the drawn ring's wiring.

## Transient step of the code table

The code table's transients ran at a 10 ps step. On the redesigned circuit at tt (extracted ring, the tuning bench's code table by `signoff sim` on a copy with the step at 20 ps) every code's frequency moved by at most 0.05 % (703.95 to 703.60 MHz at code 15, 309.60 to 309.56 MHz at code 0), inside the 0.2 % a step may cost, so the code table now runs at 20 ps.
The other transients were measured in the same way, each at tt on the extracted ring with `signoff sim` on a copy of the bench:
- the search at 20 ps against 10 ps: the same code (0111) and VALID, the frequency after DONE 514.56 against 514.69 MHz (0.025 %) and the untrimmed frequency 0.03 % apart, so the search runs at 20 ps (error_pct moved from 2.938 to 2.911 %, which is the same 0.13 MHz seen as a distance from 500 MHz);
- the quadrature phase runs at 10 ps against 5 ps, two seeds: the I-to-Q delay moved by at most 0.04 ps (0.006 deg) and the frequency by 0.01 %, so they run at 10 ps;
- the VCONT sweep at 20 ps against 10 ps: band edges and KVCO within 0.06 %, but the smallest swing fell from 103.1 to 102.2 % (the outputs' overshoot is cut) and the gate settling changed, so the sweep keeps 10 ps;
- the enable steps keep 10 ps; no longer step was measured for them.

## Planted circuit fault lost its reach once the ring was drawn

The planted circuit fault was a patch to spice/cavot_ring.sp that fed stage 4 back uncrossed. Once the main configuration simulates the extracted ring, that patch changes only the schematic that LVS compares, not the netlist that the benches simulate, so it could no longer move function_typical.
A patch to spice/cavot_vco.sp that connects the segment gate lines to the ring in reverse order (G3 to the one-unit segments), a bus drawn from the wrong end, was tried first and is not caught: the search still lands at 514.7 MHz at tt, because the reversed code table is still monotonic enough for the search.
The planted circuit fault is now a patch to spice/cavot_vco.sp that puts both inputs of the OUT_I converter on OUT2P, so OUT_I stays at 0 V and function_typical fails.

## Search logic missed a START that rose during its reset

Moving START from 200 to 60 ns, to begin the search sooner, left DONE low at ff_cold (search bench, `signoff sim`, extracted ring): the logic's START synchroniser is held at ones until its reset is released at the reference edge at 80 ns, so a START already high by then gives no rising edge.
START now rises at 120 ns, after the first edge at which the synchroniser samples it low, and the search begins at 176 ns, 64 ns sooner than with START at 200 ns.

## CI time over its budget with the drawn ring

The clean-clone CI run of the first drawn ring took 51 min 32 s and 286 CPU-minutes on 8 cores, against 30 minutes and 180 CPU-minutes.
Single benches at tt (extracted ring, `signoff sim`, with other runs sharing the machine) showed where it went: the search bench 18.3 minutes (22.9 CPU-minutes), the tuning bench 11.7 minutes (14.4 CPU-minutes, 8.7 of them in one 1155 ns sweep), and the quadrature bench 2.4 CPU-minutes without mismatch (three 56 ns runs at 5 ps to bring VCONT to 500 MHz), about 73 CPU-minutes over 30 seeds.
The planted circuit fault reran the tt search to its end, 14.5 minutes, though the fault stops OUT_I at every code.
These changes were made:
- ngspice's KLU solver: on 200 ns of the search deck the same waveforms within 7 uV, in 69.5 s against 83.1 s;
- the steps of the search and the quadrature runs, as measured above;
- the tuning bench's sweep as two transients side by side, first as 0.2 to 0.6 V and 0.65 to 1.0 V, the upper one led in by 30 ns at 0.6 V so that the ring has started and the step from 0.6 V is timed: band edges unchanged to 0.01 MHz, KVCO ratio 1.7017 against 1.7023, smallest swing 103.13 against 103.12 %, 6.8 minutes for the bench;
- then the halves balanced as 0.2 to 0.7 V and 0.75 to 1.0 V, with the upper lead-in at 0.7 V, and the points from 0.75 V held 75 ns instead of 110 ns (55 ns after the skip and the glide is 8 periods at 150 MHz): at ss_cold, where the long holds came from, band edges 804.18 and 191.35 MHz against 804.2 and 191.4, KVCO ratio 1.787 against 1.79, start-up 9.56 ns, smallest swing 105.14 against 105.1 %, gate settling 4.53 against 4.58 ns, 5.2 minutes and 9.8 CPU-minutes for the bench;
- the quadrature phase runs settle for 20 ns before their 12 periods, not 30 ns, which moved the phase by at most 0.003 deg on the same two seeds;
- the quadrature bench aims VCONT from one 75 ns transient at 0.55, 0.65 and 0.75 V at 20 ps before its phase runs, and hit 500.1 and 500.3 MHz with its first phase run on two seeds;
- the search bench stops its d_cosim transient as soon as the code table shows no OUT_I edge at any code, which is all the planted circuit fault needs;
- `make all` redraws the ring only when its script is newer than the drawing.
The clean-clone CI run of commit 26c0e6c then took 36 min 57 s and 227 CPU-minutes, still over budget. signoff ran the five tuning jobs and three search jobs first, one a core, while each ran up to three ngspice processes, so the load stood near 14 on 8 cores and the tuning jobs took 14.6 to 21.9 minutes; the search jobs at ff_cold and ff_hot began only after 14.6 and 15.0 minutes and ended the spec group at 35 minutes. The planted circuit fault took 1.8 minutes, down from 14.5. The run of commit abd91e2, after a tidy-up of the bench code, took 37 min 1 s and 230 CPU-minutes with the same figures.
In the split sweep the gate settling at tt read 0.55 ns where the single transient read 0.01 ns: the segment gate lags VCONT by up to 2.01 mV in the 0.95 to 1.0 V step, right at the 2 mV band of the measurement, so the figure flips between the first time point and the end of the lag. Both are far inside the 5 ns row.

## CI time left no room for the model, the logic bench and the flow

The clean-clone run of commit ae19d06 took 33 min 52 s and 204 CPU-minutes on 8 cores, and 108 min 41 s held to 2 cores, 11 minutes inside CI's limit before the model, the logic bench and the flow are added.
Over a third of it went to the two sixteen-code tables that every corner simulated, once in each bench, and a quarter to the five d_cosim searches.
Single runs at tt on the extracted ring (`signoff sim`) gave 11 min 35 s and 15.0 CPU-minutes for the search bench, 11.4 minutes of them in its d_cosim transient.
These changes were made, each measured on the extracted ring:
- The search and tuning benches simulate only the codes that the search can visit or land on. A code is queued as soon as the codes before it are read, each as a 60 ns transient from enable. At tt that is 1000, 0100, 0110 and 0101, and at ss_cold 1000, 1100, 1110 and 1111; a ring with no clock still needs all sixteen. `max_step_pct` now covers the neighbouring codes that the search visits, 6.60 % at tt, where the sixteen codes gave 9.10 % at codes that the search at tt does not reach.
- The swing of `function_span` and `visited_swing` is read between the settled high and low levels, each the median of the samples on its side of VDD/2, so it depends neither on the step nor on the outputs' overshoot: 99.99 % at tt where the peaks gave 103.5 %.
- The VCONT sweep runs at 20 ps instead of 10 ps. Against 10 ps, f(0.2 V) moved from 673.27 to 672.94 MHz at tt and from 878.14 to 877.46 MHz at ss_cold, f(1.0 V) by at most 0.01 %, the KVCO ratio by at most 0.1 %, start-up and supply current by at most 0.01 %, and the smallest swing by 0.03 %.
- The search deck and the code transients use ngspice's device bypass. In single runs it took a fifth off the search deck (8 min 57 s instead of 11 min 34 s at tt), and the clean-clone CI runs of commits df8aef9 and 8e3a837, which differ only in it, took 21 min 48 s and 131 CPU-minutes with it and 33 min 27 s and 191 CPU-minutes without, because a crowded machine slows most the device evaluations that bypass skips. With bypass, gmin stepping gave the ff_cold search deck a false operating point (OUT_I at 0.90 V and VCO_TAP at 0.96 V before EN), which the search bench caught in the run of df8aef9. With gmin stepping off, source stepping (and at ss_cold, where it fails, ngspice's transient operating point) gives the operating point found without bypass at every corner, within 0.12 mV on OUT_I, VCO_TAP and TRIM0. The sweeps, enable steps, gate steps and quadrature runs keep without bypass, because it moved the start-up time at tt by 0.8 %, and with the 20 ps step f(1.0 V) at ss_cold by 0.3 % and the KVCO ratio by 0.4 %. It moved the code transients' frequencies by at most 0.13 % (ff_cold).
- With any XSPICE device in a deck, ngspice cuts trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"), and that set most of the search deck's extra time points. Over its first 300 ns, the tt deck took 21,295 time points and rejected 3,299, against 15,140 and 2 with `set xtrtol=7`, the trtol of every other deck, and the ff_cold deck 28,244 and 6,535 against 17,017 and 957. The search deck now sets it. Against the search without bypass at trtol 1, bypass alone moved the untrimmed frequency at ff_cold by 0.24 %, over what a setting may cost, while bypass with xtrtol 7 moved every frequency by at most 0.094 % (tt: 508.33 against 508.16 MHz after DONE, ff_cold: 488.27 against 487.81 MHz, same codes and VALID), and the tt search took 6 min 52 s with three other runs on the machine.
- The tuning bench times the segment gates beside the code transients and starts each code's enable steps as soon as that code's sweep is read. It runs at most two ngspice processes and the search bench three. One process a tuning job and two a search job were tried (commit 11e1aba) and made the run slower, 35 min 18 s (with single runs of the search bench sharing the machine for its last 10 minutes), because the tuning jobs took 9.5 to 14.5 minutes and the ff searches, which signoff starts only when tuning jobs end, started later. With the codes cut and the sweep at 20 ps, the tuning bench took 3 min 18 s and 6.1 CPU-minutes at tt (with at most three processes), against 4 min 34 s and 8.7 CPU-minutes with the sweep at 10 ps.
A 40 ps step for the search was tried first and took 11 min 48 s against 11 min 34 s at 20 ps, because the step bound did not set its time points. Over the first 300 ns of the deck, ngspice took 21,295 time points and rejected 3,299, against 15,137 and 2 for the same deck without its XSPICE parts, and a deck with only RST_N and START on the bridge still had 2,701 rejections. The bridge's delays and hysteresis, itl4 and `.options trtol` changed nothing, which led to the trtol override above.

The clean-clone CI run of commit 742d39f then took 24 min 37 s and 155 CPU-minutes on 8 cores, with the same search codes and VALID as the run of ae19d06, the band edges within 0.07 % and the trim errors within 0.1 points of it; the swings, now read from settled levels, and the largest code steps, now over the visited codes, are not comparable. Its search jobs took 9.7 to 14.9 minutes and its tuning jobs 9.9 to 14.5, and in the run of commit 3d7bfb8, with the same figures, 8.5 to 12.7 and 8.0 to 12.0 (21 min 37 s and 135 CPU-minutes in all), so a job under 10 minutes is still not met: signoff starts the five tuning jobs and three search jobs together, one a core, while each runs up to three ngspice processes, and the two ff searches only when tuning jobs end.

## Ring too slow at the ss corners once drawn

With the drawn ring (about 79 fF of wiring a node), code 15 reached only 444.6 MHz at ss_cold and 437.4 MHz at ss_hot at VCONT 0.6 V, 11.1 and 12.5 % below 500 MHz, while tt ran its codes from 309.6 to 703.6 MHz and ff_cold landed on code 0001 at 0.97 %.
The fast end had room, so the node capacitance was cut.
On the schematic ring at code 1000 and VCONT 0.6 V, with 120 fF a node standing in for wiring and converter input, the NMOS capacitors at 2.0 um instead of 2.5 um raised the frequency by 6.8 % at tt, 7.2 % at ss_hot, 7.7 % at ss_cold and 6.6 % at ff_cold, and at 1.8 um by 9.8, 10.3, 11.1 and 9.5 %.
At 1.8 um the drawn ring passes DRC and LVS (`signoff run signoff/cavot_ring.toml`), and the tuning bench's code tables (`signoff sim signoff/cavot.toml tuning`, extracted ring) give 346.0 to 769.1 MHz at tt (landing on 0101 at 508.1 MHz), 481.6 MHz at code 15 at ss_hot (3.7 % low) and 487.7 MHz at code 0 at ff_cold (2.5 % low), with the converter before its core was doubled.
In the clean-clone CI run of commit 26c0e6c, with the 400 uA converter core, the trim error is 1.63 % at tt, 1.24 % at ss_cold, 3.67 % at ss_hot, 2.45 % at ff_cold and 3.97 % at ff_hot, so trim_accuracy is met at every corner.
At ff_cold the landing code is now 0000, which enables no segment, so the tuning bench no longer had a gate to time there. The segment gates are now timed in a transient of their own at code 1111, where each gate line follows VCONT as it does at any code that enables it.

## Bit-0 segment gate slower than 5 ns at ss_cold

The sweep used to time only the highest enabled gate, which at code 1111 is G3 (4.58 ns at ss_cold).
The gate transient of its own, which times every gate, found G0 taking 5.21 ns and G1 5.04 ns to come within 2 mV of VCONT after the step to 0.95 V at ss_cold (`signoff run signoff/cavot.toml`, tuning bench), above the 5 ns of gate_settle: near VCONT 1.0 V at 1.62 V and -40 C the pass NMOS is nearly off, and the 0.75 um pass PMOS carries the gate alone.
The gate transient was rerun by hand on the same netlists with the pass PMOS at 0.5 um (worst 3.76 ns), at 0.6 um (4.49 ns) and with the G0 and G1 PMOS widened at 0.75 um (4.61 ns, now G3).
The leakage of the deselected gates into VCONT at code 0000, ff and 85 C, VCONT 0.2 V (operating point of the driver alone) is 0.17 uA at 0.75 um, 0.38 uA at 0.6 um and 0.87 uA at 0.5 um.
The pass PMOS is now 0.6 um long.
The crossing case at ss, 1.62 V and -40 C with resistors and capacitors low gave 5.36 ns with the 0.75 um device (tuning bench through a scratch configuration); its gate transient rerun by hand with the 0.6 um device gives 4.51 ns.

## Model law of the load alone missed ss_cold by 4 to 6 %

The first frequency law made the frequency a function of the load conductance alone, the code's units times one unit's conductance at VCONT, with the unit's conductance an exponential of VCONT or a power of its gate overdrive.
Fitted to ring block sweeps at VCONT 0.2, 0.5, 0.7 and 1.0 V (scratch runs through `signoff sim`, extracted ring), it met tt within 0.5 to 1.2 % at 0.6 V but missed ss_cold by 4.2 to 5.9 % and ff_cold by up to 4.3 %, for every form of the ring's response that was tried (a saturating power, a power joined smoothly to a floor, a linear conductance with a fixed floor, and a swing set by square-law loads and a diode clamp).
At ss_cold the loads leave triode between 0.5 and 0.7 V and the clamp takes over, so a cubic through each code's own points still missed 0.6 V by up to 9.8 %.
The law now joins the ring's response to a clamp floor that moves slowly with VCONT, and the fit takes every code at 0.55 V and codes 0, 5, 10 and 15 also at 0.65, 1.0 and 0.2 V.
With 0.55 and 0.65 V for every code, the clean-clone CI run of commit dd8caba gave 0.29 % at tt, 1.46 % at ss_cold, 0.41 % at ss_hot, 1.03 % at ff_cold and 0.33 % at ff_hot.

## Ring block sweeps read rings near their stop as stopped

At ff_cold the codes from 1011 up stop at VCONT 0.2 to 0.55 V, where the loads are strongest, and a ring that stops stays balanced in a transient with no noise, so a sweep that starts at 0.2 V never restarts at the later levels.
The sweep now starts at 0.55 V from EN, as the macro does, and takes the strongest load last.
A level was first called stopped below 10 % of VDD of differential swing, which dropped codes 1011 to 1101 at 0.55 V, where the ring runs steadily with 0.11 to 0.18 V; the fit then extrapolated to the whole circuit's 1129.5 MHz at code 1110 and missed it by 3.1 % (`signoff sim`, ff_cold).
A level is now stopped below 2 % of VDD; a stopped ring keeps 1 to 3 mV.

## Model bench over its share of CI

With every code swept at four levels for fixed times set by the slowest code at ss_cold, one model job took 5 to 6 minutes and 12 to 15 CPU-minutes beside two others (`signoff sim`, ss_hot, ff_cold, ff_hot), which with the planted model fault would have added about 75 CPU-minutes to CI.
A 40 ps step moved fit points by up to 0.31 % against 20 ps (ff_cold, code 1000), over what a step may cost, and was not taken.
The whole circuit now runs first, and each code's sweep holds its levels for the settling time and nine periods at the least frequency that code can have there, read from its frequency at 0.6 V. Only codes 0, 5, 10 and 15 also take 1.0 and 0.2 V.
A job then took 2.9 to 3.4 minutes and 7.2 to 8.4 CPU-minutes beside two others (tt, ss_cold, ff_cold), and the planted model fault runs at tt alone through the row model_typical.
In the clean-clone CI run of commit dd8caba the five model jobs still took 7.4 to 8.0 minutes each, and the run 31 min 37 s and 214 CPU-minutes, over both of CI's limits.
Refitting that run's points with the codes other than 0, 5, 10 and 15 at 0.55 V alone moved the model error at 0.6 V to at most 1.75 % (ss_cold), so those codes now take that level alone, a third fewer fit transients.
The whole circuit's runs at 0.6 V now go in three chains (codes 0 to 5, 6 to 10 and 11 to 15), and each run after a chain's first is held for 25 ns and nine periods at the frequency of the code below it, which runs slower, instead of 60 ns; a run that shows no clock in that time is run again for 60 ns. At tt the frequencies moved by at most 0.024 % against 60 ns runs, and the job took 1 min 55 s and 4.8 CPU-minutes alone on the machine, against 2 min 14 s and 6.1 with one level and 60 ns runs (`signoff sim`).
In the clean-clone CI run of commit 0629444 the model jobs took 4.9 to 5.6 minutes and the run 25 min 4 s and 174 CPU-minutes, within CI's limits; the model error at 0.6 V was 0.23 % at tt, 1.77 % at ss_cold, 0.52 % at ss_hot, 0.92 % at ff_cold and 0.44 % at ff_hot.
A second clean-clone run, of commit 34a8699, whose changes moved no figure, took 26 min 49 s and 185.5 CPU-minutes, over the 180 of CI: every job ran 5 to 10 % longer.
The quadrature probe then lost its third level (0.75 V): at all 30 seeds 500 MHz lay between the first two, which alone set the aim, so the phase runs did not change (the nominal tt sample gave the same 0.0013 and -0.1447 degrees with two levels and with three), and each sample saved a third of its probe.
The run of commit bc4c045 took 24 min 47 s and 168 CPU-minutes with every figure as before.
The run of commit 956ed73, whose tuning bench also saves OUT2P and reads the clamp current through a DC table of the clamp device, took 27 min 3 s and 183.3 CPU-minutes with every figure as before, over the 180 of CI, and the run of 58ccc29, whose benches differ only in how the sweep halves are paired and walked, 24 min 50 s and 168.6 CPU-minutes with the same figures (signoff/pending, ci_time).

## Search logic missed setup in the flow

The stock flow on sky130hd (flow bench) gave -0.880 ns of setup slack at ss_n40C_1v60 with VCO_CLK at 1.4 ns.
The gate latch on VCO_CLK opened on its falling edge and needed 0.91 ns inside the 0.7 ns low phase (-0.611 ns at ss_100C_1v60, -0.212 ns at ff_n40C_1v95 at 0.65 ns), and the binary divide-by-4 (dfrtp_1, xor2, dfrtp_1) needed about 1.79 ns against 1.4 ns.
On copies of the RTL, a Johnson divide-by-4 cleared the divider, and the kit's integrated clock gate left -0.129 ns from 0.28 ns of skew between the enable flop and the gate.
The divide-by-4 is now a two-flop Johnson count on VCO_CLK itself with no clock gate: 0.109 ns of setup slack at ss_n40C_1v60 and 0.099 ns of hold at ff_n40C_1v95, with no violation. After DONE the window count holds because the synchronised window stays low, and the two divider flops keep toggling.

## Flow bench stopped under make test

In the clean-clone CI run of commit dd8caba the flow bench stopped in the floorplan with "No rule to make target 2_1_floorplan.sdc", and the three logic flow rows had no figure, while the same bench through `signoff sim` had passed.
`make test` starts signoff from a recipe of `make -j2`, and the -j2 in MAKEFLAGS reached the flow's own make through signoff and the bench, which then ran the stock flow's steps in parallel out of order.
The bench now clears MAKEFLAGS and runs the flow with `make -j1`; with MAKEFLAGS set to -j2 it gave 0.109 ns of setup slack, 0.099 ns of hold slack and no violation (`signoff sim`).

## Floors switched with the segments, tried and not kept

To keep the loads' tuning ratio at the fast corners, the fixed floor and the low-threshold clamp were replaced by a floor beside each segment, switched with it on new gate lines F0 to F3 (the trim driver's inverted bits), with loads at L 0.65 um and a 16-unit base, a 56 um input pair, a 5 um by 1.45 um node capacitor and a standard-threshold diode clamp of 8 um at L 0.15 um (commit 1dfcde4, drawn and extracted, DRC and LVS clean).
"Block run" below means a transient of the ring with its bias and trim driver, the converters replaced by copies of their input stage and 73 fF (later 100 fF) of estimated wiring on each node, EN rising at VCONT 1.0 V before VCONT steps to 0.6 and 0.2 V, outside CI.
The tuning bench of that commit on the extracted whole circuit (`signoff run signoff/cavot.toml`, stopped after the tuning jobs) gave:

| corner | landing code | f(0.2 V), MHz | f(1.0 V), MHz | f(0.2 V)/f(0.6 V) | f(1.0 V)/f(0.6 V) | KVCO max/min | start-up |
|---|---|---|---|---|---|---|---|
| tt | 0110 | 689.8 | 264.6 | 1.346 | 0.516 | 1.94 | 10.17 ns |
| ss_cold | 1110 (1111 not read) | 759.8 | 322.7 | 1.524 | 0.647 | 2.17 | not read |
| ss_hot | 1111 | 640.5 | 313.9 | 1.352 | 0.663 | 1.14 | 20.59 ns |
| ff_cold | 0000 | 724.9 | 190.6 | 1.393 | 0.366 | 3.06 | not read |
| ff_hot | 0010 | 639.7 | 316.9 | 1.271 | 0.630 | 1.81 | 10.90 ns |

So band_bottom was met at every corner and band_top at ff_cold, but band_top missed at tt and ss_hot, start-up at ss_hot (enable at VCONT 0.2 V, where every floor and load is on and the pair's gain is least) and the KVCO ratio at ff_cold, rows the drawn cell meets.
The segment gate G0 also settled in 5.0 ns at ss_cold, at its limit, with the loads' longer gates.
The drawn cell was kept. What the redesign met on the way is below.

### Common-mode latch at VCONT 1.0 V

With floors alone, tt codes 0000 to 0101, ff_cold 0000 and 0001 and every ss_cold code swung rail to rail in common mode with no differential clock from an enable step at VCONT 1.0 V (block runs), because the loads near threshold and the few floors on could not carry half the tail.
A standard-threshold cross-coupled pair of 2 and 4 um changed nothing, and a saturated floor on PBIAS (2.8 um, L 2 um) cut f(0.2 V)/f(0.6 V) at tt code 0101 from 1.46 to 1.41 and cured nothing.
An NMOS diode from VDD (4 um, L 0.15 um, floor removed) became a load of its own: tt code 0000 ran at 622 MHz at 1.0 V with OUT2P between 0.78 and 1.0 V and 192 uA in the clamp, and stopped at 0.6 V.
A standard-threshold PMOS diode of 8 um at L 0.15 um held every landing code; at L 0.35 and 0.25 um ff_cold code 0000 still latched.

### The floors cost the typical corner its tuning ratio

In block runs at tt the loads alone (a 22-unit base, no floors) gave f(0.2 V)/f(0.6 V) of 1.63 near 390 MHz, and the ring with floors 1.40 at code 0101.
At full gate drive a low-threshold floor spreads over the corners only about 1.5 times less than the loads at VCONT 0.6 V, so the floors that bring ss_hot to 460 MHz at code 1111 are also worth about 1.3 load units each at tt, and they are all on at ss_hot's landing code.
Floor lengths of 0.65 to 1.05 um, load lengths of 0.5 to 0.8 um, a tail of 3.15 or 3.5 units and an input pair of 56 or 80 um moved the ratio at tt code 0101 only between 1.397 and 1.436 (block runs), and the whole circuit gave less than the block runs (1.346 at code 0110).

### Tail of 3.5 units steepened the band's bottom at ff_cold

With the tail at 3.5 units, ff_cold code 0000 gave a KVCO ratio of 3.37 (tuning bench on a scratch configuration with the ring's schematic and 73 fF of estimated wiring a node); near VCONT 0.85 V its loads dropped 0.53 V against 0.68 V of overdrive and ran short of current.
At 3.15 units the same run gave 2.87, and the drawn redesign 3.06.

### Code 1000 did not start at ff_hot

With the loads at L 0.5 um and a 5 um by 3.55 um node capacitor, ff_hot had no clock at codes 1000 to 1111 at VCONT 0.6 V from an enable step, so every one of them became a possible landing code (tuning bench, scratch configuration); in block runs ff_hot code 1000 ran when started at 1.0 V and stepped to 0.6 V, but not from an enable step at 0.6 V.
The pair's gm was about 1.4 times the load there, where a four-stage ring needs 1.41.
A 56 um pair (at 40 um ff_cold code 1000 stopped too) with loads at L 0.65 um and a 1.45 um capacitor, about a quarter less capacitance and conductance for the same frequency, started it at 724.2 MHz (extracted whole circuit, one transient a code through `signoff sim`).
Loads at 0.7 and 0.8 um with no capacitor went too far: ss_cold code 1000 latched at 0.6 V (block runs).

### Drawn node capacitance

The redrawn ring carried about 105 fF of extracted capacitance on each output against 78 fF for the drawn cell, most of it metal inside the larger pair and the longer load rows, about 12 fF from the floors.
The node capacitor was sized on the extracted whole circuit: at 0.85 um ff_cold code 0000 ran at 567.8 MHz, over the 540 MHz the trim needs; at 1.35 um tt code 0110 ran at 518.6 MHz, which the search can read as too fast and land on 0101 (484.7 MHz, about 670 MHz at 0.2 V); 1.45 um gave 520.7 and 512.3 MHz.
At 0.85 um the capacitors met the metal4 of the ENB and NGATE lines (met4.2, four places) and had to move right of them.

## CI held to 2 cores ran past CI's limit

The clean clone of commit cd565fa, held to 2 cores by `taskset -c 0,1` on an 8-core machine, took 176 min 50 s and 352.0 CPU-minutes, with the same figures as the 8-core runs, against 100 minutes and the 120 at which CI stops a run.
Its jobs took 15.3 to 23.6 minutes for each search, 21.5 to 27.4 for each tuning, 9.0 to 19.0 for each model fit, 22.7 for the 30 quadrature samples and 13.8 for the planted faults.
The cause of its CPU time, 2.1 times the 168.6 CPU-minutes of the 8-core run of 58ccc29 on the same benches, was not analysed.
No fix has been made yet, and the miss stands in `signoff/pending` (ci_time).
