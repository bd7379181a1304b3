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

The ring is drawn (`layout/cavot_ring.tcl`) and every figure below comes from the whole circuit with the extracted ring (capacitance only) and the other blocks as schematics with junction areas and estimated wire loads.
All come from the `signoff run signoff/cavot.toml` inside the clean-clone CI run of commit 618131f on 2026-12-25.

| row of the specification | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| trim error at VCONT 0.6 V (worst of search and landing codes) | at most 8 % | 2.94 % | 11.1 %, missed | 12.5 %, missed | 0.97 % | 0.72 % |
| code after the search, VALID | | 0111, 1 | 1111, 1 | 1111, 0 | 0001, 1 | 0011, 1 |
| untrimmed, code 1000 | reported | +8.1 % | -40.0 % | -33.8 % | +61.5 % | +32.7 % |
| largest step between codes (max_step_pct) | reported | 9.35 % | 7.70 % | 4.94 % | 13.05 % | 8.88 % |
| band top, f at VCONT 0.2 V | at least 700 MHz | 685.3, missed | 804.2 | 660.4, missed | 607.4, missed | 597.6, missed |
| band bottom, f at VCONT 1.0 V | at most 350 MHz | 297.2 | 191.4 | 230.6 | 326.3 | 388.8, missed |
| KVCO max/min over 350 to 700 MHz | at most 3.0 | 1.70 | 1.79 | 1.39 | 2.29 | 1.50 |
| start-up at the band edges | at most 20 ns | 7.52 ns | 9.56 ns | 12.54 ns | 5.14 ns | 6.85 ns |
| output swing over VCONT 0.2 to 1.0 V | at least 90 % | 103.1 % | 105.1 % | 103.9 % | 102.4 % | 101.9 % |
| OUT_I swing at every visited code (own row) | at least 90 % | 102.5 % | 104.1 % | 103.3 % | 101.8 % | 101.3 % |
| segment gate settling (own row) | at most 5 ns | 0.01 ns | 4.58 ns | 3.43 ns | 0.01 ns | 0.01 ns |
| supply current at 700 MHz | at most 5 mA | 3.57 mA | | | | |
| quadrature, worst of 30 seeds | at most 4 deg | 4.10 deg, missed | | | | |
| stretch: KVCO max/min | at most 2.0 | 1.70 | | | | |
| stretch: upper frequency | at least 1 GHz | 685.3 MHz, missed | | | | |

A gate settling figure of 0.01 ns means that the enabled segment gate follows the VCONT node within 2 mV from the first time point of the step on.
The untrimmed spread at code 1000, ff_cold over ss_cold, is 807.5 / 299.8 MHz = 2.69, below the load device's own floor of 3.95.
The ring alone, extracted, holds its stage-2 to stage-4 skew within 0.92 ps at every corner (`signoff run signoff/cavot_ring.toml`, ring_skew, at most 3 ps), and the drawn ring passes DRC and LVS.
The quadrature sigma over the 30 seeds is 2.09 degrees from rising edges and 1.63 from falling edges, against the 1.25 of the stretch rows.
Between the corners, an estimate from the code tables and not a simulation: a part between ss_hot and ff_hot whose code table lies between theirs lands within the same window as those two, but a part slower than ss_hot at code 15 (437 MHz) cannot reach 460 MHz, so every part slower than about 460/437 = 1.05 times ss_hot lands more than 8 % low, as both ss corners do.

`signoff/pending` lists every row that is not met, with its best figure and its attempts, and `doc/failures.md` the measurements behind them.
A schematic column beside these figures was not run for the committed netlists: the ring was drawn while the cell was still changing, and the only schematic runs of the redesigned cell (`doc/failures.md`) used earlier converters or node capacitances.

### Crossing runs

Outside CI, the tuning bench (the shortest bench of the whole circuit) and the ring's own deck ran once at the crossings of process, supply, temperature and passives, on commit 891554d with the extracted ring: the first two by `signoff sim signoff/cavot.toml tuning --corner ss_cold --at vdd=1.98` and `--corner ff_hot --at vdd=1.62`, the others through scratch configurations outside `signoff/`.
The trim error is the worst over the landing codes, read from the bench's code table at VCONT 0.6 V.
The trim driver's pass PMOS was still 0.75 um long in these runs.

| case | landing codes | trim error | f(0.2 V), MHz | f(1.0 V), MHz | KVCO max/min | start-up | smallest swing | gate settling | ring skew (ring deck) |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.98 V, -40 C | 0011, 0100 | 6.0 % | 626.7, missed | 261.8 | 3.70, missed | 4.9 ns | 103.6 % | 0.01 ns | 0.10 ps |
| ff, 1.62 V, 85 C | 0110, 0111 | 5.9 % | 668.6, missed | 363.2, missed | 1.38 | 8.7 ns | 103.0 % | 2.01 ns | 0.06 ps |
| sf, 1.8 V, 27 C | 1000, 1001 | 6.2 % | 708.8 | 249.4 | 2.44 | 5.8 ns | 103.2 % | 0.01 ns | 0.26 ps |
| fs, 1.8 V, 27 C | 0011, 0100 | 5.6 % | 629.1, missed | 380.8, missed | 1.26 | 6.6 ns | 103.5 % | 0.01 ns | 0.03 ps |
| ss, 1.62 V, -40 C, passives low | 1111 | 0.8 % | 883.0 | 215.1 | 1.59 | 8.9 ns | 105.1 % | 5.36 ns, missed | 0.84 ps |
| ff, 1.98 V, -40 C, passives high | 0000 | 2.9 % | 593.9, missed | 338.7 | 2.05 | 4.9 ns | 102.6 % | 0.01 ns | 0.02 ps |

The ring starts, runs and trims within 8 % in every case.
The band misses are those of the locked corners (see `signoff/pending`).
Two are new: KVCO max/min of 3.70 at ss, 1.98 V and -40 C, where the curve flattens above 600 MHz, and gate settling of 5.36 ns at ss with low passives, measured before the pass PMOS was shortened to 0.6 um (4.49 ns at ss_cold after the change). Both stand in `signoff/pending`.

## Use

The production procedure holds VCONT at 0.6 V, runs the search in ngspice with the RTL through d_cosim, and reads the code and VALID from the pins:

```
make trim                 # typical corner
make trim CORNER=ss_cold  # any corner of signoff/cavot.limits.toml
```

VALID rises with DONE only when the check count at the final code lies within 29 to 35, where one count is 15.625 MHz (VCO/4 over the 256 ns window).
The count reads one of the two whole numbers around its true value, depending on the ring's phase against the window.
As a result, VALID is high at every phase from 453.1 to 546.9 MHz, high or low depending on the phase from 437.5 to 453.1 MHz and from 546.9 to 562.5 MHz, and low below 437.5 MHz and above 562.5 MHz.
It flags a failed search (a dead ring, or a part beyond either end of the code range), not the +-8 % that trim_accuracy holds.
A dead ring reads as too fast (a count below 12), so its search ends at 0000 with VALID low.

The checks of every landing run with:

```
make test
```

It runs the tests of the measurement code, the search logic's testbench and the d_cosim smoke deck, then the block testbenches alongside `signoff run` on every configuration in `signoff/` (the configurations side by side, each log printed whole when all have ended), then prints `signoff/pending`.
Each deck outside signoff runs in its own folder under `build/`, with the kit's spinit as `.spiceinit` and the kit taken from `$PDK_ROOT`.
On this machine (8 cores) `.ci/run` took 51 min 32 s (286 CPU-minutes, user and system) in a clean-clone run of commit 618131f with an empty HOME; it ended SIGNOFF OPEN for cavot and SIGNOFF PASS for cavot_ring, with exit 0. That is over the 30 minutes and 180 CPU-minutes that CI aims at; the planted circuit fault alone reruns the tt search for 14.5 minutes after the spec rows.
`make sweep CORNER=tt` prints frequency and KVCO against VCONT for every code at one corner, running the codes' transients side by side (`JOBS`, one a core by default; `CODES` limits the codes), and writes the table to its run folder.
`make plots CORNER=tt` draws that table as `doc/plots/tuning_curve.png` with gnuplot (Debian's gnuplot-nox, which CI does not need).
`make layout` draws the ring with Magic into `build/layout`; `make all` and `make test` draw it first when the drawing is missing or older than its script, because the main configuration simulates the extracted ring.

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is on the pending list.
It also needs ngspice 45 with its d_cosim code model, Icarus Verilog 13, Magic 8.3, tclsh 8.6 and the SKY130 kit under `$PDK_ROOT`.
`.ci/run` installs tclsh and make from Debian's packages where they are missing.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: cavot_delay_cell, cavot_ring, cavot_bias, cavot_d2s, cavot_trim_driver and the top cavot_vco |
| `rtl/` | cavot_trim, the search logic, and its d_cosim wrapper |
| `tcl/` | measure.tcl (waveform measurements), bench.tcl (the decks the benches share) and jobs.tcl (ngspice runs side by side) |
| `benches/` | the search, tuning, quadrature and sweep benches, the ring's skew deck and the converter's offset deck |
| `layout/` | cavot_ring.tcl, the Magic script that draws the ring, and the picture of it with its generator |
| `signoff/` | the configurations (the whole circuit and the drawn ring), the locked limits and the pending list |
| `tests/` | measurement tests, the logic testbench, block testbenches and planted faults |
| `doc/` | the design review, the design failures and the plots with their generators |
