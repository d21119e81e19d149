Design review findings
======================

The architecture was reviewed before any circuit existed. The table keeps each
finding with its failing case, its severity, the fix that the design carries and
the test or run that covers it. A covering test marked *later* comes with the
part that it tests and does not exist yet. Cases 11 to 13 come from a second
reading of the plan against the specification, done without simulation, and were
then checked against the circuit where it exists.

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
     - ``saff`` bench (row ``saff_decides``); stale-top-bit case in ``tests/test_decoder.py``; the convert bench prints how far each stop of ring X lands before its next tap and counts the frames 1 to 7 steps before it (``stops_before_tap``).
   * - 2
     - The ratio error rho of tau2/tau1 adds 80 rho steps times SIGN, a step at zero. Corner drift and near-minimum ring devices put rho at 0.4 to 0.9 %, enough to spoil the resolution.
     - blocks resolution
     - Window of 10 Y taps, rho budgeted at 0.1 % systematic and 0.1 % sigma, loads that dominate the ring nodes and differ only in the number of unit MOS capacitors.
     - ``rings`` bench prints tau1, tau2 and rho_ppm at every corner and temperature; mismatch runs of gro_pair and the model's worst of eight draws are *later*.
   * - 3
     - The resolution budget used only the systematic skew and took quantization as fully shaped. With SIGN applied after differencing, every sign change leaves a residue unshaped.
     - blocks resolution
     - Budget rebuilt with the skew at 1.4 sigma and quantization at 0.085 steps. The window timer's load on ENY is matched by a dummy stage on ENX.
     - ``driver`` bench (rows ``enable_start_skew`` and ``enable_stop_skew``) and ``edge`` bench (row ``edge_skew``); mismatch runs of the skew and the model's known-answer tests are *later*.
   * - 4
     - SIGN and DONE were read on the CLK edge that cleared them, so on silicon every negative interval would read positive.
     - blocks the function
     - Clear by a short pulse after CLK falls, SIGN latched when DONE rises, everything static through CLK high.
     - ``edge`` bench (row ``edge_sign``); the ff_hot run with a delayed decoder clock and the flow's hold slack are *later*.
   * - 5
     - Synchronous 8-bit lap counters at the tap rate cannot meet setup at ss, 1.60 V, -40 C.
     - blocks setup slack
     - A 4-flop Johnson counter per node at the tap rate and a synchronous 5-bit binary counter clocked by its last flop.
     - Icarus run of one counter over 300 laps in ``tests/test_decoder.py``; the OpenROAD flow is *later*.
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
     - ``startup`` bench prints the first tap to rise in each ring.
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
