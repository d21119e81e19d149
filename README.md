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

The converter configuration `signoff/tdc.toml` simulates the ring pair from its drawn layout, extracted by Magic with wire capacitance (the layout key of `gro_pair`), and every other block from its schematic: hand-written netlists with junction areas and estimated wire capacitors. The ring pair's own configuration `signoff/gro_pair.toml` checks the drawing (see Drawn ring pair). The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 125 C). Rows that are not met, or not measured yet, are listed in `signoff/pending`.

The figures of the convert, offset and offset_late_start benches in the tables below come from the clean-clone CI run of commit e1bc025 (`bash .ci/run`, which calls `signoff run -j 4` on each configuration), the present circuit. Every other figure comes from the clean-clone CI run of commit 313a674, recorded under Run time, made on the circuit before the window timer and the hold of ring Y changed, except where a row names another run. The datasheet (`doc/datasheet.md`) gives the same figures per corner as a user guide. "Extracted pair" means the ring pair from its layout and the other blocks from their schematics.

| Row | Limit | Figure (worst over the corners run) | Source |
|---|---|---|---|
| monotonic_tt | at least 1 code | 6 codes (CI run of e1bc025) | extracted pair |
| linearity_tt | at most 2 LSB | 1.899 LSB (CI run of e1bc025) | extracted pair |
| monotonic (tt, ss_cold, ff_hot) | at least 1 code | 4 codes at ss_cold (6 at tt, 8 at ff_hot) (CI run of e1bc025) | extracted pair |
| linearity (tt, ss_cold, ff_hot) | at most 2 LSB | 1.899 LSB at tt (0.884 at ss_cold, 1.234 at ff_hot) (CI run of e1bc025) | extracted pair |
| step (every corner at -40, 27 and 125 C) | 9 to 42 ps | 15.35 ps (ff_hot, -40 C) to 38.16 ps (ss_cold, -40 C) | extracted pair |
| step on the drawn pair alone (`signoff/gro_pair.toml`) | 9 to 42 ps | 18.57 ps (ff_hot) to 37.89 ps (ss_cold) | extracted |
| supply_current (tt) | at most 800 uA | 798.8 uA (CI run of e1bc025), mean over the twelve intervals, with the logic's load on the core outputs (see below) | extracted pair |
| offset (tt, 5 mismatch samples) | -2 to +2 LSB | -1.000 to +1.125 LSB over the five samples, every conversion valid (CI run of e1bc025) | extracted pair |
| hold_drift (ff_hot) | at most 0.25 LSB | 0.097 LSB | extracted pair |
| startup | exactly 1 wavefront | 1 in each ring at every corner | extracted pair |
| resolution (ss_cold at -40 and 125 C) | at most 8 ps (stretch 4 ps) | 32.62 ps at -40 C and 25.37 ps at 125 C, worst of eight draws, open | model, parameters from the extracted pair |
| model_agreement (tt, ss_cold, ff_hot) | at most 1 LSB rms | 1.155 (tt, open), 0.707 (ss_cold), 0.957 LSB (ff_hot) (CI run of e1bc025) | model against the extracted pair |
| logic_bench | no failure | 0 frames differ from the reference decode (20,000 random, 3,000 through the lap counters, the directed cases with 3,000 frames of moved rows and 52 recorded converter frames) | RTL in Icarus |
| logic_reset | no unknown output | 0 of 22 output bits unknown after reset | RTL in Icarus |
| setup_slack, hold_slack, route_violations | at least 0 ns, at least 0 ns, none | not measured in CI; `make flow` outside CI gave -3.98 ns (open), +0.169 ns and 0 (see OpenROAD flow) | routed logic |

The project adds rows of its own for the blocks.

| Row | Limit | Figure | Source |
|---|---|---|---|
| rho (every corner at -40, 27 and 125 C) | within 1,000 ppm | +117 ppm (ss_cold, -40 C) to +3,364 ppm (tt, 125 C), open | extracted pair |
| rho_mismatch (tt, 8 samples) | sigma at most 1,000 ppm | 2,282 ppm, open | extracted pair |
| slip (every corner) | at most 0.1 steps | 0.68 (tt), 0.48 (ss_cold), 0.87 (ff_hot), open | extracted pair |
| enable_start_mismatch, enable_stop_mismatch (tt, 8 samples) | sigma at most 0.6 ps | 0.726 ps (start, open, clean-clone CI run of c04c5de) and 0.35 ps (stop) | extracted pair |
| edge_order_start_first_mismatch, edge_order_stop_first_mismatch (tt, 8 samples) | sigma at most 0.6 ps | 0.89 ps (open) and 0.54 ps (met) | schematic |
| enable_start_skew, enable_stop_skew | within 1 ps | -0.29 to +0.60 ps (start), -0.49 to -0.03 ps (stop) | extracted pair |
| offset_every_conversion_valid (tt, 5 samples) | no conversion lost | none (CI run of e1bc025) | extracted pair |
| offset_late_start, offset_late_start_every_conversion_valid (tt, 8 samples) | -2 to +2 LSB, no conversion lost | -1.125 to +1.500 LSB, none lost, START and STOP coincident 3.0 ns after CLK falls (CI run of e1bc025) | extracted pair |
| window_taps | at least 10 Y taps | 10.84 (ss_cold) to 10.97 (tt), signoff sim of the driver bench while designing | extracted pair |
| edge_skew, edge_sign | at most 1 ps, no SIGN error | 0.83 ps (tt) to 1.07 ps (ss_cold), open; no SIGN error | schematic |
| saff_decides | no stale decision | none | schematic |
| startup_first_tap | tap 0 first | tap 0 in each ring at every corner | extracted pair |
| stop_before_tap_covered | at least 1 frame | 7 to 11 frames (CI run of e1bc025) | extracted pair |
| every_frame_valid | no frame lost | none at tt, ss_cold and ff_hot, with the later edge at its latest (CI run of e1bc025) | extracted pair |
| taps_quiet_at_capture | at least 0.3 ns | 0.441 ns (ss_cold), 1.867 ns (tt), 2.447 ns (ff_hot) (CI run of e1bc025) | extracted pair |
| ascending_every_frame_valid | no frame lost in the ascending run | none at tt, ss_cold and ff_hot (CI run of e1bc025) | extracted pair |
| ascending_monotonic, ascending_linearity | rising codes, at most 2 LSB | 5, 3 and 9 codes; 1.297 (tt), 1.079 (ss_cold), 0.677 LSB (ff_hot) (CI run of e1bc025) | extracted pair |
| node_wiring_spread (`signoff/gro_pair.toml`) | at most 10 % | 8.4 % | extracted |
| enable_wiring_balance (`signoff/gro_pair.toml`) | at most 10 % | 11.9 %, open | extracted |

The twelve intervals of the convert bench's two interleaved runs gave these codes (CI run of e1bc025). The fitted step is 24.37 ps at tt, 38.29 ps at ss_cold and 19.07 ps at ff_hot, and the supply current, the mean over the twelve intervals from -1.0 to +1.0 ns, is 798.8, 652.1 and 1,046.4 uA (the specification sets its 800 uA limit at typical only). The current rises with |T|, because ring X runs for |T| longer than ring Y in every conversion.

| T (ns) | -1.000 | -0.818 | -0.636 | -0.455 | -0.273 | -0.091 | +0.091 | +0.273 | +0.455 | +0.636 | +0.818 | +1.000 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CODE, tt | -40 | -34 | -28 | -19 | -10 | -4 | +5 | +11 | +19 | +26 | +33 | +41 |
| CODE, ss_cold | -26 | -21 | -16 | -12 | -8 | -2 | +2 | +7 | +11 | +16 | +22 | +27 |
| CODE, ff_hot | -52 | -43 | -34 | -24 | -14 | -5 | +5 | +13 | +24 | +34 | +42 | +53 |

Each code carries the first-order shaped quantization error of its frame, so neighbouring codes step by one more or one less than the interval alone gives. The convert bench places the later edge of every frame at its latest, with its ramp ending 4.5 ns before CLK rises and 3 ns pulses on START and STOP, because there the rings stop closest to the capture. The earliest edge, 1.5 ns after CLK falls, is where the driver bench places REQX, and the rings are released before it (see Timing and `doc/failures/ring_release_late.md`).

The supply current holds for the load that the logic puts on the core. Each tap line (XT0 to XT8 and YT0 to YT8) carries the clock pins of the four Johnson flip-flops of its lap counter and 15 fF of wire, and each matrix output, SIGN and DONE carries one D pin and 10 fF of wire. The pins are those of sky130_fd_sc_hd__dfrtp_1 at tt (1.788 fF for CLK and 1.977 fF for D), and the wire allowance is about 125 um and 80 um of metal 2. The convert bench puts exactly this load on every output (`benches/converter_deck.py`). More wire or more pins on these lines raises the current. The supply current is the row with the least margin (1.2 uA, signoff sim of this circuit while designing). Most of it goes into the rings and the tap lines while the rings run, so it follows the length of the window, about ten Y taps from ring Y's start. Only ring X carries complement stages, which drive the DB inputs of the matrix (`doc/failures/supply_current_logic_load.md`). The hold of the tap buffers costs current (14.8 uA at tt in its first form, one hold a ring, split by block in a diagnostic deck while designing), and a narrower second stage in each tap buffer and a narrower pass gate in each complement stage pay for it (`doc/failures/taps_after_done.md`). The edge-order detector reads about 21 ps of REQY - REQX at exactly coincident edges (see `doc/failures/edge_order_mismatch.md`), which moves intervals within about 20 ps of zero by about one step.

## Drawn ring pair

`layout/gro_pair.py` draws the ring pair with klayout.db from `spice/gro_pair.spice`, so a change of device size or count in the netlist needs no change to the script. `make layout` writes `build/layout/gro_pair.gds` and the LVS netlist `build/lvs/gro_pair.spice`, which is the schematic without its estimated wire capacitors. `make plot` draws the picture below. Neither the GDS nor the extraction is committed.

![Drawn ring pair](doc/gro_pair_layout.png)

Each stage is one column, with NMOS below, PMOS above and tap rows at the bottom, middle and top. Stage k of X stands beside stage k of Y in the order 0, 8, 1, 7, 2, 6, 3, 5, 4, so every ring hop spans one or two stage pairs and no wire returns over the whole row. A dummy stage closes each end. The devices of a load unit are drawn as shared rows, and each unit has three metal 2 stubs the height of the column beside the output spine, which give it the node's share of wiring. The local enable inverters of each ring stand at its own end of the row, X's at the left beside the reset inverter and Y's at the right, one column for the header inverter and one for the footer inverter. Ring hops run on metal 3 between the middle taps, and xhead, xfoot, yhead, yfoot and the resets have their own metal 3 tracks over the stages. ENX, ENXB, ENY, ENYB and VDD run in the band above the row, VCTRL and VSS in the band below.

The cell is 249.1 um by 83.7 um (20,878 um2). `signoff run signoff/gro_pair.toml` finds no error in Magic's full rules or the kit's KLayout deck, netgen matches the 208 devices and 26 ports, and the planted layout fault (one Y stage drawn with the X load count) is caught by LVS.

Neither deck of that run judges the enclosure of a diffusion or tap by its drawn implant, 0.125 um (nsd.5a, psd.5a): the kit's KLayout deck has no such rule, and Magic's run, which reads the implants to type the diffusion under them, passes a tap that reaches its implant's edge. `layout/implant_check.py` checks these two rules with klayout.db, excusing an edge where nsdm butts against psdm, and `tests/test_implant_check.py` runs it on the pair as `make layout` draws it and on small cases with a known answer. The well and substrate taps stop 0.125 um short of their implant at the cell's left and right edges, and the check finds none of either rule in the pair.

| Extracted wiring | Capacitance |
|---|---|
| ring X nodes, two units each | 36.2 to 38.8 fF |
| ring Y nodes, one unit each | 30.3 to 32.9 fF |
| xhead / xfoot | 61.1 / 56.3 fF |
| yhead / yfoot | 60.9 / 54.5 fF |
| ENX, ENXB, ENY, ENYB | 11.8 to 13.4 fF |
| whole pair | about 1,950 fF |

These come from Magic's capacitance-only extraction. The nodes of a ring lie within 8.4 % of each other (row `node_wiring_spread`, at most 10 %). Each header enable carries more wiring than its footer enable, because the header inverter is wider, and the row `enable_wiring_balance` (at most 10 %) is listed as open; a 2.4 fF load on yfoot keeps the footers of the two rings turning on together, which the enable skew rows check.

About a third of each node's wiring is coupling to other ring nodes. With units of devices alone, the ratio of the two rings moved by 3,700 ppm between ss_cold and ff_hot; the stubs take most of that out, but the ratio still rises by about 2,000 to 2,900 ppm from -40 to 125 C at every corner (`doc/failures/ring_ratio_drawn_tracking.md`). The units are centred at ss_cold, where the resolution row is judged. The drawn stacks also carry larger internal nodes than the schematic, which makes the slip of one stop and restart larger on the extracted pair (`doc/failures/ring_slip_held_polarity.md`).

Because the drawn wiring makes both rings slower than their schematic, the window timer of the gate driver was lengthened, and the driver bench now prints the window in Y taps of the rings it drives (row `window_taps`). Before that, whole converter runs on the extracted pair read wrong codes, because the window held fewer than nine fresh matrix rows. The timer now runs from the first Y tap that rises after ring Y starts, through stages with high-threshold PMOS that follow the rings over supply and temperature, so every frame holds nine fresh rows whatever phase ring Y was held at, also when a held Y node crossed its buffer's threshold before the start (`doc/failures/window_held_tap.md`). Ring Y then stops at the same phase of its taps in every frame.

## Model of errors and noise

`model/` converts intervals as the converter does, frame by frame, with both rings' phases carried from one conversion to the next, and decodes every frame with the reference decode of the logic (`model/decode.py`). Its parameters come from block runs that the bench using them makes at its own corner, and nothing is kept between benches: the rise and fall delay of every stage of both rings (a 3.9 ns ring deck), the time each ring loses over a stop and restart against its held phase (the first five frames of the slip bench), the start and stop skews and the window (driver bench), the order-dependent skew of the edge-order detector (edge bench), and a ring-jitter estimate from `.noise` on one stage of each ring. `doc/model.md` describes the block runs and the limits of the model.

The `model` bench draws the ring deck under eight fixed-seed mismatch draws (seeds 1 to 8; the other blocks are nominal), runs the model on 4,096 conversions of a 0.8 ns sine of 41 cycles (near fs/100), and takes the in-band rms of the code error after a gain and offset fit, at OSR 16, times sqrt(12). It prints every draw and the worst as `resolution_ps`. The convert bench runs the same model on its own twelve intervals, from the same reset state and with parameters from its own nominal block runs, and prints `model_error_lsb`, the rms of model code minus transistor code.

The CI run gave these figures at ss_cold, where the step is largest. The model bench took 270 s of CPU for its block decks at -40 C and 248 s at 125 C.

| Draw (seed) | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| resolution at -40 C (ps) | 27.38 | 6.41 | 17.94 | 11.40 | 3.63 | 14.17 | 7.69 | 32.62 |
| resolution at 125 C (ps) | 23.57 | 11.53 | 15.05 | 7.88 | 8.34 | 11.90 | 8.28 | 25.37 |

The jitter estimate is 0.17 ps per conversion at -40 C and 0.28 ps at 125 C, and the quantization alone gives about 0.085 step (3.2 ps). What sets the figure is two errors that enter as a constant times SIGN. The ratio spread under mismatch makes 80ρ reach 0.2 to 0.4 steps, and at -40 C ring X loses about 11 ps more than ring Y at each restart. The row is open (`doc/failures/model_resolution_ss_cold.md`). The model agrees with the transistor codes within 1.155 LSB rms at tt (open), 0.707 LSB at ss_cold and 0.957 LSB at ff_hot (CI run of e1bc025).

The planted fault `tests/faults/gro_pair_x_stage_missing_unit.patch` leaves one load unit out of an X stage. In a run of the model bench at ss_cold and -40 C while designing it moved the worst resolution from 31.3 to 43.9 ps, but the resolution row fails without it, so the sign-off's faults check cannot count it as caught. It has no `[[fault]]` entry yet and is listed in `signoff/pending`.

## Logic

`rtl/` holds a 4-flop Johnson counter and a 5-bit octet counter for every tap of both rings and the decoder. The decoder captures the matrix, SIGN, DONE and the eighteen lap counts at the rising edge of CLK and decodes them during the next frame, so CODE, VALID and OVR of a conversion appear one frame after its capture. It drops VALID unless every matrix row holds a run of 4 or 5 ones, the rows' top taps step as converter frames do (0, 1 or 2 taps; a 2 right after a stay, or two steps after one and followed by a stay), the newest row agrees with its lap counter and the lap counts form one staircase. The row rule was taken from 52 frames of the transistor-level converter at tt (`tests/cases/converter_frames.txt`, `doc/failures/decoder_row_checks_reject_frames.md`, `doc/failures/late_y_row_rejected.md`).

The `logic` bench runs the RTL in Icarus on every frame of the decoder cases, 20,000 random frames, 3,000 frames through the lap counters, the recorded converter frames and the directed cases, and compares CODE, VALID, OVR and M with the reference decode (`failures`). A reset test counts the output bits that are still unknown after RSTB (`unknown_outputs`). The planted fault `tests/faults/decoder_wrap_2048.patch` makes the decoder wrap M at 2048 in place of 2304 taps, and the logic bench catches it.

A stale top bit in the newest row, the case of the design review that the row checks were meant to catch, is still missed in 19.4 % of random frames, because the stays and steps of two taps that real frames show let it pass. The review's frame reads VALID 1 and CODE 19 where 17 is right. Its two decoder tests stay in as expected failures, and the item is listed in `signoff/pending`.

## OpenROAD flow of the logic

`flow/run_flow.py` runs the logic (`tdc_logic`, without the d_cosim wrapper) through the kit's stock ORFS flow for sky130hd with `flow/config.mk` and `flow/constraint.sdc`: CLK at 20 ns, the tap clocks of the lap counters at 1.0 ns (the fastest lap, ring Y at ff_hot and -40 C, is 9 × 123.18 ps on the extracted pair), CORNERS = slow fast (ss, 1.60 V, 100 C and ff, 1.95 V, -40 C) with a 5 % derate, and input delays on SIGN, DONE, the matrix and the tap clocks from the read timing. It times the routed design one corner at a time and prints `setup_slack_ns`, `hold_slack_ns`, `violations` and the tap domain's own `tap_setup_slack_ns`.

A run costs about 57 CPU-minutes (31.6 minutes on two cores), most of it in pin access and the first iterations of detailed routing (`doc/failures/flow_routing_cost.md`). That is more than the CI budget leaves, so the flow runs as `make flow` (`sweeps/flow.toml`) outside CI, and its three rows stand in `signoff/pending` as not measured in CI. Its last run, on the pipelined decoder before the row checks took their present form, gave:

| Figure | Value |
|---|---|
| setup_slack_ns | -3.98 (slow library; -0.105 at the fast one) |
| hold_slack_ns | +0.169 (fast library; +0.661 at the slow one) |
| tap_setup_slack_ns | -1.39 (slow library; +0.18 at the fast one) |
| violations | 0 |

Three kinds of path miss setup at the slow library. The decode stage holds 23.4 ns of logic against the 20 ns frame. A lap count reaches its capture flop through the tap clock tree, the last Johnson flop, the octet flop and a subtraction, which is far longer than the 0.9 ns read window (`doc/failures/decoder_read_window.md`). The Johnson loop of each lap counter needs about 1.17 ns with the fastest flop of the library at that corner, longer than the fastest lap itself, so no sizing closes it while the constraint pairs the fastest ring with the slowest logic (`doc/failures/lap_counter_tap_period.md`).

## Getting started

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`, with the SKY130 PDK under `$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Convert the twelve test intervals once at typical and print their codes (two ngspice runs of about 440 s of CPU each, side by side, and the model's block decks, about 260 s, so about 12 minutes):

```
make convert
```

It echoes each run's progress, prints the codes as a table with the fitted step, and exits 0 when every measured frame reads VALID high. The job also prints what `signoff sim` said about the rows, which includes the model's agreement, and its exit status.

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
| `make flow` | the OpenROAD flow of the logic (`sweeps/flow.toml`), about 57 CPU-minutes |
| `make plots` | the datasheet's plots from the last `signoff run` of the converter |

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

Each CLK period is one frame. The falling edge of CLK starts a clear pulse in the edge-order detector and in the gate driver. The gate driver is armed while CLK is low, and it releases both rings once its clear pulse has reset DONE. The detector clears its records, and with them REQX and REQY, from DONE of the frame before until its clear pulse ends, so no request of the last frame stands when the rings are released. The first of START and STOP starts the slow ring X, the second starts the fast ring Y, and both rings stop together a fixed delay after the first Y tap that rises once ring Y runs, about ten Y taps after ring Y started at every corner. The gate driver's reset sets DONE, so a request that came up with the supply is cleared before the rings are first released.

| Corner | Records' clear ends (ns after CLK falls) | Rings released (ns after CLK falls) | Window, ENY rising to falling (ns) | Window in Y taps |
|---|---|---|---|---|
| tt | 0.60 | 0.84 | 1.94 | 10.99 |
| ss_cold | 0.81 | 1.21 | 2.96 | 10.43 |
| ff_hot | 0.55 | not run | 1.49 | 10.75 |

The clear and window figures come from the `edge` bench (`clear_ns`) and the `driver` bench (`window_ns`, `window_taps`) of the CI run named under Results. The release time is where the driver's halt net falls through mid-rail, read from a probe deck of the detector, the driver and the extracted pair run with `signoff sim` at tt and ss_cold while designing (not at ff_hot). An edge 1.5 ns after CLK falls then starts its ring as a later edge does; the driver bench places REQX there. The rising edge of CLK captures the matrix, the lap counters, SIGN and DONE. The tap buffers of ring X hold their taps from DONE, and those of ring Y from about one Y tap later, until the clear (`spice/tap_hold.spice`). Each Schmitt trigger's stack is then cut off and a keeper holds its output. Ring Y's hold waits because ring Y stops just after one of its nodes crossed mid-rail, and that node's trigger is still deciding. In reset the taps track, so that they follow the preset ring nodes. Tap edges already inside the buffers when the rings stop still reach the tap lines after DONE, and the convert bench, which puts the later edge at its latest, reports the shortest time from the last of them to the rising CLK (row `taps_quiet_at_capture`). A ring node that drifts across its buffer's threshold while the rings are held moves its tap just after the clear, before either ring starts, and is counted in that frame (`doc/failures/taps_after_done.md`). The decoder works on the captured frame during the next frame, and its code appears on CODE, VALID and OVR at the rising edge after that, one frame after the capture.

Both edges must arrive at least 1.5 ns after CLK falls, and the later edge at least 4.5 ns before CLK rises. The first frame after RSTB only primes the decoder and reads VALID low. A frame without DONE (an edge missing or too late) leaves its request standing into the next frame, which the rings then see before the detector's clear removes it; that next frame only primes the decoder and reads VALID low, as the specification requires.

## Bad input

`make errors` runs each case below from reset as one priming frame, the frame under test and two normal frames (T = +0.5 ns), and checks the response that the design gives. The step that the extra_start case is judged against comes from the last normal frame of every case (24.39 ps in the run below). The command prints `cases_differ` and exits non-zero when any case differs.

| Case | Frame under test | Response required | Codes of the four frames (VALID) | Result |
|---|---|---|---|---|
| missing_stop | START only | VALID low for this frame and the next | 0 (0), 0 (0), 0 (0), +21 (1) | as required |
| late_stop | START at 2.5 ns, STOP 2 ns before CLK rises | rings forced off, VALID low for this frame and the next | 0 (0), 0 (0), 0 (0), +21 (1) | as required |
| start_in_clear | START 0.2 ns after CLK falls, STOP at 2.5 ns | START ignored, so an edge is missing | 0 (0), 0 (0), 0 (0), +20 (1) | as required |
| coincident | START and STOP together | code near zero, within 2 LSB | 0 (0), +1 (1), +20 (1), +20 (1) | as required |
| extra_start | START at 2.5 and again at 2.9 ns, STOP at 3.5 ns | the second START ignored, T = 1.0 ns | 0 (0), +40 (1), +23 (1), +20 (1) | as required |
| over_range | T = +3.0 ns | CODE +127 with OVR | 0 (0), +125 (1), +20 (1), +21 (1) | **differs** |

These come from one run of `make errors` at tt on the present circuit, with `signoff sim` while designing, with the ring pair extracted (six ngspice runs side by side, 179 to 204 s of CPU each). Every frame after a bad one converted again without RSTB. The over_range case is a listed miss of the case, not of the design. With the fitted step of 23.96 ps at tt, T = +3.0 ns lies inside the code range (+127 steps are 3.04 ns), and +125 or +126 is its right code. With START 2.5 ns after CLK falls, the timing rule allows T up to +3.0 ns, so only an earlier START can take the converter beyond its range at tt.

A gap of many frames without edges at the fast corner can let a held ring node leak past its tap buffer's threshold and leave one lap counter a lap ahead until RSTB. The design does not recover from this by itself yet, so RSTB must be applied after such a gap (listed as open in `signoff/pending`).

## Crossed corners

`make crossed` runs the shortest bench of each block (saff, edge, driver, the light rings bench, slip and startup) at eight corners that the specification's ranges allow beyond the three locked ones, with the ring pair extracted. The corners are kept in `sweeps/crossed.toml`.

| Corner | Process, supply, temperature, passives |
|---|---|
| ss_hot | ss, 1.62 V, 125 C, res and cap high |
| ss_cold_hv | ss, 1.98 V, -40 C, res and cap high |
| ff_hot_lv | ff, 1.62 V, 125 C, res and cap low |
| ff_cold_hv | ff, 1.98 V, -40 C, res and cap low |
| ss_rc_low | ss, 1.62 V, -40 C, res and cap low |
| ff_rc_high | ff, 1.98 V, 125 C, res and cap high |
| sf, fs | skewed process, 1.8 V, 27 C |

Its last run, made on the circuits before the window timer changed, gave the figures below. On the present circuit only the driver bench (window_taps 10.35) and the convert bench were run at ff_hot_lv, with `signoff sim` while designing. The whole converter there converted every frame of its three runs, with linearity 1.064 LSB and 1.201 LSB in the ascending run, where the former window lost four of the twelve conversions (VALID low from T = +0.455 ns on).

| Row | Figure over the eight corners | Result |
|---|---|---|
| saff_decides | 0 stale decisions at every corner; resolution 158 ps (ff_cold_hv) to 686 ps (ss_rc_low) | met |
| edge_skew, edge_sign | 0.45 to 3.72 ps (ss_hot), 1.14 ps at ff_hot_lv and 1.07 ps at ss_rc_low, no SIGN error | edge_skew missed at three corners |
| enable_start_skew, enable_stop_skew | -0.43 to +0.60 ps (start), -0.65 to +0.28 ps (stop), with REQX 1.5 ns after CLK falls | met |
| window_taps | 9.92 (ff_hot_lv) to 12.29 Y taps, with the former timer | missed at ff_hot_lv, now 10.35 there |
| step (each corner at -40, 27 and 125 C) | 15.35 ps (ff_cold_hv, -40 C) to 38.19 ps (ss_hot, -40 C) | met |
| rho | -307 to +4,138 ppm (fs, 125 C) | missed, as at the locked corners |
| startup, startup_first_tap | one wavefront in each ring, tap 0 first, at every corner | met |
| slip | 0.42 to 1.05 steps at seven corners, 3.81 steps at ff_cold_hv | missed, as at the locked corners |

What failed at a crossed corner in that run: the window at ff_hot_lv, where the rings were slow against the former timer, the detector's edge_skew at ss_hot, ff_hot_lv and ss_rc_low, the tail of its coincident-edge error, and the ratio and slip rows that are open at the locked corners too. At ff_cold_hv one stop of ring X read 42 ps gained where its six other stops read 10 to 16 ps lost, which sets the 3.81 steps there; its cause is not traced. These are listed in `signoff/pending`, and the command exits non-zero while they are missed. The passives corners change nothing here, because these blocks hold no kit resistor or capacitor.

## Light ring bench

The rings bench loads each tap buffer with a kit-MOS gate load and a wire capacitor equal to its matrix line in place of the 81 SAFFs. The deck with the matrix is kept as `benches/rings_matrix.sp`, and `make rings-compare` runs both. One run of it on the extracted pair (before the local enable buffers were rebuilt as single inverters, which changed the pair's layout) gave:

| Corner | rho, light bench (ppm) | rho, with the matrix (ppm) |
|---|---|---|
| tt, 27 C | +813.44 | +813.45 |
| tt, 125 C | +2,228.0 | +2,228.1 |
| ff_hot, 27 C | +355.82 | +355.63 |
| ff_hot, 125 C | +1,626.1 | +1,626.1 |

The two agree within 0.2 ppm, well inside the 50 ppm that lets the light bench stand in for the matrix.

## Run time

The whole clean-clone CI of commit e1bc025 (`bash .ci/run` with an empty HOME, in a fresh clone) took 33 minutes 21 seconds of wall time on 8 cores and 147.6 minutes of CPU (8,748 s user and 107 s system, from `/usr/bin/time` around the run), with eight samples of the offset_late_start bench added. The clean-clone CI run of cd86b8b took 42 minutes 47 seconds and 189.3 CPU-minutes on the same machine, so the load of the machine moves these figures a lot; both stay within the 200 CPU-minutes that a two-core machine leaves in CI's 120 minutes. The earlier figures follow. The whole clean-clone CI of commit 313a674 (`bash .ci/run` with an empty HOME and CI=true, in a fresh clone) took 20 minutes 36 seconds of wall time on 8 cores and 89.5 minutes of CPU (5,291 s user and 80 s system, from `/usr/bin/time` around the run). On a two-core machine that is about 45 minutes of work, well within the 120 minutes that CI allows and the 200 CPU-minutes that such a machine leaves. `signoff run -j 4` runs at most eight ngspice processes at once, because every converter run takes about 2.3 GB of memory. The OpenROAD flow (about 57 CPU-minutes) is left out of CI and runs as `make flow`. The CI run of a10454a took 200 CPU-minutes, and each of its converter runs 399 to 477 s of CPU against 192 to 230 s in this run. Converter runs of this circuit made while designing, with other simulations running beside them, took 340 to 390 s, so the load of the machine moves these figures a lot.

A parse and operating point of a whole converter deck take about 11 s of CPU; the rest is the transient. Every transient uses ngspice's KLU solver, which halved it against the default sparse solver with the same codes within one LSB (`doc/failures/transient_cost.md`). Each converter run prints its CPU time and the elapsed time of its transient.

| Run | ngspice runs | Time of each run | Measured in |
|---|---|---|---|
| convert, one corner | 2 runs of 7 frames and one frame without edges, side by side | 192 to 230 s of CPU, and 97 to 109 s for the model's block decks | the CI run of 313a674, as each run prints it |
| offset, one mismatch sample | 1 run of 9 frames and one frame without edges | 251 to 265 s of CPU | as above |
| model, one temperature | 12 block decks, two at a time, and the model | 248 to 270 s of CPU for the block decks | as above |
| logic | Icarus runs of the logic bench and the reset test | 52 s of CPU | a `signoff sim` of the bench while designing |
| flow (`make flow`, not in CI) | the stock ORFS flow on two cores | 3,385 s user and 46 s system, 31.6 minutes | the recorded flow run |
| errors (`make errors`, not in CI) | 6 runs of 4 frames and one frame without edges, side by side | 267 to 325 s of CPU | the recorded `make errors` run |
| rings (light), one corner, temperature or sample | 1 run | 87 to 108 s elapsed | the CI run of a10454a, from the start and end of each run (one thread each) |
| hold (ff_hot) | 1 run of eight transients | 560 s elapsed | as above |
| slip, one corner | 1 run of eight frames | 298 to 324 s elapsed | as above |
| driver, one corner or sample | 1 run | 27 to 34 s elapsed | as above |
| startup, one corner | 1 run | 90 to 98 s elapsed | as above |
| edge, one corner or sample | 1 run | 30 to 42 s elapsed | as above |
| saff, one corner | 1 run | 23 to 28 s elapsed | as above |

## Files

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block: `gro_pair`, `tap_buffer`, `tap_complement`, `tap_hold`, `saff`, `saff_matrix`, `edge_order`, `gate_driver`, `tdc_core` |
| `rtl/` | lap counters, decoder and the d_cosim wrapper in SystemVerilog |
| `benches/` | ngspice testbenches, the converter benches in Python and their measurement code |
| `model/` | the reference decode and the model of errors and noise, written from the equations of the converter |
| `flow/` | the OpenROAD flow script, its configuration and constraints |
| `layout/` | the klayout.db script that draws the ring pair, the check of its implant enclosures (nsd.5a, psd.5a) and the script of its picture |
| `signoff/` | the sign-off configurations of the converter and of the drawn pair, the locked limits and the list of open items |
| `sweeps/` | the crossed corners for `make crossed`, and the flow bench for `make flow` |
| `tests/` | pytest suites, logic testbenches, test inputs and the planted faults |
| `doc/` | the datasheet (`doc/datasheet.md`), the model guide, the design review table, the plot script and one note per design failure met so far |
