# Design failures

Each failure below was met while designing Cavot, with its cause and the fix that was taken.
Figures name the run that showed them. "Ring run" means a transient of cavot_ring and cavot_bias alone with ideal segment-gate levels, outside CI.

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
This is not fixed yet. Sizing alone cannot close it, because the swing the converter budget asks for is larger than the loads' overdrive at ss_cold; the rows it breaks stand in `signoff/pending`.

## Quadrature error under mismatch

Over 30 fixed seeds at tt, code 1000 and VCONT set to 500 MHz, the phase error was 1.18 to 14.9 degrees (quadrature bench, schematic).
Rising and falling edges err in opposite directions, which is the signature of an offset against slow edges rather than of unequal stage delays.
This is not fixed yet and stands in `signoff/pending`.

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
Not fixed yet: a longer hold at every code adds about a third to every code table in CI. The clock is steady; the rows that are not judged stand in `signoff/pending` with this reason.

## Search ended on a too-small timestep at ss_hot

In the clean-clone CI run of commit 1c0e26b, the ss_hot search stopped at 672 ns with "timestep too small" at the trim driver's inverted bit 3, when the first code edge from the logic arrived, so trim_accuracy had no value at ss_hot.
The same deck run by hand to 760 ns with the kit's spinit stopped at the same point, and also with 500 ps dac_bridge edges or with rshunt 1e15; it ran through with d_cosim's output delay at 100 ps instead of 10 ps, with reltol 1e-4, or with Gear integration.
Gear was tried first: on the tt code table it agrees with the trapezoidal rule within 0.06 % at every code (the code-table deck by hand, schematic), and it carried the whole ss_hot search to its end (code 1111, VALID low, 381.9 MHz after DONE over 28 periods, 23.6 %; `signoff sim signoff/cavot.toml search --corner ss_hot`, schematic).
But it made the ff_cold search deck 28 % slower (804 s against 627 s, by hand), and the clean-clone CI run of commit 9183c7e took 30 min 56 s.
The logic's output delay in the search deck is now 100 ps, with the trapezoidal rule. Why 10 ps fails is not known: the runs show only that the deck fails with the 10 ps delay and the trapezoidal rule together, and runs through when either is changed.
With it the whole ss_hot search ran to its end: code 1111, VALID low, 382.0 MHz after DONE over 28 periods, 23.6 % off (`signoff sim signoff/cavot.toml search --corner ss_hot`, schematic).
