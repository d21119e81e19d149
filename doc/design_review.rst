Design review findings
======================

The architecture was reviewed before any circuit existed. The table keeps each
finding with its failing case, its severity, the fix that the design carries and
the test or run that covers it. A covering test marked *later* comes with the
part that it tests and does not exist yet. Cases 11 to 13 come from a second
reading of the plan against the specification, done without simulation, and were
then checked against the circuit where it exists. Cases 14 to 24 come from the
review of the first landed converter, which read its netlists, benches and
measurement code and ran the gate driver with the ring pair, decoder frames in
Icarus and a sign-off run from a clean clone. Cases 29 to 32 come from the
review of the pipelined decoder by a reviewer who had no part in it, who read
the RTL, the reference decode and the converter decks and ran hand-made frames
through both in Icarus and Python.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A single-ended SAFF with CK and D stacked cannot decide a 0. At the stop the newest row keeps a 1 from a lap earlier, J reads 9 taps low and the code is wrong by up to 80 LSB.
     - blocks the function
     - Differential SAFF on the true and complement tap-buffer outputs that decides on every rising CK. The decoder drops VALID when the newest row disagrees with its counter.
     - ``saff`` bench (row ``saff_decides``); stale-top-bit case in ``tests/test_decoder.py``; the convert bench prints how far each stop of ring X lands before its next tap and counts the frames 1 to 7 steps before it (row ``stop_before_tap_covered``).
   * - 2
     - The ratio error rho of tau2/tau1 adds 80 rho steps times SIGN, a step at zero. Corner drift and near-minimum ring devices put rho at 0.4 to 0.9 %, enough to spoil the resolution.
     - blocks resolution
     - Window of 10 Y taps, rho budgeted at 0.1 % systematic and 0.1 % sigma, loads that dominate the ring nodes and differ only in the number of unit MOS capacitors.
     - ``rings`` bench, rows ``rho`` at every corner and temperature and ``rho_mismatch`` over 8 samples; the ``model`` bench (row ``resolution``), whose worst of eight draws carries the ratio of each drawn ring deck.
   * - 3
     - The resolution budget used only the systematic skew and took quantization as fully shaped. With SIGN applied after differencing, every sign change leaves a residue unshaped.
     - blocks resolution
     - Budget rebuilt with the skew at 1.4 sigma and quantization at 0.085 steps. The window timer's load on ENY is matched by a dummy stage on ENX.
     - ``driver`` bench (rows ``enable_start_skew`` and ``enable_stop_skew``, and their mismatch rows) and ``edge`` bench (row ``edge_skew`` and the mismatch rows of each order); the model's known-answer tests in ``tests/test_model.py`` (quantization alone near 0.085 step, a skew times SIGN at about 1.04 ps a ps).
   * - 4
     - SIGN and DONE were read on the CLK edge that cleared them, so on silicon every negative interval would read positive.
     - blocks the function
     - Clear by a short pulse after CLK falls, SIGN latched when DONE rises, everything static through CLK high.
     - ``edge`` bench (row ``edge_sign``); the ``flow`` bench's hold slack (row ``hold_slack``), with the matrix, SIGN and DONE held from DONE until CLK falls; the ff_hot run with a delayed decoder clock is *later*.
   * - 5
     - Synchronous 8-bit lap counters at the tap rate cannot meet setup at ss, 1.60 V, -40 C.
     - blocks setup slack
     - A 4-flop Johnson counter per node at the tap rate and a synchronous 5-bit binary counter clocked by its last flop.
     - Icarus run of one counter over 300 laps in ``tests/test_decoder.py``; the ``flow`` bench reports the tap-domain slack. The Johnson loop itself misses setup at the slow library (-1.39 ns at the 1.0 ns tap period), and no flop of the library closes it there (``doc/failures/lap_counter_tap_period.md``), so row ``setup_slack`` is open.
   * - 6
     - One 13-frame converter run exceeds 30 minutes and the default run limit of the sign-off.
     - blocks the CI aim
     - The convert bench runs four independent runs of one priming frame and three intervals, side by side.
     - CPU time of every converter run printed by the bench and recorded in the README.
   * - 7
     - A plain maximum of row values kept modulo 2304 picks 2303 when M mod 2304 lies in 0 to 7.
     - degrades the function
     - Rows are taken as signed offsets from the newest row and added back modulo 2304.
     - Decoder cases with M mod 2304 equal to 0, 3 and 2303, and 100,000 random frames against the reference decode, in ``tests/test_decoder.py``.
   * - 8
     - The later edge 3.5 ns before CLK rises is too late at ss, 1.62 V, 125 C.
     - degrades margin
     - The later edge must arrive at least 4.5 ns before CLK rises and 1.5 ns after CLK falls.
     - One frame at ss, 1.62 V, 125 C with the later edge at the limit, as a make target, is *later*.
   * - 9
     - The supply table doubled every current and left out the crowbar of tap buffers whose inputs hold mid-rail.
     - minor
     - Table rebuilt from energies with a crowbar line, 600 uA in all.
     - ``supply_current`` row of the convert bench at typical.
   * - 10
     - With counters cleared to zero, a reset that does not place the wavefront just ahead of n0 leaves a one-lap offset on some nodes.
     - minor
     - RSTB presets every even node low and every odd node high, so n0 rises first.
     - ``startup`` bench, row ``startup_first_tap``.
   * - 11
     - A gap of 2 us without edges at ff, 1.98 V, 125 C lets a held node leak below its tap-buffer threshold. It is counted twice when edges return, and one lap counter stays a lap ahead until RSTB.
     - degrades the function
     - Open. After a frame without DONE, or with a counter disagreement, both rings must be preset and the lap counters cleared while CLK is high, and M primed again. RSTB must follow a stopped CLK.
     - Listed in the pending file.
   * - 12
     - The hold row has no minimum, so a signed drift, one ring or one stop phase can pass while a ring drifts by more than 0.25 steps.
     - degrades verification
     - ``drift_lsb`` is the largest absolute drift of either ring over stop phases that include a node in mid rising and in mid falling transition, each against a run with a negligible hold.
     - ``hold`` bench at ff_hot.
   * - 13
     - The timing rule protected only the later edge. An earlier edge inside the clear pulse is ignored and the frame loses DONE, or its flip-flop responds late and gives a wrong code with VALID high.
     - degrades the function
     - Both edges must arrive at least 1.5 ns after CLK falls, and the later one at least 4.5 ns before CLK rises.
     - The README's timing rule, and the ``start_in_clear`` case of ``make errors`` (VALID low for that frame and the next).
   * - 14
     - A ring's phase advance over one stop and restart depended on its held phase: over stop timings spanning a tap interval the lost time spread 1.25 steps peak to peak at tt, because the hvt header turned on 30 to 40 ps after the footer at every restart. Coincident frames read up to 4 codes apart.
     - blocks offset and resolution
     - Local gate-enable buffers in each ring with cross-coupled pairs, so that headers and footers switch within a few ps. The spread fell to 0.18 steps at tt, 0.15 at ss_cold and 0.48 at ff_hot on the schematic. Open: the limit is 0.1 steps, and the extracted pair reads 0.66 steps at tt, 0.58 at ss_cold and 1.05 at ff_hot (the slip bench now varies the driver supply so that ring Y's held phase moves).
     - ``slip`` bench, row ``slip`` (0.1 steps, every corner), listed in the pending file.
   * - 15
     - NMOS inversion loads at 0 V against a flatter fixed node capacitance moved the ring ratio by -0.24 to +0.31 % over corners, and 0.2 % sigma under mismatch.
     - blocks resolution
     - Load units that copy the fixed node capacitance (an NMOS and a PMOS gate and the drain junctions of an inverter): -345 to +477 ppm over the nine corner-temperatures on the schematic. Open: 2,720 ppm sigma under mismatch, and +3.0 % on the extracted pair, whose wiring is five times the schematic's estimate.
     - ``rings`` bench, rows ``rho`` (every corner at -40, 27 and 125 C) and ``rho_mismatch`` (8 samples), the latter listed in the pending file; ``make rings-compare`` checks the light bench against the full matrix.
   * - 16
     - Under mismatch ENY - ENX spread 10.2 ps sigma at the stop and 1.8 ps at the start, and REQY - REQX - abs(T) 8.5 to 8.9 ps, set by slow per-ring stages with near-minimum devices.
     - blocks offset and resolution
     - A gate driver that stops both rings from shared halt and run nets, with a single local inverter for each header and footer path, and an edge-order detector that forms REQX as a NOR and REQY as a NAND of the two records from matched crossed stacks. The detector meets both rows (0.50 and 0.43 ps with the driver's input stage as its load). The driver met 0.52 and 0.44 ps with the schematic pair and reads 0.58 and 0.35 ps on the extracted pair, so both rows are met, the start one with little margin. The detector's edge_skew row is open at ss_cold (1.07 ps at T = 50 ps, the tail of its coincident-edge error).
     - Rows ``enable_start_mismatch``, ``enable_stop_mismatch``, ``edge_order_start_first_mismatch`` and ``edge_order_stop_first_mismatch`` (8 samples, sigma at most 0.6 ps).
   * - 17
     - A stale top bit goes undetected when ring X advanced one tap after the newest Y tap: VALID 1 and CODE 19 where 17 is right.
     - degrades the function
     - The decoder and the reference decode drop VALID unless every row holds a run of 4 or 5 ones and the rows' top taps step 0, 1 or 2 taps (a 2 only after a stay). The stricter first rule (steps of 0 or 1) dropped VALID on real converter frames, where the sampling instants of the SAFFs and the race of the newest Y tap with the gating make the first and last steps stay and SAFF mismatch makes a 2. With the rule that real frames allow, the review's frame reads VALID 1 and CODE 19 again, and 19.4 % of 20,000 random frames stay blind to a stale bit, listed as open.
     - ``test_decoder_stale_top_bit_after_an_advance`` and ``test_reference_stale_top_bits_left_blind`` in ``tests/test_decoder.py`` as expected failures; the recorded converter frames in ``tests/cases/converter_frames.txt``; the ``logic`` bench (row ``logic_bench``).
   * - 18
     - ``make errors`` returned 0 whatever it found and judged the extra START against a typed-in step, so at ss_cold a correct code read as a difference.
     - degrades verification
     - The step comes from the frames of known interval in the same runs, each case prints its verdict, ``cases_differ`` is printed and the command exits non-zero when a case differs.
     - ``tests/test_errors.py``; the recorded run of ``make errors`` in the README.
   * - 19
     - Measurement code without a failing test: the two's complement of CODE, the wavefront count of the startup figures, the charge-weighted supply current and the generated d_cosim instance lines could be broken with every test passing.
     - degrades verification
     - Known-answer tests for each, with unequal values in both orders and garbled input.
     - ``tests/test_convert_measure.py``, ``tests/test_ring_measure.py`` (startup tables with one and three wavefronts) and ``tests/test_cosim.py`` (the smoke stimulus through the generated d_cosim lines).
   * - 20
     - Coverage named without a row: ``stops_before_tap`` and the startup ``first_node`` were cited as covering findings 1 and 10 but gated nothing.
     - degrades verification
     - Project rows on both.
     - Rows ``stop_before_tap_covered`` and ``startup_first_tap``.
   * - 21
     - The run-time account blamed the expansion of the PDK's subcircuits, but the parse and operating point take about 11 s and the transient the rest. The whole CI took 332 CPU-minutes.
     - blocks the CI aim
     - KLU in every transient; the offset bench runs its eight conversions as one run; the light ring bench stands in for the 81 SAFFs where the ratio allows it.
     - The transient time that each converter run prints, and the CPU time of the whole CI in the README.
   * - 22
     - The offset bench ran two runs of four conversions from one reset and one mismatch draw, so the mean was of four distinct conversions.
     - degrades verification
     - One run of one priming frame and eight conversions.
     - ``offset`` bench, row ``offset``.
   * - 23
     - The README's main job printed nothing for 20 minutes and ended in an error, because ``signoff sim`` exits non-zero while the model_agreement row has no figure.
     - minor
     - ``make convert`` echoes the bench's progress, prints the codes as a table with the fitted step and exits 0 when every frame converted.
     - ``tests/test_convert_job.py``; the recorded run of ``make convert``.
   * - 24
     - The review table called the 5-bit counter a ripple counter, and the README gave the window as eleven Y taps where the timer measured 10.3.
     - minor
     - Text corrected; the window is stated per corner.
     - The ``driver`` bench prints ``window_ns`` at every corner.
   * - 25
     - Whole converter runs with the extracted pair gave wrong codes (fit errors of 50.7 and 56.2 LSB at tt). The drawn node wiring slowed both rings, while the window timer, a chain of slow inverters, kept its time, so the window held about 7.5 Y taps and the ninth matrix row kept the previous frame's pattern.
     - blocks the function
     - Loads re-centred for the drawn wiring (two units on X and one on Y, each with metal stubs for its share of wiring) and a window timer of 22 inverting stages, about ten Y taps of the drawn ring at ss_cold.
     - ``convert`` and ``offset`` benches on the extracted pair; the ``driver`` bench prints the window in Y taps of the rings it drives (row ``window_taps``).
   * - 26
     - On the extracted pair the hold bench read 1.26 LSB of drift at ff_hot: its short hold of 0.2 ns ended before the rings' enable buffers had turned the headers off, so the reference run never stopped.
     - degrades verification
     - The short hold is 1 ns and the long one 21 ns, so the two differ by the 20 ns of the row.
     - ``hold`` bench, row ``hold_drift``.
   * - 27
     - With about 26 fF of wiring on each drawn node, load units made of devices alone moved the ring ratio by 3,700 ppm between ss_cold and ff_hot.
     - blocks resolution
     - Metal 2 stubs in each unit for its share of the wiring, units centred at ss_cold, where the resolution is judged. Open: the ratio still rises by about 2,000 to 2,900 ppm from -40 to 125 C, so it spans about -1,100 to +2,000 ppm.
     - ``rings`` bench on the extracted pair, row ``rho``, listed in the pending file.
   * - 28
     - With the rebuilt gate driver the rings are released about 0.5 ns after the armed signal at ss_cold, so in the converter an edge 1.5 ns after CLK falls started its ring at about 1.97 ns, and STOP-first intervals beyond 0.5 ns read -14 at ss_cold (fit error 6.1 LSB).
     - blocks the function
     - The detector clears its records from DONE on, so no request of the last frame stands when CLK falls, and the driver is armed as CLK falls and releases the rings once the clear pulse has reset DONE (halt falls 1.12 ns after CLK falls at ss_cold). Its reset sets DONE, so a request that came up with the supply is cleared before the first release. An earlier faster release without these changes ran ring X while the last frame's REQX still stood (+10 to +16 LSB of offset at tt); see the note on the late release.
     - ``convert`` bench at ss_cold (T = -1.0 ns puts STOP 1.5 ns after CLK falls), rows ``monotonic`` and ``linearity``; the ``driver`` bench places REQX 1.5 ns after CLK falls, rows ``enable_start_skew`` and ``enable_start_mismatch``; the convert bench stops on a ring run of fewer than three taps, which the standing request at power-up caused.
   * - 29
     - The new row rule was barely exercised: the 20,000 random frames never hold a step of 2 or two stays, so a decoder that rejected a first step of 2 passed the logic bench with 0 failures.
     - degrades verification
     - A unit test of each clause of the rule on the reference decode, and a directed case of 3,000 frames whose older rows are moved by one or two taps or lengthened or shortened by one, which the RTL must decode as the reference does.
     - ``test_row_rule_clause`` and ``test_row_rule_run_length`` in ``tests/test_decoder.py``; the ``shifted_rows`` case of the ``logic`` bench, which reads 39 failures on a copy with that clause removed (run while designing).
   * - 30
     - The architecture still states that the code of a frame appears at its read edge, and lists no response to a matrix row out of step.
     - minor
     - The README and the datasheet state the one-frame latency and that a row out of step drops VALID for that frame and the next. The architecture document is not the project's to edit.
     - ``logic`` bench (the ``long_run`` case reads VALID low for the frame with a run of 6 and the next); the converter decks read every frame one CLK later (``tests/test_convert_measure.py``).
   * - 31
     - A stale top bit after a stay passes the row checks: the review's frame with previous M 2290 reads CODE 19, M 5 where 17 and 3 are right, in 19.4 % of random frames with a stale bit.
     - degrades the function
     - None: a real catch-up at the newest row (steps 0, 2, 0) looks the same. Listed as open.
     - The two expected failures in ``tests/test_decoder.py``; ``stale_top_bit_blind`` in the pending file.
   * - 32
     - Setup still fails at the slow library: the decode stage (-3.98 ns routed), a lap count into its capture flop (-2.27 ns) and the Johnson loops (-1.39 ns), and a decoder comment claimed that only the capture flops see the read window.
     - blocks the function at the slow library corner
     - Comment corrected. Open: capture the raw Johnson and octet states and form the lap counts after the capture flops, and split the decode stage.
     - ``flow`` bench, row ``setup_slack``, listed in the pending file.
   * - 33
     - With the logic's pins and wire on the core outputs, supply current read 850.4 uA at tt.
     - misses a row
     - Ring X complement stage in its own cell, ring Y dummy loads removed.
     - ``convert`` bench, row ``supply_current``.
   * - 34
     - The datasheet gave the supply current with no input condition, though it rises with abs(T).
     - minor
     - The figure is named as the mean over the twelve intervals, and its rise is stated.
     - ``convert`` bench, row ``supply_current``.
   * - 35
     - Taps moved after DONE, so two frames read VALID low at ss_cold with the later edge at its latest.
     - loses conversions
     - Tap buffers held from DONE to the clear.
     - ``convert`` bench, ``every_frame_valid`` and ``taps_quiet_at_capture``.
   * - 36
     - At ff, 1.62 V, 125 C a held Y tap crossed before ring Y started, so the fixed window held eight fresh rows and four ascending conversions read VALID low.
     - loses conversions
     - Window timed from the first Y tap that rises after the start, with a tracking delay. Ring Y's hold comes later than DONE.
     - ``convert`` bench, ascending rows, at ff_hot_lv in ``make crossed``.
   * - 37
     - Under mismatch a late Y row read one X tap more; the row checks rejected its steps 2, 0 and lost coincident conversions.
     - loses conversions
     - Checks also accept 0, 1, 2, 0.
     - ``offset_late_start`` rows; recorded frames in the decoder tests.
