# Cavot

Cavot is a hard-macro VCO for the clock PLL of an image sensor, on SKY130 at 1.8 V.
A four-stage differential ring turns the control voltage VCONT into two quadrature CMOS clocks, OUT_I and OUT_Q.
Each delay cell has PMOS voltage-controlled-resistor loads whose size a 4-bit trim code selects.
At power-up a search logic counts the ring against a 256 ns reference window and sets the code so that VCONT = 0.6 V gives 500 MHz at the part's own process, supply and temperature.
After that, VCONT belongs to the PLL loop.

```
 IREF --> [ bias ] --NBIAS, NCAS, PBIAS--+
                                          v
 VCONT --> [ trim driver ] --G[3:0]--> [ ring: cell 1 > cell 2 > cell 3 > cell 4 > (crossed) ]
              ^ TRIM[3:0]                        | stage 2                 | stage 4
              |                               [ d2s ] -- OUT_I         [ d2s ] -- OUT_Q
 [ cavot_trim ] <-- VCO_TAP <-- [ tap buffer ] <-+        [ twin buffer, unloaded ] <-+
   ^ CLK_REF, RST_N, START;  DONE, VALID out
```

## Results

The datasheet (`doc/datasheet.md`) gives every row at every corner with its limit and its extracted, schematic and model figures, the main curves, and what is not met; the table below matches it.
The ring is drawn (`layout/cavot_ring.tcl`). Each cell of the table gives the figure of the whole circuit with the extracted ring (capacitance only) and, in parentheses, the same with the ring's schematic; the other blocks are schematics with junction areas and estimated wire loads in both.
The extracted figures come from the `signoff run signoff/cavot.toml` inside the clean-clone CI run of commit 0629444 on 2026-12-26; the runs of commits 742d39f, 3d7bfb8 and dd8caba before it and of 34a8699, bc4c045, 956ed73, 58ccc29 and cd565fa (on 2 cores) after it gave the same figures to the printed digits.
The schematic figures come from `signoff sim signoff/cavot.toml search tuning quadrature --schematic` on commit 891554d, whose netlists differ from 742d39f only in the trim driver's pass PMOS (0.75 um there, 0.6 um now), which moves the segment gate settling and nothing else by more than the leakage of a few tenths of a microampere into VCONT.
The benches changed between the two runs. In the extracted column the swing is read between the settled high and low levels and the largest step covers the neighbouring codes that the search visits, while the schematic column gives the swing from peak to peak and the largest step over all sixteen codes; the extracted run also used a 20 ps sweep, and device bypass in the search and code decks (`doc/failures.md`).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| trim error at VCONT 0.6 V | at most 8 % | 1.69 % (5.87 %) | 1.16 % (0.59 %) | 3.62 % (5.65 %) | 2.35 % (34.25 %) | 3.93 % (21.66 %) |
| code after the search |  | 0101 (0001) | 1111 (1000) | 1111 (0111) | 0000 (0000) | 0010 (0000) |
| codes the search can land on |  | 0101 | 1111 | 1111 | 0000 | 0001, 0010 |
| VALID |  | 1 (1) | 1 (1) | 1 (1) | 1 (0) | 1 (0) |
| untrimmed, code 1000 | reported | +19.1 % (+64.5 %) | -32.3 % (+0.6 %) | -26.4 % (+5.7 %) | +77.0 % (+140.1 %) | +45.2 % (+98.5 %) |
| largest step between codes | reported | 6.60 % (8.72 %) | 4.05 % (9.01 %) | 3.28 % (5.13 %) | 12.70 % (12.40 %) | 7.82 % (8.57 %) |
| band top, f at VCONT 0.2 V | at least 700 MHz | 672.9 MHz (617.7 MHz) | 877.5 MHz (955.1 MHz) | 719.9 MHz (741.8 MHz) | 597.1 MHz (817.0 MHz) | 559.3 MHz (698.4 MHz) |
| band bottom, f at VCONT 1.0 V | at most 350 MHz | 313.0 MHz (402.3 MHz) | 214.5 MHz (310.3 MHz) | 257.6 MHz (354.7 MHz) | 339.8 MHz (473.6 MHz) | 408.9 MHz (508.0 MHz) |
| KVCO max/min over 350 to 700 MHz | at most 3.0 | 1.63 (2.83) | 1.59 (4.36) | 1.39 (4.18) | 2.04 (1.31) | 1.46 (1.39) |
| start-up at the band edges | at most 20 ns | 6.07 ns (6.54 ns) | 8.94 ns (5.85 ns) | 10.42 ns (5.27 ns) | 4.85 ns (5.46 ns) | 5.38 ns (4.10 ns) |
| output swing over VCONT 0.2 to 1.0 V | at least 90 % | 99.99 % (103.4 %) | 99.79 % (105.4 %) | 99.91 % (104.1 %) | 100.00 % (102.6 %) | 99.99 % (102.2 %) |
| OUT_I swing at every visited code | at least 90 % | 99.99 % (102.7 %) | 99.99 % (104.2 %) | 99.99 % (103.4 %) | 99.99 % (102.3 %) | 99.99 % (102.0 %) |
| segment gate settling | at most 5 ns | 0.01 ns (0.01 ns) | 4.49 ns (4.21 ns) | 2.88 ns (3.06 ns) | 0.01 ns (0.01 ns) | 0.01 ns (0.01 ns) |
| supply current at 700 MHz | at most 5 mA (tt) | 4.51 mA (4.47 mA) | 4.31 mA (4.29 mA) | 4.34 mA (4.24 mA) | 4.62 mA (4.65 mA) | 4.71 mA (4.71 mA) |
| quadrature, worst of 30 seeds | at most 4 deg | 3.92 deg (3.52 deg) | | | | |
| quadrature sigma, rising / falling | stretch, at most 1.25 deg | 1.97 / 1.66 deg (1.45 / 1.24 deg) | | | | |
| model against the whole circuit at 0.6 V, worst code | at most 3 % | 0.23 % | 1.77 % | 0.52 % | 0.92 % | 0.44 % |
| search logic: failed checks, unknown outputs after reset | 0, 0 | 0, 0 (Icarus, no analog corner) | | | | |
| routed search logic: setup slack, hold slack, violations | at least 0 ns, at least 0 ns, 0 | 0.109 ns, 0.099 ns, 0 (OpenROAD flow, timed at its own Liberty corners) | | | | |

The schematic ring carries none of the extracted ring's wiring (about 79 fF a node), so it runs 30 to 60 % faster: its codes are too fast for the trim at the ff corners (code 0000 at 34 and 22 % above 500 MHz, VALID low), and the node capacitance was set on the extracted ring.
The band top misses at tt (row band_top), and at ff_cold and ff_hot (row band_top_fast, which the locked limits hold as out of reach with its records), and the band bottom misses at ff_hot. All of them stand in `signoff/pending` with their attempts, and every other row is met at every corner on the extracted ring.
The tuning bench also prints what the ring keeps of its loads' tuning at each landing code, and the current of the swing clamp at the worst in-band sweep point (run of 956ed73, extracted ring):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| landing code | 0101 | 1111 | 1111 | 0000 | 0001, 0010 |
| f(0.2 V)/f(0.6 V) | 1.324 | 1.776 | 1.494 | 1.224 | 1.165, 1.175 |
| the load device alone, I(0.2 V)/I(0.6 V) | 1.68 | 2.45 | 1.91 | 1.46 | 1.43 |
| f(1.0 V)/f(0.6 V) | 0.616 | 0.434 | 0.535 | 0.697 | 0.807, 0.790 |
| the load device alone, I(1.0 V)/I(0.6 V) | 0.39 | 0.09 | 0.30 | 0.47 | 0.55 |
| clamp current in band, at most | 6.94 uA | 0.03 uA | 3.05 uA | 8.03 uA | 17.56, 14.25 uA |

The device's ratios are the drain current of one low-threshold load (W 4.5 um, L 0.35 um) with 0.2 V across it, from the architecture (What sets the band).
A cell with a floor beside each segment, switched with it, and a standard-threshold clamp was drawn and run (commit 1dfcde4): it kept more of the loads' ratio at the fast corners and met band_bottom everywhere, but lost band_top at ss_hot, start-up at ss_hot and the KVCO ratio at ff_cold, so the drawn cell stays (`doc/failures.md`, rows 23 to 29 of `doc/design_review.rst`).
At ff_hot code 0010 runs at 517.9 MHz, within a count's width of the too-fast threshold, so the search can also land on 0001 (480.3 MHz); the trim error there is the worse of the two.
The untrimmed spread at code 1000, ff_cold over ss_cold, is 885.3 / 338.5 MHz = 2.62, below the load device's own floor of 3.95.
The quadrature error's sigma over the 30 seeds is 1.97 degrees from rising edges and 1.66 from falling edges, against the 1.25 of the stretch rows; the worst seed (3.92 degrees, sample 25) leaves 0.08 degrees of margin.
The ring alone, extracted, holds its stage-2 to stage-4 skew to 0.10 ps at tt, 0.84 at ss_cold, 0.20 at ss_hot, 0.02 at ff_cold and 0.05 at ff_hot against 3 ps (`signoff run signoff/cavot_ring.toml` in the CI run of 742d39f, ring_skew), and the drawn ring passes DRC and LVS.
Between the corners, an estimate from the simulated codes and not a simulation: ss_hot reaches 481.9 MHz at code 1111 and ff_cold runs 488.3 MHz at code 0000, so a part up to 481.9 / 460 = 1.05 times slower than ss_hot, or up to 540 / 488.3 = 1.11 times faster than ff_cold, still lands within 8 %, provided its code steps stay within the 12.1 % that the search's window allows (the largest measured step is 12.7 %, between codes 0000 and 0001 at ff_cold, where code 0000 lands).

### Crossing runs

Outside CI, the tuning bench (the shortest bench of the whole circuit) ran once at the crossings of process, supply, temperature and passives in the table below, on commit a7430c5 with the extracted ring: the first two by `signoff sim signoff/cavot.toml tuning --corner ss_cold --at vdd=1.98` and `--corner ff_hot --at vdd=1.62`, the others through a scratch configuration outside `signoff/` that adds the corners sf, fs, ss_cold with low passives and ff_cold with high passives.
The crossing at ss, 1.98 V and 85 C, with high passives, was run too, once, on commit 0a7aa75 with the same drawn ring, by `signoff sim signoff/cavot.toml tuning --corner ss_hot --at vdd=1.98`.
The trim error is the worst over the landing codes, read from the bench's code table at VCONT 0.6 V, and the ratios and the clamp current are the bench's own figures, the worst over the landing codes.
The ring's own skew deck last ran at these crossings on commit 891554d, whose ring is the same; it was not run at ss, 1.98 V and 85 C.

| case | landing codes | trim error | f(0.2 V), MHz | f(1.0 V), MHz | f(0.2 V)/f(0.6 V) | f(1.0 V)/f(0.6 V) | clamp in band | KVCO max/min | start-up | smallest swing | gate settling | ring skew (ring deck) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.98 V, -40 C | 0011, 0100 | 6.15 % | 626.4, missed | 261.8 | 1.267 | 0.515 | 0.34 uA | 3.71, missed | 4.92 ns | 99.99 % | 0.01 ns | 0.10 ps |
| ss, 1.98 V, 85 C | 0110, 0111 | 5.41 % | 614.5, missed | 351.4, missed | 1.227 | 0.673 | 5.19 uA | 2.05 | 7.78 ns | 99.99 % | 0.01 ns | not run |
| ff, 1.62 V, 85 C | 0110, 0111 | 5.88 % | 668.2, missed | 363.2, missed | 1.319 | 0.701 | 21.2 uA | 1.38 | 8.65 ns | 99.98 % | 1.26 ns | 0.06 ps |
| sf, 1.8 V, 27 C | 1000 | 0.99 % | 708.5 | 246.3 | 1.403 | 0.488 | 0.73 uA | 2.44 | 5.78 ns | 99.99 % | 0.01 ns | 0.26 ps |
| fs, 1.8 V, 27 C | 0011, 0100 | 5.71 % | 628.8, missed | 380.7, missed | 1.264 | 0.737 | 15.3 uA | 1.26 | 6.56 ns | 99.99 % | 0.01 ns | 0.03 ps |
| ss, 1.62 V, -40 C, passives low | 1111 | 0.67 % | 882.3 | 215.1 | 1.778 | 0.433 | 0.03 uA | 1.59 | 8.94 ns | 99.74 % | 4.51 ns | 0.84 ps |
| ff, 1.98 V, -40 C, passives high | 0000 | 2.83 % | 593.7, missed | 338.7 | 1.223 | 0.698 | 8.5 uA | 2.05 | 4.86 ns | 99.99 % | 0.01 ns | 0.02 ps |

Against the run of 891554d, whose trim driver had a 0.75 um pass PMOS, the band edges moved by at most 0.7 MHz, except at sf, which now lands on 1000 alone (f(1.0 V) 246.3 against 249.4 MHz), and the gate settling fell from 5.36 to 4.51 ns at ss with low passives and from 2.01 to 1.26 ns at ff, 1.62 V and 85 C.
The swing is now read between the settled levels, not from peak to peak (`doc/failures.md`).

## Use

The production procedure holds VCONT at 0.6 V, runs the search in ngspice with the RTL through d_cosim, and reads the code and VALID from the pins:

```
make trim                 # typical corner
make trim CORNER=ss_cold  # any corner of signoff/cavot.limits.toml
```

`make trim` runs the search deck alone through `signoff sim benches/trim.toml trim` (the ring extracted by Magic, the other blocks schematic) as one ngspice process, and ends with one line, for example:

```
trim tt: code 0101, VALID 1 (check count within 29 to 35, about 437 to 563 MHz: the search did not fail; not a +-8 % screen), 508.3 MHz after DONE
```

That run took 6 min 48 s at tt on this machine, with other simulations running beside it.
A corner that is not in `signoff/cavot.limits.toml`, or a search whose DONE never rises, ends with a one-line error and a non-zero exit.
The run folder is `build/signoff/trim.sim.trim`, so run one corner at a time.

VALID rises with DONE only when the check count at the final code lies within 29 to 35, where one count is 15.625 MHz (VCO/4 over the 256 ns window).
The count reads one of the two whole numbers around its true value, depending on the ring's phase against the window.
As a result, VALID is high at every phase from 453.1 to 546.9 MHz, high or low depending on the phase from 437.5 to 453.1 MHz and from 546.9 to 562.5 MHz, and low below 437.5 MHz and above 562.5 MHz.
It flags a failed search (a dead ring, or a part beyond either end of the code range), not the +-8 % that trim_accuracy holds.
A dead ring reads as too fast (a count below 12), so its search ends at 0000 with VALID low.

The checks of every landing run with:

```
make test
```

It runs the tests of the measurement and fit code and the d_cosim smoke deck, then the block testbenches alongside `signoff run` on every configuration in `signoff/` (the configurations side by side, each log printed whole when all have ended), then prints `signoff/pending`.
Inside signoff, the search logic's testbench runs as the bench `logic` (`benches/logic.tcl`, Icarus), the stock OpenROAD flow as the bench `flow` (`benches/flow.tcl`), and the model against the whole circuit as the bench `model` (`benches/model.tcl`).
Each deck outside signoff runs in its own folder under `build/`, with the kit's spinit as `.spiceinit` and the kit taken from `$PDK_ROOT`.
On this machine (8 cores) `.ci/run` took 24 min 50 s and 168.6 CPU-minutes (166.6 user and 2.1 system) in a clean clone of commit 58ccc29 with nothing beside it and an empty HOME, and ended SIGNOFF OPEN for cavot and SIGNOFF PASS for cavot_ring, with exit 0.
The clean clone of commit 956ed73, with the same benches and figures, took 27 min 3 s and 183.3 CPU-minutes, over the 180 of CI, and that of bc4c045 24 min 47 s and 168 CPU-minutes.
The same benches vary from run to run by up to 9 %: commit 0629444 took 25 min 4 s and 174 CPU-minutes, and commit 34a8699, whose changes moved no figure, 26 min 49 s and 185.5 CPU-minutes, over the 180 of CI, before the quadrature probe lost its unused third level (`doc/failures.md`).
Earlier runs took 21 min 37 s and 135 CPU-minutes (commit 3d7bfb8, before the model, the logic bench and the flow were in signoff), 31 min 37 s and 214 CPU-minutes (commit dd8caba, with a heavier model bench) and 33 min 52 s and 204 CPU-minutes (commit ae19d06, before the benches were cut).
The search and tuning benches simulate only the codes that the search can visit or land on, and the search deck runs with device bypass and the usual trtol of 7, which ngspice would otherwise cut to 1 for its XSPICE devices.
signoff runs one job a core while each bench runs up to three ngspice processes, so the jobs took longer than alone: in the run of bc4c045 the search jobs took 10.7 to 13.4 minutes, the tuning jobs 8.4 to 11.8, the model jobs 4.5 to 5.0, the flow bench 3.4, the quadrature samples 0.5 to 1.0 minutes, and the planted faults then took 2.7 minutes. A job under 10 minutes is therefore not met, and stands in `signoff/pending`. In the run of 58ccc29 the search jobs took 10.5 to 13.4 minutes, the tuning jobs 9.1 to 11.8, the model jobs 4.6 to 5.4, the flow bench 3.6 and the planted faults 2.2.
A clean clone of commit cd565fa, held to 2 cores by `taskset -c 0,1` with an empty HOME on the same 8-core machine, took 176 min 50 s and 352.0 CPU-minutes (348.6 user and 3.4 system), with the figures of the table above, and ended SIGNOFF OPEN for cavot and SIGNOFF PASS for cavot_ring, with exit 0.
That is over the 100 minutes a 2-core run must hold and over the 120 at which CI stops a run, so CI on a 2-core machine is not met, and it stands in `signoff/pending` (ci_time).
Its CPU time is 2.1 times that of the 8-core run of 58ccc29; why was not analysed. Its jobs took: search 15.3 to 23.6 minutes, tuning 21.5 to 27.4, model 9.0 to 19.0, the 30 quadrature samples 22.7 in all, the flow bench 2.4 and the planted faults 13.8.
`make sweep CORNER=tt` prints frequency and KVCO against VCONT for every code at one corner, running the codes' transients side by side (`JOBS`, one a core by default; `CODES` limits the codes). Each code's rows appear as soon as its sweep is read, the table is kept in `build/signoff/sweep.sim.sweep/spec/sweep/CORNER/sweep_table.txt`, whose path is printed at the start and at the end, and the run ends with the number of codes swept (`codes_swept`).
`make plots CORNER=tt` draws that table as `doc/plots/tuning_curve.png` with gnuplot (Debian's gnuplot-nox, which CI does not need).
`make bias CORNER=tt` runs the bias loop deck (closed-loop response and step of the bias lines, `benches/bias_loop.sp`) at one corner, outside CI.
`make datasheet-plots RUN=build/signoff/cavot RUN_NAME="..."` redraws the datasheet's plots and `doc/plots/model_figures.txt` from the folder of a `signoff run signoff/cavot.toml` (gnuplot needed).
`make layout` draws the ring with Magic into `build/layout`; `make all` and `make test` draw it first when the drawing is missing or older than its script, because the main configuration simulates the extracted ring.

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is on the pending list.
It also needs ngspice 45 with its d_cosim code model and OSDI loader, Icarus Verilog 13, OpenVAF, Magic 8.3, tclsh 8.6 and the SKY130 kit under `$PDK_ROOT`.
The flow bench needs OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys (read_slang built in), OpenROAD and OpenSTA.
The datasheet's plots are drawn with gnuplot (Debian's gnuplot-nox), which CI does not need.
`.ci/run` installs tclsh and make from Debian's packages where they are missing.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: cavot_delay_cell, cavot_ring, cavot_bias, cavot_d2s, cavot_trim_driver and the top cavot_vco |
| `rtl/` | cavot_trim, the search logic, and its d_cosim wrapper |
| `model/` | cavot_vco.va, the Verilog-A model of the macro, which `make` compiles with OpenVAF into `build/cavot_vco.osdi` |
| `flow/` | the OpenROAD flow settings of the search logic, its constraints, the timing repair after the clock tree, and the timing and antenna scripts of the flow bench |
| `tcl/` | measure.tcl (waveform measurements), bench.tcl (the decks the benches share), model.tcl (the ring block, the frequency law and its fit) and jobs.tcl (ngspice runs side by side) |
| `benches/` | the search, tuning, quadrature, model, logic, flow, trim and sweep benches, the ring's skew deck, the converter's offset deck and the bias loop deck |
| `layout/` | cavot_ring.tcl, the Magic script that draws the ring, and the picture of it with its generator |
| `signoff/` | the configurations (the whole circuit and the drawn ring), the locked limits and the pending list |
| `tests/` | measurement and fit tests, the logic testbench, block testbenches and planted faults |
| `doc/` | the datasheet, the design review, the design failures and the plots with their generators |
