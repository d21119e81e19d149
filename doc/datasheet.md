# pan-vernier datasheet

pan-vernier is a time-to-digital converter macro for SKY130 at 1.8 V. It converts the interval T between a rising START edge and a rising STOP edge into a signed 8-bit code once in every period of a 50 MHz sample clock. Its step is about 24 ps at typical and lies between 15 and 39 ps over process, supply and temperature. Between conversions both ring oscillators hold their phase, so the quantization error of one conversion is carried into the next and its spectrum is first-order shaped. You get the best resolution when you average or filter the codes of an interval that changes slowly against the sample rate, as in the phase detector of a digital PLL or an on-die jitter monitor.

## How it works

Two 9-stage gated ring oscillators form a two-dimensional Vernier. The first of START and STOP starts the slow ring X (tap interval 9Δ), the second starts the fast ring Y (tap interval 8Δ), and SIGN records which edge came first. At every rising tap of Y, one row of a 9 by 9 matrix of sense-amplifier flip-flops records which taps of X have risen. About ten Y taps after Y starts, timed from the first Y tap that rises, both rings are gated off together and hold their node voltages. On the rising edge of CLK the logic captures the matrix, the lap counts of both rings, SIGN and DONE. It forms the Vernier coordinate M = max(9J - 8I) over the nine newest rows, where J and I are the absolute tap indices of X and Y, and the code is SIGN × (M(n) - M(n-1)). The moment at which the rings stop drops out of the difference, and so do the constant delays of the flip-flops and buffers.

## Pins

| Pin | Direction | Description |
|---|---|---|
| START, STOP | in | rising edges to be compared, T = t(STOP) - t(START) |
| CLK | in | 50 MHz sample clock. The falling edge clears and arms the converter, the rising edge reads it |
| RSTB | in | active low. Presets each ring to one wavefront and clears the logic. Apply it with CLK stopped |
| VCTRL | in | static load bias of both rings. Tie it to VSSA through a low impedance (0 V at every corner) |
| CODE[7:0] | out | two's-complement code, LSB = Δ, saturating at +127 and -127 |
| VALID | out | CODE holds a valid conversion |
| OVR | out | the interval lay beyond the code range and CODE is saturated |
| VDDA, VSSA | supply | 1.8 V for the rings, matrix, edge-order detector and gate drivers |
| VDDD, VSSD | supply | 1.8 V for the synthesized logic |

## Operating conditions

| Quantity | Minimum | Typical | Maximum |
|---|---|---|---|
| VDDA, VDDD | 1.62 V | 1.8 V | 1.98 V |
| Junction temperature | -40 C | 27 C | 125 C |
| CLK frequency | | 50 MHz | 50 MHz |
| START and STOP rise time (50 ohm source) | | 50 ps | |
| Earliest edge after CLK falls | 1.5 ns | | |
| Latest edge before CLK rises | 4.5 ns | | |
| VCTRL | 0 V | 0 V | 0 V |

## Timing

Each CLK period is one frame. The falling edge of CLK starts a short clear pulse in the edge-order detector and the gate driver, which releases both rings once DONE of the last frame is cleared (0.84 ns after CLK falls at typical, 1.21 ns at ss_cold). The two edges of a conversion must then arrive while CLK is low, the earlier at least 1.5 ns after CLK falls and the later at least 4.5 ns before CLK rises. The gate driver stops both rings a fixed delay after the first Y tap that rises once ring Y runs, about ten Y taps after the later edge, and raises DONE. From then until the clear, the tap buffers of ring X hold their taps, and those of ring Y from about one Y tap later. Tap edges that were already inside the buffers when the rings stopped still reach the tap lines after DONE. An edge of ring X that the hold catches inside its trigger can arrive later, at any time until the clear, so the lap counts and the matrix are not static from DONE. The row taps_quiet_at_capture gives the time that is left before CLK rises when the later edge comes at its latest. A ring node that drifts across its buffer's threshold while the rings are held moves its tap just after the clear, before either ring starts, and the lap counter counts it in that frame.

| Event | Time |
|---|---|
| rings released | CLK falling + 0.84 ns (tt), + 1.21 ns (ss_cold) |
| earlier edge | at least CLK falling + 1.5 ns |
| later edge | at least 4.5 ns before CLK rising |
| DONE | about ten Y taps after the later edge (a Y tap is 152 ps at ff_hot to 306 ps at ss_cold in the slip bench) |
| capture | CLK rising |
| CODE, VALID, OVR of that conversion | after the next CLK rising edge, one frame after the capture |

The first conversion after RSTB only primes the decoder and reads VALID low. A frame without DONE (an edge missing or later than the timing allows) reads VALID low, and so does the frame after it, which primes the decoder again.

## Using the codes

The logic captures a conversion at the rising edge of CLK that ends its frame and decodes it during the next frame, so CODE, VALID and OVR of frame n are registered at the rising edge that ends frame n + 1 and stay until the next rising edge. Read them on the falling edge of CLK or later. M, the Vernier coordinate of the frame modulo 2304, is kept inside the logic for the next difference.

| Output | Meaning |
|---|---|
| CODE[7:0] | SIGN × (M(n) - M(n-1)) in steps, two's complement, saturated at +127 and -127 |
| VALID | both edges came within the armed window, DONE rose, the lap counts and the matrix agree, and the frame before passed the same checks |
| OVR | the difference lay beyond ±127 steps and CODE is saturated |

CODE reads 0 whenever VALID is low. A code carries the first-order shaped quantization error of its frame, so neighbouring codes of a constant interval differ by one step now and then, and their average converges on T/Δ. To measure a slowly moving interval, average or low-pass filter the codes. With an oversampling ratio of 16, the in-band error is the equivalent resolution in the table below.

The decoder drops VALID when a matrix row does not hold a run of 4 or 5 ones, when the rows' top taps do not step as the Vernier allows (a row may be off by one tap, as the spread of the tap lines under mismatch gives), or when the newest row disagrees with its lap counter. A stale top bit in the newest row can still pass these checks in 19.4 % of random frames and then moves the code by one or two steps (see Limitations).

## Performance

The figures of the convert, offset and offset_late_start benches below come from the clean-clone CI run of commit e1bc025 (`bash .ci/run`, which calls `signoff run` on each configuration), the converter of this datasheet. The other rows keep the figures of the clean-clone CI run of commit 313a674, made on the circuit before the window timer and the hold of ring Y changed, and say so in their source, except where the source names another run. "Extracted pair" means the converter with the ring pair from its drawn layout (Magic, wire capacitance) and the other blocks from their schematics. The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 125 C).

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| step Δ at -40 / 27 / 125 C | 9 to 42 ps | 23.48 / 23.64 / 23.66 ps | 38.16 / 35.94 / 33.80 ps | 15.35 / 16.81 / 18.51 ps | rings bench, extracted pair, CI run of 313a674 (circuit before the window timer changed) |
| fitted step of the twelve intervals | | 24.37 ps | 38.29 ps | 19.07 ps | convert bench, extracted pair, CI run of e1bc025 |
| smallest code step over the twelve intervals (monotonic) | at least 1 | 6 | 4 | 8 | convert bench, extracted pair, CI run of e1bc025 |
| largest distance from the straight-line fit (linearity) | at most 2 LSB | 1.899 LSB | 0.884 LSB | 1.234 LSB | convert bench, extracted pair, CI run of e1bc025 |
| conversions that read VALID low, with the later edge at its latest, interleaved and ascending runs | none | none | none | none | convert bench, extracted pair, CI run of e1bc025 |
| time from the last tap edge to the rising CLK, with the later edge at its latest | at least 0.3 ns | 1.867 ns | 0.441 ns | 2.447 ns | convert bench, extracted pair, CI run of e1bc025 |
| zero-interval offset, 5 mismatch samples, START 2.5 ns after CLK falls | within ±2 LSB | -1.000 to +1.125 LSB, every conversion valid | | | offset bench, extracted pair, CI run of e1bc025 |
| zero-interval offset, 8 mismatch samples, START 3.0 ns after CLK falls | within ±2 LSB | -1.125 to +1.500 LSB, every conversion valid | | | offset_late_start bench, extracted pair, CI run of e1bc025 |
| supply current at 50 MS/s, logic excluded, mean over the twelve intervals from -1.0 to +1.0 ns, with the logic's load on the outputs (see below) | at most 800 uA at tt | 798.8 uA | 652.1 uA | 1,046.4 uA | convert bench, extracted pair, CI run of e1bc025 |
| held phase drift over 20 ns | at most 0.25 Δ at ff_hot | | | 0.097 Δ | hold bench, extracted pair, CI run of 313a674 (circuit before the window timer changed) |
| equivalent resolution, worst of 8 draws, at -40 / 125 C | at most 8 ps (stretch 4 ps) | | 32.62 / 25.37 ps, open | | model bench, parameters from the extracted pair, CI run of 313a674 (circuit before the window timer changed) |
| model against transistor codes, rms | at most 1 LSB | 1.155 LSB, not met | 0.707 LSB | 0.957 LSB | convert bench, model and extracted pair, CI run of e1bc025 |
| ring start-up | one wavefront | 1 | 1 | 1 | startup bench, extracted pair, CI run of 313a674 (circuit before the window timer changed) |
| ratio error ρ at -40 / 27 / 125 C | within ±1,000 ppm | +631 / +1,816 / +3,364 ppm, open | +117 / +932 / +2,389 ppm, open | +221 / +1,561 / +2,879 ppm, open | rings bench, extracted pair, CI run of 313a674 (circuit before the window timer changed) |
| ratio error ρ, sigma of 8 samples | at most 1,000 ppm | 2,282 ppm, open | | | rings bench, extracted pair, CI run of 313a674 (circuit before the window timer changed) |
| time lost over a stop and restart, peak to peak | at most 0.1 Δ | 0.68 Δ, open | 0.48 Δ, open | 0.87 Δ, open | slip bench, extracted pair, CI run of 313a674 (circuit before the window timer changed) |
| start skew of the rings | within ±1 ps | -0.17 ps | +0.60 ps | -0.29 ps | driver bench, extracted pair, CI run of 313a674 (circuit before the window timer changed) |
| stop skew of the rings | within ±1 ps | -0.03 ps | -0.19 ps | -0.49 ps | driver bench, extracted pair, CI run of 313a674 (circuit before the window timer changed) |
| start and stop skew, sigma of 8 samples | at most 0.6 ps | 0.726 ps (open, CI run of c04c5de) and 0.34 ps | | | driver bench, extracted pair; the other figures CI run of 313a674, circuit before the window timer changed |
| window in Y taps | at least 10 | 10.97 | 10.84 | 10.97 | driver bench, extracted pair, signoff sim while designing |
| edge-order error of REQY - REQX against abs(T) | at most 1 ps | 0.83 ps | 1.07 ps, open | 0.90 ps | edge bench, schematic, CI run of 313a674 (circuit before the window timer changed) |
| edge-order error, sigma of 8 samples, START / STOP first | at most 0.6 ps | 0.89 ps (open) / 0.54 ps | | | edge bench, schematic, CI run of 313a674 (circuit before the window timer changed) |
| SIGN errors, stale SAFF decisions | none | none | none | none | edge and saff benches, schematic, CI run of 313a674 (circuit before the window timer changed) |
| logic bench failures, unknown outputs after reset | none | 0 and 0 | | | logic bench, RTL in Icarus, CI run of 313a674 (circuit before the window timer changed) |
| setup / hold slack of the routed logic, route violations | at least 0 ns, none | -3.98 ns (open) / +0.169 ns / 0 | | | `make flow` run outside CI, slow and fast libraries |

The supply current in the table is the mean over the twelve intervals of the convert bench, from -1.0 to +1.0 ns. It rises with |T|, because ring X runs for |T| longer than ring Y in every conversion, so a converter that works near |T| = 1 ns draws more than this mean. The figure holds for the load that the synthesized logic puts on the analog core. Each tap line carries the clock pins of the four Johnson flip-flops of its lap counter and 15 fF of wire, and each matrix output, SIGN and DONE carries one D pin and 10 fF of wire. The pins are those of sky130_fd_sc_hd__dfrtp_1 at tt (1.788 fF for CLK and 1.977 fF for D), and the wire allowance is about 125 um and 80 um of metal 2. If you place the logic farther from the core or give these lines more fan-out, the current rises above the figure in the table.

The jitter estimate of the model is 0.17 ps per conversion at ss_cold and -40 C and 0.28 ps at 125 C. It comes from `.noise` of one stage of each ring at its switching point, divided by the slew of the node, because ngspice has no periodic noise analysis, so it is an estimate and not a simulated figure.

The equivalent resolution is computed by the model bench. The model takes the rise and fall delay of every stage of both rings from a ring deck drawn under eight fixed-seed mismatch draws (seeds 1 to 8), and the restart loss, the driver and detector skews and the jitter estimate from nominal runs of the slip, driver and edge benches and `.noise`, all at ss_cold at the temperature judged. It converts 4,096 samples of a 0.8 ns sine of 41 cycles, fits gain and offset by least squares, and takes the rms of the code error up to fs/32 (OSR 16) times sqrt(12). The worst draw at -40 C reads 32.6 ps, and the eight draws spread from 3.6 to 32.6 ps, because the ring ratio under mismatch and the restart losses enter as a constant times SIGN whose harmonics fall in band. The row is not met (see Limitations and `doc/model.md`).

## Plots

The plots are drawn by `make plots` (`doc/plots.py`) from the sign-off run named above: the codes of the convert bench, the rho figures of the rings bench and the code-error spectrum that the model bench writes for its worst draw. The picture of the drawn pair comes from `make plot` (`layout/plot.py`).

![Transfer curve at the three corners](plots/transfer.png)

![Ring ratio error against temperature](plots/rho.png)

![Model code-error spectrum](plots/spectrum.png)

![Drawn ring pair](gro_pair_layout.png)

## Limitations

The rows below are not met in the run named above or in the run that they name, and each is listed in `signoff/pending` with its reason and the attempts made.

| Figure | Limit | Result | Main cause |
|---|---|---|---|
| equivalent resolution (model) | at most 8 ps | 32.6 ps at ss_cold | the spread of the ring ratio under mismatch and, at -40 C, a restart loss of ring X about 11 ps above that of ring Y, both a constant times SIGN |
| ratio error rho, systematic | within 1,000 ppm | up to +3,364 ppm at 125 C | the drawn nodes' wiring rises against the loads with temperature |
| ratio error rho, mismatch | sigma at most 1,000 ppm | 2,282 ppm | ring devices sized within the supply current |
| slip over a stop and restart | at most 0.1 step | 0.48 to 0.87 steps | charge sharing of the drawn stacks with the held output |
| edge_skew | at most 1 ps | 1.07 ps at ss_cold | the tail of the detector's error at exactly coincident edges |
| edge_order_start_first_mismatch | sigma at most 0.6 ps | 0.89 ps | the spread of the detector's record and request paths |
| model agreement at tt | at most 1 LSB rms | 1.155 LSB (CI run of e1bc025) | ring X's tap decisions still under way at the stop are cut by the hold at DONE, and codes come two steps off in alternate frames; a later hold of ring X met the row but lost coincident conversions under mismatch |
| start skew of the rings, sigma of 8 samples | at most 0.6 ps | 0.726 ps (CI run of c04c5de) | the window timer's flag clear on ENY and its dummy on ENX |
| setup slack of the logic | at least 0 ns | -3.98 ns at the slow library (flow run outside CI) | the decode stage, the lap counts into the capture flops and the Johnson loops at the 1.0 ns tap period |

In use, these show up as follows. A constant times SIGN is a step at zero of a few steps, so an interval that changes sign sees an offset that depends on its sign, and its third harmonic falls inside the band of the resolution row. A stale top bit in the newest matrix row passes the decoder's checks in 19.4 % of random frames and then moves one code by one or two steps, and the next code by as much the other way. After a long gap without edges at the fast corner a lap counter can stay one lap off, so you must apply RSTB after such a gap (with CLK stopped). The logic has not met setup at the slow library corner, so it has not been shown to work there.
