Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan, and again for the cases below.
Each finding has a failing case, the fix taken, and the test or run that shows it.
A run named here is a bench of ``signoff/cavot.toml`` unless it says otherwise.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Only 40 ns of settled OUT_I after DONE, so no landing below about 500 MHz gave a figure.
     - high
     - The search bench runs 60 ns past DONE and measures 20 periods.
     - ``search`` prints ``periods``. With fewer than 20 it prints no ``error_pct``, and the row fails.
   * - 2
     - At ss_cold near VCONT 1.0 V the loads are below threshold, so a cell can latch and the ring stop.
     - high
     - The cross-coupled pair is small enough that the tail always overturns it, and a PMOS current floor of 40% of the tail on each output keeps the outputs from collapsing. At ss_cold the loads leave triode between 0.5 and 0.7 V at the landing code 1111, which the model's clamp term follows (row 31); the curve stays monotonic and the swing full over 0.2 to 1.0 V.
     - ``tuning`` sweeps to 1.0 V at every corner and prints ``min_swing_pct`` over the whole span.
   * - 3
     - The untrimmed spread is near 3, not 2, and the extremes are ss_cold and ff_hot.
     - high
     - Low-threshold loads and the centred search threshold. The spread is measured before the trim is sized.
     - ``tuning`` at ss_cold and ff_hot, recorded in ``doc/failures.md``. ``search`` prints ``untrimmed_pct`` at every corner.
   * - 4
     - The tuning-shape budget did not close, and the cross-coupled pair pulls the two ends apart.
     - high
     - Budgets restated as f(0.2 V) >= 1.53 f(0.6 V) and f(1.0 V) <= 0.65 f(0.6 V); pair and load length chosen from a measurement at both ends.
     - The same two ``tuning`` runs, which print f at 0.2, 0.6 and 1.0 V for every landing code.
   * - 5
     - The band rows were judged at one code, while the search can land on its neighbour.
     - medium
     - The tuning bench finds every code the search can land on, from each code's measured frequency, and reports the worst.
     - ``tuning`` prints the landing codes it judged.
   * - 6
     - DONE rises on a dead or out-of-range ring.
     - medium
     - A check count at the final code sets VALID only within 29 to 35.
     - ``tests/logic/cavot_trim_tb.sv`` cases with a stopped VCO, one too slow at 1111 and one too fast at 0000, each ending with VALID low.
   * - 7
     - OUT_I carried the logic's input load and OUT_Q did not.
     - medium
     - VCO_CLK comes from OUT_I through a tap buffer, and OUT_Q has an identical unloaded buffer.
     - ``quadrature`` and every other bench load VCO_TAP with a kit clock buffer and 5 fF, and both outputs with 20 fF and a clkbuf_4.
   * - 8
     - With EN low the converter outputs rested at mid-rail.
     - medium
     - EN holds both converter outputs low.
     - ``search`` checks that VCO_TAP is low before EN rises and fails otherwise.
   * - 9
     - One 1.25 ns divider clock failed at the slow library and missed the fast ring.
     - medium
     - VCO_CLK is timed at 1.6 ns at both ss libraries and 0.8 ns at ff_n40C_1v95; the ring must stay below 625 MHz at ss and 1.25 GHz at ff during a search.
     - ``tuning`` prints ``visited_max_mhz``. The flow bench times the routed logic at 1.4 ns at both ss libraries and 0.65 ns at ff_n40C_1v95 (rows logic_setup, logic_hold and logic_route).
   * - 10
     - The model and quadrature benches cost several times the search bench in CI.
     - medium
     - One transient a code with VCONT stepped; frequencies over 8 settled periods; quadrature samples at a fixed code with no search.
     - ``.ci/run`` prints its wall time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - At ss_cold with VCONT near 0.9 V, standard-threshold selectors are off, so segment gates follow VCONT only by leakage.
     - high
     - The selectors' transmission gates are low-threshold devices.
     - ``tuning`` prints ``gate_settle_ns``, the slowest settling of an enabled segment gate after each 50 mV step of the sweep, held to 5 ns by the row ``gate_settle``.
   * - 12
     - At fast corners the first code can run above the converter's reach, and lost edges read as slow.
     - high
     - A count below 12 is taken as too fast.
     - ``tests/logic/cavot_trim_tb.sv`` has a VCO that loses edges above 800 MHz. ``tuning`` prints ``visited_max_mhz``, and the project's own row visited_swing holds the swing at every code the search visits.
   * - 13
     - The trim-accuracy row tests one window phase, so a landing outside 8% can pass.
     - high
     - ``search.error_pct`` is the worst of the d_cosim result and the 0.6 V error of every code the search can land on.
     - ``search`` prints both ``search_error_pct`` and ``error_pct``.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - The untrimmed spread at code 1000 is 7.5, where the load device alone sets 3.95 to 4.47 and the trim covers 3.30.
     - high
     - The cell was redesigned: loads at L 0.35 um, no MIM on the ring nodes (an NMOS capacitor in inversion and the drawn ring's wiring instead), a wider input pair and a larger tail. A varactor node capacitance was tried in both orientations and not kept (doc/failures.md).
     - ``search`` prints ``untrimmed_pct`` and ``max_step_pct`` at every corner; the README states the spread and the between-corner estimate.
   * - 15
     - The sixteen codes span 1.80 at tt where the load conductance spans 2.74, and ff codes 10 to 15 give no clock.
     - high
     - Cause found by calculation: the segments' channel at L 1 um added half the node capacitance by code 15. The segments are now 0.45 um fingers at L 0.35 um. What remains of the loss is the conductance floor, a fixed part of the base.
     - The codes that ``search`` and ``tuning`` simulate at every corner, which are every code the search can visit or land on; ``make sweep`` runs all sixteen at any corner, outside CI.
   * - 16
     - A fixed tail cannot suit the ss_cold 350 MHz point and ff_cold at code 1000.
     - high
     - Tail of 3.15 units, a conductance floor that bounds the swing at ss_cold, a diode clamp that keeps the ring out of its rail-to-rail mode near VCONT 1.0 V, and a converter preamp that toggles on 20 mV.
     - The project's own row visited_swing, from ``tuning`` at every corner.
   * - 17
     - ff_cold at code 1000 runs above the 1.25 GHz that the flow was to time.
     - medium
     - The flow bench times VCO_CLK at 0.65 ns at ff and 1.4 ns at ss, with the divide-by-4 on VCO_CLK itself and no clock gate.
     - ``tuning`` prints ``visited_max_mhz``.
   * - 18
     - The quadrature budget left nothing for the ring, and the converter mirrors set opposite rising and falling errors.
     - high
     - The converter has a standard-threshold preamp with resistor loads and a core at 400 uA with 9 um PMOS mirrors: 5.05 mV rising and 4.83 mV falling of input-referred sigma over 30 seeds (the converter's offset deck), against 30 mV at first. The 2.5 mV budget is not met, because the preamp pair alone gives 2.6 mV; the quadrature row is met with 3.92 degrees at the worst seed.
     - ``quadrature``, 30 fixed seeds at tt, with the stretch rows quadrature_rise_sigma and quadrature_fall_sigma.
   * - 19
     - VALID passes about 437 to 563 MHz, not the +-8 % of trim_accuracy.
     - medium
     - The README describes VALID as a failed-search flag and gives its window. The logic testbench has cases at both edges of it.
     - ``tests/logic/cavot_trim_tb.sv``: 445 and 555 MHz read VALID low at half the window phases and are listed misses; 425, 455, 545 and 580 MHz pass.
   * - 20
     - ss_cold at 135 MHz at code 1000 counts below 12 and is walked down to 0000.
     - medium
     - The redesigned ring keeps ss_cold far above 250 MHz at code 1000.
     - Code 1000 at ss_cold, the first code that ``search`` simulates there.
   * - 21
     - Two long jobs set CI's wall time.
     - medium
     - The search and tuning benches simulate only the codes the search can visit or land on, each queued once the codes before it are read; the sweep runs at 20 ps with the swing read from settled levels; the search deck runs with device bypass and a trtol of 7, which ngspice otherwise cuts to 1 for XSPICE devices; every deck uses KLU, and each setting was chosen by measurement (doc/failures.md). With the model, the logic bench and the flow in signoff, the clean-clone run of commit bc4c045 took 24 min 47 s and 168 CPU-minutes (174 and 185.5 in two runs before it, 33 min 52 s and 204 for ae19d06 without them). Its search and tuning jobs still took 8.4 to 13.4 minutes, because signoff runs one job a core and each bench runs up to three ngspice processes; that stands in signoff/pending. With the tuning bench's clamp current added, the clean-clone runs of 956ed73 and 58ccc29 took 27 min 3 s and 183.3 CPU-minutes (over the 180 of CI) and 24 min 50 s and 168.6 CPU-minutes, so the run-to-run spread, up to 9 %, stands there too.
     - ``.ci/run`` prints its wall time, and the README records it.
   * - 22
     - Block testbenches ran without the kit's compatibility mode, and benches typed the kit's path.
     - medium
     - Every deck outside signoff runs through ``tests/run_decks.tcl`` with the kit's spinit as .spiceinit, and the kit comes from ``$PDK_ROOT``.
     - ``make test`` prints ``compatibility mode = hsa`` for every block and smoke deck, and fails without it.

Review of the drawn ring
------------------------

The drawn ring was reviewed from the clean-clone CI run of ae19d06, its netlists, its layout script and its search waveforms, with the load device's drain current taken from operating points at every corner.
A redesign of the cell's additions answering rows 23 to 27 was drawn, extracted and run through every bench of ``signoff/cavot.toml`` (commit 1dfcde4): no fixed floor, a floor of one 0.42 um finger at L 0.7 um beside each segment unit and switched with it, loads at L 0.65 um with a 16-unit base, a 56 um input pair and a standard-threshold diode clamp.
It met band_bottom at every corner and band_top at ff_cold, but missed band_top at tt and ss_hot, start-up at ss_hot and the KVCO ratio at ff_cold, so the drawn cell was kept (doc/failures.md).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - The ring keeps only 0.72 to 0.84 of its load's tuning ratio, so the band misses at tt and at the ff corners. The fixed floor, about the size of the base, is most of the loss at the fast codes.
     - high
     - Not fixed. Floors switched with the segments left the fast codes bare (f(0.2 V)/f(0.6 V) 1.39 at ff_cold code 0000) but, to reach 460 MHz at code 1111 at ss_hot, cost tt and ss_hot more ratio than the fixed floor did (1.35 at tt code 0110 and at ss_hot code 1111), because a low-threshold floor at full gate drive spreads over the corners only about 1.5 times less than the loads. band_top at tt, ff_cold and ff_hot and band_bottom at ff_hot stand in signoff/pending with the attempts and the reckoning.
     - ``tuning`` prints f(0.2 V)/f(0.6 V), f(1.0 V)/f(0.6 V) and the clamp current in band at each landing code (``ratio_top``, ``ratio_bottom``, ``clamp_band_ua``), at every corner and at the crossings in the README.
   * - 24
     - A floor switched with the top trim bit would make the step from 0111 to 1000 about 47 % at tt.
     - high
     - Not used. The redesign split its floors with the segments (1, 2, 4 and 8 fingers). Next to the codes its search visits, the steps reached 12.3 % at ff_cold (0000 to 0001) and 16.8 % at ss_cold (1000 to 1001, where code 0111 latched), from its code tables (extracted whole circuit at 0.6 V, ``signoff sim``).
     - ``search`` prints ``max_step_pct`` over the neighbouring codes the search visits at every corner, 0111 to 1000 included.
   * - 25
     - Without a floor the tail overruns the loads at VCONT 1.0 V, and an enable step there starts into the common-mode latch.
     - high
     - The drawn cell keeps its fixed floor. In the redesign floors alone latched tt codes 0000 to 0101 and every ss_cold code at 1.0 V in block runs; a standard-threshold diode clamp, 8 um at L 0.15 um, held every landing code (at L 0.35 and 0.25 um ff_cold code 0000 still latched).
     - ``tuning``: the enable step at the band-bottom VCONT and the sweep to 1.0 V (function_span) at every corner and crossing.
   * - 26
     - The band target ignored the search's landing window, whose worst landing is 515.6/(1+s) MHz.
     - high
     - The shape budget is read against the landing window. At ff_hot, with steps of 8.7 to 11.6 % at the landing codes, band_top needs f(0.2 V)/f(0.6 V) of about 1.47 to 1.55, against 1.43 to 1.47 from the load device alone, so that row's pending entry carries the reckoning and asks for it to be judged out of reach.
     - ``tuning`` at every corner, worst landing code.
   * - 27
     - A standard-threshold clamp cannot hold ss_cold at VCONT 1.0 V alone, and the low-threshold clamp conducts in band at ff.
     - high
     - The drawn cell keeps its low-threshold clamp, whose current in band the tuning bench now prints. In the redesign the floors carried ss_cold at 1.0 V at its landing codes and the standard-threshold clamp carried at most 0.9 uA in band (ff_hot).
     - ``tuning``: ``clamp_band_ua`` at every corner, the sweep to 1.0 V at ss_cold.
   * - 28
     - The CI budget does not close with the model added.
     - medium
     - Each bench simulates only what its figures need (row 21), and the budget is read from the measured run.
     - ``.ci/run``'s wall time and CPU-minutes, recorded in the README.
   * - 29
     - The quadrature row passes at its worst seed with a rising-edge sigma of 1.97 degrees, which fails about 4 % of parts.
     - medium
     - Not fixed; the input pair and the converters are unchanged. The sigma rows stay stretch rows and are printed.
     - ``quadrature`` with its sigma rows.

Review of the model, the logic flow and the production readout
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 30
     - The search logic's gated VCO clock and binary divide-by-4 missed setup at 1.4 ns at ss_n40C_1v60 by 0.880 ns in the routed netlist: the gate latch needs 0.91 ns inside a 0.7 ns low phase.
     - high
     - The divide-by-4 is a two-flop Johnson count on VCO_CLK itself, with no clock gate; after DONE the window count holds because the synchronised window stays low.
     - ``flow``: setup, hold and violations at ss_100C_1v60 and ss_n40C_1v60 (1.4 ns) and ff_n40C_1v95 (0.65 ns); ``logic`` checks that the code and the count hold after DONE.
   * - 31
     - A frequency law of the load conductance alone missed the whole circuit at 0.6 V by 4 to 6 % at ss_cold, where the loads leave triode between 0.5 and 0.7 V.
     - high
     - The law joins the ring's response to a clamp floor, and every code is fitted at 0.55 V, codes 0, 5, 10 and 15 also at 0.65, 0.2 and 1.0 V.
     - ``model`` at every corner (model_agreement), with the fit's tests in ``tests/tcl/test_model.tcl``.
   * - 32
     - The ring stops at the strongest loads (at tt from code 1100 at VCONT 0.2 V, at ff_cold from code 1110 at 0.55 V) and OUT_I has no clock at 0.6 V at ff_cold code 1111 and ff_hot codes 1101 to 1111, none of them visited by the search; the model has no such stop.
     - medium
     - None in the model, whose law covers the running ring. The model bench leaves those codes out of its comparison and names them, and they stand in signoff/pending.
     - ``model`` prints ``compared_codes`` and names each code left out.
   * - 33
     - A planted fault that only the model can see: a converter slip that loads the ring's stages 2 and 4 while the ring block keeps the dummy loads.
     - medium
     - The model bench compares against the whole circuit, not against the ring block it is fitted to.
     - The planted fault ``converter_input_long`` (the converters' input pair 4 um long) on the row model_typical.
   * - 34
     - START was documented as edge-triggered; band misses at ss, 1.98 V, 85 C went unlisted.
     - low
     - START row gives its sampling; README, datasheet and pending list the crossing.
     - ``tuning`` at ss_hot, 1.98 V; ``logic``: start_high_at_reset, start_pulse_28ns, start_pulse_32ns.

Review of the band levers and the PLL mode
------------------------------------------

These findings were made on the plan for a change to the band and for the PLL mode, neither of which is built.
Their figures come from hand reckoning of the loop and from whole-circuit transients of the levers run outside the project (architecture, What sets the band), not from the project's benches.
Each fix stands in ``signoff/pending`` under the key given until the part it guards lands with its test.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 35
     - tt lands on 0101 (495.4 MHz) or 0110, so band_top there needs f(0.2 V)/f(0.6 V) of about 1.45; a ring at 1.38 gives 684 MHz.
     - high
     - Not built (review_tt_target). The target is 700(1+s)/515.6 at tt's step s.
     - ``tuning``: f_top at every tt landing code and its printed f(0.2 V)/f(0.6 V).
   * - 36
     - A tail of 3.87 units reaches 694 MHz at tt but leaves ss_cold code 1111 at about 428 MHz (14 % low) and raises ff_cold's KVCO ratio.
     - high
     - Not built (review_tail_lever). The tail is not the typical corner's lever.
     - ``tuning`` at tt, ss_cold, ss_hot and ff_cold in one run; ``search`` code table at ss_cold.
   * - 37
     - A fixed-level clamp with its gate at 1.2 V gives 360.5 MHz at ff_hot code 0011, and its level rises with temperature.
     - high
     - Not built (review_clamp_gate). A clamp gate from a diode-referenced line.
     - ``tuning``: f_bottom at every ff_hot landing code, kvco_ratio at ff_cold, the crossing at ff, 1.62 V, 85 C.
   * - 38
     - Without the low-threshold diode, ff_cold's step between codes 0000 and 0001 is 14.9 % against 12.1 %.
     - high
     - Not built (review_code0_base). Code 0 keeps about 8.3 units at ff_cold.
     - ``search``: max_step_pct at ff_cold; the README's between-corner estimate.
   * - 39
     - The loop's damping dropped a factor of 2 pi, so peaking reaches 5.3 to 5.7 dB at ff_hot.
     - high
     - Not built (review_pll_damping, pll_loop). One function of the loop's equations gives the prediction and the curve.
     - The PLL bench prints each figure beside its prediction.
   * - 40
     - With C2 at a tenth of C1, peaking stays within 2 dB over only 2.8 to 1 of KVCO, against 8 to 1 over the band points.
     - high
     - Not built (review_pll_c2, pll_lpf). C2 at C1/40 or less.
     - ``make pll`` over every corner's band points; pll_peaking at every corner.
   * - 41
     - 700 MHz needs VCONT below 0 V at the ff corners, so the loop would sit on a rail.
     - medium
     - Not built (review_pll_band_points). Band points at VCONT 0.25 and 0.95 V at each landing code.
     - ``make pll`` prints which points it ran and why.
   * - 42
     - The divider is timed at 1.4 ns at ss while the ring reaches 877.5 MHz at ss_cold, and an RTL divider in d_cosim never drops an edge.
     - high
     - Not built (review_pll_divider, pll_divider_timing). Divider timed at about 1.0 ns at ss and 0.65 ns at ff.
     - ``flow``: slack on the divider; the rail start in ``make pll``.
   * - 43
     - PLL runs of 10 to 15 us at every corner do not fit CI, which already misses its 2-core time.
     - medium
     - Not built (review_pll_ci, ci_time). One PLL deck timed at tt before any row lands.
     - ``.ci/run``'s CPU-minutes and its 2-core run, in the README.
