# pan-vernier

pan-vernier is a time-to-digital converter IP for SKY130 at 1.8 V. It turns the interval T between a rising START edge and a rising STOP edge into a signed 8-bit code with a step of about 24 ps at typical. Two 9-stage gated ring oscillators form a two-dimensional Vernier: the slow ring X runs from the first edge, the fast ring Y from the second, and a 9 by 9 matrix of sense-amplifier flip-flops records, at every rising tap of Y, which taps of X have risen. Both rings are then gated off together and hold their node voltages, so the residue of one conversion carries into the next and the quantization error is first-order shaped. Lap counters and a decoder in SystemVerilog turn the matrix and the counts into the code.

```
            +-------------+ REQX  +-------------+ ENX/ENXB +----------------+ X0..X8 +-------------+ XT/XTB
  START --->|             |------>|             |--------->|                |------->| 9 tap       |-------+
  STOP  --->| edge_order  | REQY  | gate_driver | ENY/ENYB |   gro_pair     | Y0..Y8 | buffers x 2 | YT    |
  CLK   --->|  (arbiter,  |------>| (window     |--------->| (ring X slow,  |------->|             |---+   |
            |   SIGN)     |<------|  timer,     |          |  ring Y fast,  |        +-------------+   |   |
            +------+------+  DONE |  DONE)      |          |  MOS loads)    |<-- VCTRL, RSTB          |   |
                   |              +-------------+          +----------------+                          v   v
                   | SIGN                                                                   +-----------------+
                   |                                                                        | saff_matrix     |
                   |                                                                        | 81 SAFF, Q0..Q80|
                   v                                                                        +--------+--------+
            +-------------------------------------------------------------------------------------+  |
            | logic (rtl/): lap counters on XT and YT, decoder M = max(9J - 8I), CODE = SIGN x dM  |<-+
            +-------------------------------------------------------------------------------------+
                                     CODE[7:0], VALID, OVR
```

## Results

The converter configuration `signoff/tdc.toml` simulates every block from its schematic: hand-written netlists with junction areas and estimated wire capacitors, the ring pair included, although the drawn pair shows its node wiring to be about five times the schematic's estimate. The ring pair is drawn, and its own configuration `signoff/gro_pair.toml` checks the drawing and simulates its extraction (see Drawn ring pair). The converter does not yet run on the extracted pair, for the reasons given there. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 125 C). Rows that are not met, or not measured yet, are listed in `signoff/pending`.

Every figure in the tables below comes from one clean-clone CI run of this tree (`bash .ci/run`, which calls `signoff run -j 4` on each configuration), recorded under Run time.

| Row | Limit | Figure (worst over the corners run) | Source |
|---|---|---|---|
| monotonic_tt | at least 1 code | 9 codes | schematic |
| linearity_tt | at most 2 LSB | 1.08 LSB | schematic |
| monotonic (tt, ss_cold, ff_hot) | at least 1 code | 5 codes (ss_cold) | schematic |
| linearity (tt, ss_cold, ff_hot) | at most 2 LSB | 1.75 LSB (ff_hot) | schematic |
| step (every corner at -40, 27 and 125 C) | 9 to 42 ps | 11.78 ps (ff_hot, -40 C) to 27.86 ps (ss_cold, -40 C), 18.20 ps at tt, 27 C | schematic |
| step on the drawn pair alone (`signoff/gro_pair.toml`) | 9 to 42 ps | 15.70 ps (ff_hot) to 29.61 ps (ss_cold), 19.26 ps at tt | extracted |
| supply_current (tt) | at most 800 uA | 748.3 uA | schematic |
| offset (tt, 5 mismatch samples) | -2 to +2 LSB | +1.125, -2.000, +0.625, +1.750, +1.750 LSB | schematic |
| hold_drift (ff_hot) | at most 0.25 LSB | 0.165 LSB | schematic |
| startup | exactly 1 wavefront | 1 in each ring at every corner | schematic |
| resolution | at most 8 ps | not measured, the model is not built | |
| model_agreement | at most 1 LSB rms | not measured, the model is not built | |
| logic bench, reset test, slack, route | | not measured, not built | |

The project adds rows of its own for the blocks.

| Row | Limit | Figure | Source |
|---|---|---|---|
| rho (every corner at -40, 27 and 125 C) | within 1,000 ppm | -345 ppm (ff_hot, -40 C) to +477 ppm (ff_hot, 125 C), +122 ppm at tt, 27 C | schematic |
| rho_mismatch (tt, 8 samples) | sigma at most 1,000 ppm | 2,719 ppm, open | schematic |
| slip (every corner) | at most 0.1 steps | 0.18 (tt), 0.15 (ss_cold), 0.48 (ff_hot), open | schematic |
| enable_start_mismatch, enable_stop_mismatch (tt, 8 samples) | sigma at most 0.6 ps | 1.56 ps and 10.10 ps, open | schematic |
| edge_order_start_first_mismatch, edge_order_stop_first_mismatch (tt, 8 samples) | sigma at most 0.6 ps | 8.55 ps and 8.89 ps, open | schematic |
| enable_start_skew, enable_stop_skew | within 1 ps | -0.01 ps and 0 ps | schematic |
| edge_skew, edge_sign | at most 1 ps, no SIGN error | 0.59 ps (ss_cold), none | schematic |
| saff_decides | no stale decision | none | schematic |
| startup_first_tap | tap 0 first | tap 0 in each ring at every corner | schematic |
| stop_before_tap_covered | at least 1 frame | 6 (tt) to 9 frames (ff_hot) | schematic |
| node_wiring_spread (`signoff/gro_pair.toml`) | at most 10 % | 4.6 % | extracted |
| enable_wiring_balance (`signoff/gro_pair.toml`) | at most 10 % | 10.56 %, open | extracted |

The twelve intervals of the convert run at tt gave these codes (fitted step 18.14 ps). The fitted step is 27.85 ps at ss_cold and 14.96 ps at ff_hot, and the supply current there is 604 uA and 947 uA (the specification sets its 800 uA limit at typical only).

| T (ns) | -1.000 | -0.818 | -0.636 | -0.455 | -0.273 | -0.091 | +0.091 | +0.273 | +0.455 | +0.636 | +0.818 | +1.000 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CODE | -55 | -45 | -35 | -25 | -15 | -5 | +5 | +15 | +24 | +35 | +45 | +56 |

The offset is the row with the least margin: the second mismatch sample sits exactly at -2.000 LSB. The eight codes of each mismatch sample now span three or four adjacent values (0 to +3 in the first sample, where the first landing's rings gave -2 to +4 in their first sample), because the rings lose nearly the same phase at every stop. What is left is a step at zero of each sample's own. Its main parts are the enable skews of the gate driver and the edge-order detector under mismatch (about 10 ps and 9 ps sigma, listed in `signoff/pending`) and the ratio mismatch of the rings.

## Drawn ring pair

`layout/gro_pair.py` draws the ring pair with klayout.db from `spice/gro_pair.spice`, so a change of device size or count in the netlist needs no change to the script. `make layout` writes `build/layout/gro_pair.gds` and the LVS netlist `build/lvs/gro_pair.spice`, which is the schematic without its estimated wire capacitors. `make plot` draws the picture below. Neither the GDS nor the extraction is committed.

![Drawn ring pair](doc/gro_pair_layout.png)

Each stage is one column, with NMOS below, PMOS above and tap rows at the bottom, middle and top. Stage k of X stands beside stage k of Y in the order 0, 8, 1, 7, 2, 6, 3, 5, 4, so every ring hop spans one or two stage pairs and no wire returns over the whole row. A dummy stage closes each end. The four devices of a load unit are drawn as four shared rows. The local gate-enable buffers of each ring stand at its own end of the row, X's at the left beside the reset inverter and Y's at the right, one column for the header path and one for the footer path. Ring hops run on metal 3 between the middle taps, and the buffer outputs xhead, xfoot, yhead and yfoot and the resets have their own metal 3 tracks over the stages. ENX, ENXB, ENY, ENYB and VDD run in the band above the row, VCTRL and VSS in the band below.

The cell is 216.6 um by 87.0 um (18,886 um2). `signoff run signoff/gro_pair.toml` finds no error in Magic's full rules or the kit's KLayout deck, netgen matches the 384 devices and 26 ports, and the planted layout fault (one Y stage drawn with the X load count) is caught by LVS.

| Extracted wiring | Capacitance |
|---|---|
| ring X nodes | 21.9 to 22.7 fF |
| ring Y nodes | 21.1 to 22.1 fF |
| xhead / xfoot | 51.8 / 47.1 fF |
| yhead / yfoot | 51.0 / 46.1 fF |
| ENX, ENXB, ENY, ENYB | 8.8 to 9.6 fF |
| rst / RSTB | 36.8 / 34.1 fF |
| whole pair | 1,775 fF |

These come from Magic's capacitance-only extraction. The nodes of a ring lie within 4.6 % of each other (row `node_wiring_spread`, at most 10 %). The header enable of each ring carries 10.0 % (X) and 10.6 % (Y) more wiring than its footer enable, because the header path's last inverter is more than twice as wide; the row `enable_wiring_balance` (at most 10 %) is listed as open.

On the extracted pair alone (`pair` bench of `signoff/gro_pair.toml`) the step is 19.26 ps at tt, 29.61 ps at ss_cold and 15.70 ps at ff_hot, inside the 9 to 42 ps of the step row. The ratio error there is about +3 %, against -345 to +656 ppm on the schematic, because each node carries five times the 4 fF of wire that the load units were sized for. Load units widened by 1.63 times centre the ratio at tt but give a 47 ps step at ss_cold (`doc/failures/ring_ratio_extracted_step.md`), the slip of one stop and restart reads 1.09 steps at tt on the extracted pair against 0.18 on the schematic, and whole converter runs at tt on extracted pairs gave wrong codes for a reason not yet found (the first-landing rings gave fit errors of 50.7 and 56.2 LSB with their own and with wider load units, and the present rings with the redesigned drivers of `doc/failures/enable_path_mismatch.md` gave invalid frames). The present rings with the present drivers have not been run extracted in the converter. A two-frame probe of the first-landing rings, extracted, showed node Y7 stopped just after it crossed mid-rail, while its Schmitt tap buffer did not switch within that frame, so that matrix row and its lap counter kept the previous frame's values; whether this alone explains the codes is not yet shown. The stages must therefore be resized against the drawn wiring before the converter runs on the extraction; until then `signoff/tdc.toml` keeps the schematic, and the item is listed in `signoff/pending`.

## Getting started

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`, with the SKY130 PDK under `$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Convert the twelve test intervals once at typical and print their codes (four ngspice runs of about 320 s of CPU each, two at a time, so about 11 minutes):

```
make convert
```

It echoes each run's progress, prints the codes as a table with the fitted step, and exits 0 when every measured frame reads VALID high. `signoff sim` exits non-zero there while the model_agreement row has no figure; the job prints that output as it is and says so.

Build everything and run every test, then `signoff run` on each configuration in `signoff/`:

```
make test
```

`bash .ci/run` does the same on a fresh machine after installing the packages. Other targets run sweeps that are too long for CI, and their results are recorded below:

| Target | What it runs |
|---|---|
| `make errors` | the bad-input cases at tt |
| `make crossed` | the shortest bench of each block at the crossed corners |
| `make rings-compare` | the light ring bench against the one with the 81 SAFFs, at tt and ff_hot |
| `make layout`, `make plot` | the drawn pair and its picture |

## Pins

| Pin | Direction | Description |
|---|---|---|
| START, STOP | in | rising edges to be compared, T = t(STOP) - t(START) |
| CLK | in | 50 MHz sample clock; the falling edge clears and arms, the rising edge reads |
| RSTB | in | low presets each ring to one wavefront and clears the logic; apply it with CLK stopped |
| VCTRL | in | static load bias of both rings, 0 V at every corner, fed from a low impedance |
| CODE[7:0] | out | two's-complement code, LSB = one step, saturates at +127 and -127 |
| VALID | out | the code of this frame is valid |
| OVR | out | the interval lies beyond the code range |
| VDDA, VSSA | supply | 1.8 V for the analog blocks and gate drivers |
| VDDD, VSSD | supply | 1.8 V for the synthesized logic |

VCTRL is held at 0 V. The MOS load capacitors then turn on as early in the swing as they can, which keeps the ratio of the two rings' delays least sensitive to threshold and supply. Every bench takes this value from `benches/bias.spice`.

## Timing

Each CLK period is one frame. The falling edge of CLK starts a clear pulse in the edge-order detector, which ends 0.49 ns after CLK falls at tt, and the gate driver arms both rings 0.91 ns after CLK falls. The first of START and STOP then starts the slow ring X, the second starts the fast ring Y, and both rings stop together about ten Y taps after Y started.

| Corner | Clear ends (ns after CLK falls) | Armed (ns after CLK falls) | Window, ENY rising to falling (ns) |
|---|---|---|---|
| tt | 0.49 | 0.91 | 1.50 |
| ss_cold | 0.77 | 1.47 | 2.32 |
| ff_hot | 0.37 | 0.67 | 1.16 |

These come from the `edge` bench (`clear_ns`) and the `driver` bench (`armed_ns`, `window_ns`) of the CI run. The rising edge of CLK reads the matrix, the lap counters, SIGN and DONE, which are static by then, and the code of that frame appears on CODE, VALID and OVR after the decoder's clock-to-output delay.

Both edges must arrive at least 1.5 ns after CLK falls, and the later edge at least 4.5 ns before CLK rises. The first frame after RSTB only primes the decoder and reads VALID low.

## Bad input

`make errors` runs each case below from reset as one priming frame, the frame under test and two normal frames (T = +0.5 ns), and checks the response that the design gives. The step that the extra_start case is judged against comes from the last normal frame of every case (17.86 ps in the run below). The command prints `cases_differ` and exits non-zero when any case differs.

| Case | Frame under test | Response required | Codes of the four frames (VALID) | Result |
|---|---|---|---|---|
| missing_stop | START only | VALID low for this frame and the next | 0 (0), 0 (0), 0 (0), +27 (1) | as required |
| late_stop | START at 2.5 ns, STOP 2 ns before CLK rises | rings forced off, VALID low for this frame and the next | 0 (0), 0 (0), 0 (0), +28 (1) | as required |
| start_in_clear | START 0.2 ns after CLK falls, STOP at 2.5 ns | START ignored, so an edge is missing | 0 (0), 0 (0), 0 (0), +27 (1) | as required |
| coincident | START and STOP together | code near zero, within 2 LSB | 0 (0), 0 (1), +27 (1), +28 (1) | as required |
| extra_start | START at 2.5 and again at 2.9 ns, STOP at 3.5 ns | the second START ignored, T = 1.0 ns | 0 (0), +55 (1), +27 (1), +28 (1) | as required |
| over_range | T = +3.0 ns | CODE +127 with OVR | 0 (0), +127 (1, OVR), +27 (1), +28 (1) | as required |

These come from one run of `make errors` at tt on an earlier tree, with the ring pair from its schematic and the first gate driver and edge-order detector (six ngspice runs side by side, 168 to 216 s of CPU each). Every frame after a bad one converted again without RSTB. It has not been run on this tree.

A gap of many frames without edges at the fast corner can let a held ring node leak past its tap buffer's threshold and leave one lap counter a lap ahead until RSTB. The design does not recover from this by itself yet, so RSTB must be applied after such a gap (listed as open in `signoff/pending`).

## Crossed corners

`make crossed` runs the shortest bench of each block (saff, edge, driver, the light rings bench, slip and startup) on the schematic at eight corners that the specification's ranges allow beyond the three locked ones. The corners are kept in `sweeps/crossed.toml`.

| Corner | Process, supply, temperature, passives |
|---|---|
| ss_hot | ss, 1.62 V, 125 C, res and cap high |
| ss_cold_hv | ss, 1.98 V, -40 C, res and cap high |
| ff_hot_lv | ff, 1.62 V, 125 C, res and cap low |
| ff_cold_hv | ff, 1.98 V, -40 C, res and cap low |
| ss_rc_low | ss, 1.62 V, -40 C, res and cap low |
| ff_rc_high | ff, 1.98 V, 125 C, res and cap high |
| sf, fs | skewed process, 1.8 V, 27 C |

One run of it on this tree gave:

| Row | Figure over the eight corners | Result |
|---|---|---|
| saff_decides | 0 stale decisions at every corner; resolution 158 ps (ff_cold_hv) to 686 ps (ss_rc_low) | met |
| edge_skew, edge_sign | 0.29 to 0.75 ps (sf), no SIGN error | met |
| enable_start_skew, enable_stop_skew | -0.01 to 0 ps | met |
| step (each corner at -40, 27 and 125 C) | 11.78 ps (ff_cold_hv, -40 C) to 27.86 ps | met |
| rho | -345 to +656 ppm (ff_hot_lv, 125 C) | met |
| startup, startup_first_tap | one wavefront in each ring, tap 0 first, at every corner | met |
| slip | 0.08 (ss_hot) to 0.52 steps (ff_cold_hv), seven of eight corners above 0.1 | missed, as at the locked corners |

Nothing stopped working at a crossed corner. The slip grows with speed as it does at ff_hot, and stays listed in `signoff/pending`; the command exits non-zero while it is missed. The passives corners change nothing here, because these blocks hold no kit resistor or capacitor.

## Light ring bench

The rings bench loads each tap buffer with a kit-MOS gate load and a wire capacitor equal to its matrix line in place of the 81 SAFFs. The deck with the matrix is kept as `benches/rings_matrix.sp`, and `make rings-compare` runs both. One run of it on this tree gave:

| Corner | rho, light bench (ppm) | rho, with the matrix (ppm) |
|---|---|---|
| tt, 27 C | +121.54 | +121.60 |
| tt, 125 C | +362.91 | +362.93 |
| ff_hot, 27 C | +93.24 | +93.40 |
| ff_hot, 125 C | +476.75 | +476.76 |

The two agree within 0.2 ppm, well inside the 50 ppm that lets the light bench stand in for the matrix. The eight runs took 13.7 minutes of CPU in all.

## Run time

The whole clean-clone CI of this tree (`bash .ci/run` with an empty HOME and CI=true, in a fresh clone) passed in 28 minutes 11 seconds of wall time on 8 cores and used 121 minutes of CPU (7,185 s user and 92 s system, from `/usr/bin/time` around the run). On a two-core machine that is about 61 minutes of work, within the 120 minutes that CI allows. `signoff run -j 4` runs at most eight ngspice processes at once, because every converter run takes about 2.3 GB of memory.

A parse and operating point of a whole converter deck take about 11 s of CPU; the rest is the transient. Every transient uses ngspice's KLU solver, which halved it against the default sparse solver with the same codes within one LSB (`doc/failures/transient_cost.md`). Each converter run prints its CPU time and the elapsed time of its transient.

| Run | ngspice runs | CPU of each run | Measured in |
|---|---|---|---|
| convert, one corner | 4 runs of 4 frames, 2 at a time | 166 to 205 s | the CI run |
| offset, one mismatch sample | 1 run of 9 frames | 346 to 398 s | the CI run |
| errors (`make errors`, not in CI) | 6 runs of 4 frames, side by side | 168 to 216 s | the recorded `make errors` run |
| rings (light), one corner and temperature | 1 run | about 21 s (187 s for nine) | a `signoff sim` run while designing |
| hold (ff_hot) | 1 run of several stop phases | 292 s | a `signoff sim` run while designing |
| slip, one corner | 1 run of eight frames | 72 to 98 s | `signoff sim` runs while designing |
| startup, saff, edge, driver, one corner | 1 run each | 12 to 21 s | `signoff sim` runs while designing |

## Files

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block: `gro_pair`, `tap_buffer`, `saff`, `saff_matrix`, `edge_order`, `gate_driver`, `tdc_core` |
| `rtl/` | lap counters, decoder and the d_cosim wrapper in SystemVerilog |
| `benches/` | ngspice testbenches, the converter benches in Python and their measurement code |
| `model/` | the reference decode written from the equations of the converter |
| `layout/` | the klayout.db script that draws the ring pair, and the script of its picture |
| `signoff/` | the sign-off configurations of the converter and of the drawn pair, the locked limits and the list of open items |
| `sweeps/` | the crossed corners, for `make crossed` |
| `tests/` | pytest suites, logic testbenches, test inputs and the planted faults |
| `doc/` | the design review table and one note per design failure met so far |
