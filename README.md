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

Every figure below is from the schematic (estimated wire loads, junction areas on every device); nothing is drawn or extracted yet.
Each names the run that made it, all on 2026-12-25.

| row of the specification | limit | tt | run |
|---|---|---|---|
| trim error at VCONT 0.6 V (worst of the search and every landing code) | at most 8 % | 5.86 % (search lands on code 5, VALID high) | `signoff sim signoff/cavot.toml search --corner tt` |
| search alone, after DONE | | 1.98 %, 509.9 MHz over 38 periods | same run |
| untrimmed (code 1000) | reported | +14.3 % | same run |
| band top, f at VCONT 0.2 V, worst landing code | at least 700 MHz | 753.9 MHz (codes 5 and 6) | `signoff sim signoff/cavot.toml tuning --corner tt` |
| band bottom, f at VCONT 1.0 V | at most 350 MHz | 139.8 MHz | same run |
| KVCO max/min over 350 to 700 MHz | at most 3.0 | 2.62 | same run |
| supply current at 700 MHz | at most 5 mA | 2.12 mA | same run |
| start-up at the band edges | at most 20 ns | 6.56 ns | same run |
| output swing over VCONT 0.2 to 1.0 V | at least 90 % of VDD | 101.9 % | same run |
| segment gate settling after a 50 mV VCONT step | at most 5 ns (own row) | 2.09 ns | same run |
| stretch: KVCO max/min | at most 2.0 | 2.62, missed | same run |
| stretch: upper frequency | at least 1 GHz | 753.9 MHz, missed | same run |

The search bench at every corner, from the `signoff run signoff/cavot.toml` of the clean-clone CI run of commit d500d98 (schematic), shows how far the first cut is from the specification there:

| corner | code after the search | VALID | f after DONE | error | untrimmed (code 1000) |
|---|---|---|---|---|---|
| tt | 0101 | 1 | 509.9 MHz | 5.86 % | +14.3 % |
| ss_cold | 0000 | 0 | fewer than 20 periods | not measured | -73.0 % |
| ss_hot | 1111 | 0 | 382.0 MHz | 23.6 % | -46.9 % |
| ff_cold | 0000 | 0 | 724.4 MHz | 44.9 % | +102.9 % |
| ff_hot | 0000 | 1 | 547.4 MHz | 9.49 % | +54.1 % |

The untrimmed spread is far above the 2.8 the trim can cover, and at ss_cold every code runs in a slow relaxation mode at VCONT 0.6 V.
The same run gave a quadrature error of 1.18 to 14.9 degrees over the 30 fixed-seed samples at tt, against 4 allowed.
`signoff/pending` lists every row that is not met, with its best figure, and `doc/failures.md` the measurements behind them.

## Use

The production procedure holds VCONT at 0.6 V, runs the search in ngspice with the RTL through d_cosim, and reads the code and VALID from the pins:

```
make trim                 # typical corner
make trim CORNER=ss_cold  # any corner of signoff/cavot.limits.toml
```

VALID rises with DONE only when the check count at the final code lies within 29 to 35, which passes about 437 to 563 MHz.
It flags a failed search (a dead ring, or a part beyond either end of the code range), not the +-8 % that trim_accuracy holds.
A dead ring reads as too fast (a count below 12), so its search ends at 0000 with VALID low.

The checks of every landing run with:

```
make test
```

It runs the tests of the measurement code, the search logic's testbench and the d_cosim smoke deck, then the block testbenches alongside `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`.
Each deck outside signoff runs in its own folder under `build/`, with the kit's spinit as `.spiceinit` and the kit taken from `$PDK_ROOT`.
On this machine (8 cores) `.ci/run` took 26 min 32 s (163 CPU-minutes, user and system) in a clean-clone run of commit d500d98 with an empty HOME; it ended SIGNOFF OPEN, with exit 0.
`make sweep CORNER=tt` prints frequency and KVCO against VCONT for every code at one corner; it takes more than an hour on one core.

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is on the pending list.
It also needs ngspice 45 with its d_cosim code model, Icarus Verilog 13, tclsh 8.6 and the SKY130 kit under `$PDK_ROOT`.
`.ci/run` installs tclsh and make from Debian's packages where they are missing.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: cavot_delay_cell, cavot_ring, cavot_bias, cavot_d2s, cavot_trim_driver and the top cavot_vco |
| `rtl/` | cavot_trim, the search logic, and its d_cosim wrapper |
| `tcl/` | measure.tcl (waveform measurements) and bench.tcl (the decks the benches share) |
| `benches/` | the search, tuning, quadrature and sweep benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | measurement tests, the logic testbench, block testbenches and planted faults |
| `doc/` | the design review and the design failures |
