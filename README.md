# pan-vernier

pan-vernier is a time-to-digital converter IP for SKY130 at 1.8 V. It turns the interval T between a rising START edge and a rising STOP edge into a signed 8-bit code with a step of about 18 ps at typical. Two 9-stage gated ring oscillators form a two-dimensional Vernier: the slow ring X runs from the first edge, the fast ring Y from the second, and a 9 by 9 matrix of sense-amplifier flip-flops records, at every rising tap of Y, which taps of X have risen. Both rings are then gated off together and hold their node voltages, so the residue of one conversion carries into the next and the quantization error is first-order shaped. Lap counters and a decoder in SystemVerilog turn the matrix and the counts into the code.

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

Every figure below comes from the schematic (hand-written netlists with junction areas and estimated wire capacitors), simulated at the corners that each row names: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 125 C). No block was drawn when these were run (the drawn ring pair is under Layout), the model of errors and noise is not built, and the logic has not been through its flow. Rows that are not met, or not measured yet, are listed in `signoff/pending`.

| Row | Limit | Figure (worst over the corners run) | Source |
|---|---|---|---|
| monotonic_tt | at least 1 code | 9 codes | schematic |
| linearity_tt | at most 2 LSB | 1.34 LSB | schematic |
| monotonic (tt, ss_cold, ff_hot) | at least 1 code | 5 codes (ss_cold) | schematic |
| linearity (tt, ss_cold, ff_hot) | at most 2 LSB | 1.40 LSB (ss_cold) | schematic |
| step (every corner at -40, 27 and 125 C) | 9 to 42 ps | 12.1 ps (ff_hot, -40 C) to 27.5 ps (ss_cold, -40 C), 18.22 ps at tt, 27 C | schematic |
| supply_current (tt) | at most 800 uA | 673 uA | schematic |
| offset (tt, 5 mismatch samples) | -2 to +2 LSB | 0.00, -1.25, +0.50, +1.75, +2.00 LSB | schematic |
| hold_drift (ff_hot) | at most 0.25 LSB | 0.12 LSB | schematic |
| startup | exactly 1 wavefront | 1 in each ring, tap 0 first | schematic |
| resolution | at most 8 ps | not measured, the model is not built | |
| model_agreement | at most 1 LSB rms | not measured, the model is not built | |
| logic bench, reset test, slack, route | | not measured, not built | |

The project adds rows of its own for the blocks: the SAFF makes no wrong decision at any corner, the edge-order detector's REQY - REQX matches |T| within 0.59 ps (ss_cold) and never gets SIGN wrong, and the enables of the two rings start within 0.01 ps and stop within 0.69 ps (ss_cold) of each other.

All of these figures come from one `signoff run -j 4 signoff/tdc.toml` of this tree, which ended `SIGNOFF OPEN` with every failing row listed in `signoff/pending`. The offset of the fifth mismatch sample sits exactly at the limit, so the offset row has no margin yet.

The twelve intervals of the convert run at tt gave these codes (fitted step 18.21 ps). The fitted step is 27.47 ps at ss_cold and 15.01 ps at ff_hot, and the supply current there is 563 uA and 895 uA.

| T (ns) | -1.000 | -0.818 | -0.636 | -0.455 | -0.273 | -0.091 | +0.091 | +0.273 | +0.455 | +0.636 | +0.818 | +1.000 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CODE | -55 | -45 | -35 | -25 | -15 | -5 | +4 | +14 | +24 | +34 | +45 | +56 |

The ring bench at tt, 27 C also prints tau1 = 164.02 ps, tau2 = 145.79 ps and a ratio error rho of +0.9 ppm. Over the corners and temperatures rho ranges from -0.24 % (ff_hot, -40 C) to +0.31 % (ss_cold, 125 C), above the 0.1 % that the resolution budget allows, so the corner and mismatch work still has to bring it down. The supply current at ff_hot (895 uA) is above the 800 uA that the specification sets at typical.

## Layout

The ring pair `gro_pair` is the one block drawn so far. `layout/gro_pair.py` reads each stage's devices from `spice/gro_pair.spice` and draws the pair with klayout.db, so a change of device kind, size or count in the netlist needs no change to the script. `make layout` writes `build/layout/gro_pair.gds` (never committed), and `make plot` draws `doc/gro_pair_layout.png` from it.

![Drawn ring pair](doc/gro_pair_layout.png)

Each stage is one column: NMOS in the lower half, PMOS in the upper half, and a tap row at the bottom, in the middle and at the top. Stage k of X stands beside stage k of Y, and the pairs stand in the order 0, 8, 1, 7, 2, 6, 3, 5, 4 along the row, so every ring hop spans one or two pairs and no wire returns over the whole row. A dummy stage closes each end and the reset inverter stands at the left. Every stage is wired identically, and both rings are routed alike:

- The nets of a column run on metal 2 spines at its left. Spines that never overlap share a lane, and the ring node spines lie next to the devices with a free lane between them.
- The ring hops run on metal 3 between the middle taps, three tracks a ring, the two rings mirrored about the gap between them. The two hops that span one pair (4 to 5 and 8 to 0) are drawn as long as the others.
- Each enable and the two resets have a metal 3 track over the columns, 1.5 um beyond the gates that they drive, so every enable spine is equally short. VCTRL and VSS run in a band below the row, VDD in a band above.

The cell is 191.2 um by 60.9 um (11,652 um2). The hop track from stage 4 to stage 5 of ring Y ends 3.6 um beyond the right end of the row, and the one from stage 8 to stage 0 of ring X 0.8 um beyond the left end.

### Extracted wiring

The wiring below is the capacitance that Magic extracts (capacitance only) on each net of the drawn pair, from `signoff run -j 2 signoff/gro_pair.toml`. The tap p is the port Xp or Yp.

| Tap | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| X (fF) | 18.1 | 18.0 | 17.6 | 18.4 | 17.7 | 17.6 | 17.7 | 18.4 | 18.4 |
| Y (fF) | 17.7 | 17.5 | 16.8 | 17.9 | 17.2 | 17.2 | 17.2 | 17.8 | 17.8 |

| Net | ENX | ENXB | ENY | ENYB | rst | RSTB | VCTRL |
|---|---|---|---|---|---|---|---|
| Wiring (fF) | 30.4 | 29.3 | 28.3 | 28.5 | 34.8 | 31.6 | 93.2 |

The nodes of a ring lie within 4.5 % (X) and 6.7 % (Y) of each other, and each enable within 3.7 % of its complement. The rows node_wiring_spread and enable_wiring_balance of `signoff/gro_pair.toml` hold both to 10 %. The whole pair carries 1070 fF of wiring. About 13 fF of each node lies in its two stages (spines, drain contacts and load gates), so the node wiring stays well above the 4 fF that the load units were sized for.

### Pair and hold on the extracted rings

| Corner | tau1 (ps) | tau2 (ps) | Step (ps) | rho |
|---|---|---|---|---|
| tt | 203.79 | 184.17 | 19.62 | +1.67 % |
| ss_cold | 313.98 | 284.32 | 29.66 | +1.87 % |
| ff_hot | 165.57 | 149.44 | 16.13 | +1.54 % |

These come from the pair bench of `signoff/gro_pair.toml` (the extracted pair alone, each tap loaded by a tap buffer's input stage), about 17 s of CPU a corner. The step row (9 to 42 ps) is met at every corner. The ratio error is far outside its 0.1 % budget because the load units were sized against 4 fF of wire, and they must be sized again against this netlist.

The hold bench of `signoff/tdc.toml` at ff_hot, with this extracted pair and the tap buffer's schematic, gives a drift of 0.147 LSB across the 20 ns gated-off interval (limit 0.25 LSB), in about 150 s of CPU.

## Getting started

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`, with the SKY130 PDK under `$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Convert the twelve test intervals once at typical and print their codes (about 20 minutes, two ngspice runs at a time):

```
make convert
```

Build everything and run every test, then `signoff run` on each configuration in `signoff/`:

```
make test
```

`bash .ci/run` does the same on a fresh machine after installing the packages.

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

Each CLK period is one frame. The falling edge of CLK starts a clear pulse of about 0.3 ns in the edge-order detector, and the gate driver arms both rings 0.9 ns after CLK falls. The first of START and STOP then starts the slow ring X, the second starts the fast ring Y, and both rings stop together about ten Y taps after Y started. The window from ENY rising to ENY falling is 1.52 ns at tt, 2.30 ns at ss_cold and 1.19 ns at ff_hot (`driver` bench, `window_ns`). The rising edge of CLK reads the matrix, the lap counters, SIGN and DONE, which are static by then, and the code of that frame appears on CODE, VALID and OVR after the decoder's clock-to-output delay.

Both edges must arrive at least 1.5 ns after CLK falls, and the later edge at least 4.5 ns before CLK rises. The first frame after RSTB only primes the decoder and reads VALID low.

## Bad input

`make errors` runs each case below from reset as one priming frame, the frame under test and two normal frames (T = +0.5 ns), and checks the response that the design gives.

| Case | Frame under test | Response required | Codes of the four frames (VALID) | Result |
|---|---|---|---|---|
| missing_stop | START only | VALID low for this frame and the next | 0 (0), 0 (0), 0 (0), +27 (1) | as required |
| late_stop | START at 2.5 ns, STOP 2 ns before CLK rises | rings forced off, VALID low for this frame and the next | 0 (0), 0 (0), 0 (0), +28 (1) | as required |
| start_in_clear | START 0.2 ns after CLK falls, STOP at 2.5 ns | START ignored, so an edge is missing | 0 (0), 0 (0), 0 (0), +27 (1) | as required |
| coincident | START and STOP together | code near zero, within 2 LSB | 0 (0), -1 (1), +26 (1), +28 (1) | as required |
| extra_start | START at 2.5 and again at 2.9 ns, STOP at 3.5 ns | the second START ignored, T = 1.0 ns | 0 (0), +55 (1), +27 (1), +28 (1) | as required |
| over_range | T = +3.0 ns | CODE +127 with OVR | 0 (0), +127 (1, OVR), +26 (1), +28 (1) | as required |

These come from one run of `make errors` at tt on the schematic (six ngspice runs side by side, 620 to 770 s of CPU each). Every frame after a bad one converted again without RSTB.

A gap of many frames without edges at the fast corner can let a held ring node leak past its tap buffer's threshold and leave one lap counter a lap ahead until RSTB. The design does not recover from this by itself yet, so RSTB must be applied after such a gap (listed as open in `signoff/pending`).

## Run time

Every ngspice run of the whole converter spends about 250 s of CPU expanding the subcircuits of the PDK's transistor models, and about 200 s more in the transient of four frames. The convert bench therefore runs its twelve intervals as four runs of one priming frame and three intervals, side by side, and the offset bench runs its eight conversions as two runs of four.

| Run | ngspice runs | CPU of each run |
|---|---|---|
| convert, one corner | 4 runs of 4 frames, 2 at a time | 510 to 660 s (ss_cold the longest) |
| offset, one mismatch sample | 2 runs of 5 frames, side by side | 780 to 850 s |
| errors (`make errors`) | 6 runs of 4 frames, side by side | 620 to 770 s |
| rings, one corner and temperature | 1 run, 8.5 ns with the matrix loaded | about 435 s |
| hold (ff_hot) | 1 run of several stop phases | about 400 s |
| startup, saff, edge, driver | 1 run each | 20 to 85 s |

The whole `signoff run -j 4` took 56 minutes of wall time on 8 cores, with at most eight ngspice runs at once. Every converter run takes about 2 GB of memory, so running more at once on a 24 GB machine ends in the kernel's out-of-memory killer. The whole run needs about 250 minutes of CPU, so on a machine with two cores it would not finish within two hours.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block: `gro_pair`, `tap_buffer`, `saff`, `saff_matrix`, `edge_order`, `gate_driver`, `tdc_core` |
| `rtl/` | lap counters, decoder and the d_cosim wrapper in SystemVerilog |
| `benches/` | ngspice testbenches, the converter benches in Python and their measurement code |
| `model/` | the reference decode written from the equations of the converter |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | pytest suites, logic testbenches and test inputs |
| `doc/` | the design review table and one note per design failure met so far |
