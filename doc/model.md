# Model of errors and noise

The model in `model/` converts intervals the way the transistor-level converter does. Each ring is a chain of eighteen stage delays (the rise and the fall of each of its nine nodes), started and stopped once a frame and held in between, so the residue of every conversion carries into the next. As in the gate driver, the window runs from the first Y tap that rises after ring Y starts, so ring Y stops at the same phase of its taps in every frame. The matrix rows and lap counts of each frame go through the same decode as the logic (`model/decode.py`). On top of the stage delays the model adds the time each ring loses over a stop and restart as a function of its held phase, the start and stop skews of the gate driver, the order-dependent skew of the edge-order detector, and a white jitter per conversion.

No figure is typed in. Every parameter comes from block runs that the bench itself makes at the corner it is judged at, and nothing is kept between benches.

## Block runs

| Parameter | Block run | Mismatch |
|---|---|---|
| rise and fall delay of every stage of both rings | ring deck: gro_pair, 18 tap buffers with their hold, the 9 complement stages of ring X and their line loads, both rings released together and timed over one lap of X after tap 0 first rises | drawn, seeds 1 to 8 |
| time lost at a restart against the held phase, drift over the hold included | slip bench (`benches/slip.sp`), first five frames at 50 MHz | nominal |
| start skew, stop skew, window in Y taps from the first Y tap of the first lap | driver bench (`benches/driver.sp`), ended once DONE has stopped the rings | nominal |
| REQY - REQX - \|T\| with START first and with STOP first | edge bench (`benches/edge.sp`), cut to T = -0.5 and +0.5 ns | nominal |
| ring jitter (an estimate) | `.noise` of stage 0 of each ring, its input tied to its output, loaded by the next stage's input and a tap buffer (with its complement stage on ring X) | nominal |

The jitter is an estimate because ngspice has no periodic noise analysis. The rms noise of the stage at its switching point is divided by the node's slew at mid-supply to give the jitter of one edge. Edges are taken as independent, and ring X makes two a tap for the interval and the window, ring Y two a tap for the window.

The mismatch draws switch on the PDK's mismatch (`MC_MM_SWITCH=1`) in a copy of the corner header with a fixed seed. Only the ring deck is drawn, so the ratio error and the uneven stages carry mismatch, while the slip table, the skews and the noise are nominal.

## Benches

| Bench | What you get | Rows |
|---|---|---|
| model | equivalent resolution of a 0.8 ns sine, 41 cycles in 4,096 conversions (near fs/100), at OSR 16, as the in-band rms of the code error after a gain and offset fit, times sqrt(12); `resolution_ps` is the worst of the eight draws and each draw is printed | resolution, resolution_stretch |
| convert | the twelve intervals of the converter run through the model from the same reset state, with the same priming frame, with parameters from nominal block runs at the corner; `model_error_lsb` is the rms of model code minus transistor code | model_agreement |

To run the model bench at one temperature while you work:

    signoff sim signoff/tdc.toml model --corner ss_cold --at temp=-40 -j 1 --out /tmp/model-run

The bench runs its twelve decks two at a time. At ss_cold each ring deck takes 31 to 41 s of CPU, the five slip frames 187 to 215 s, the driver bench 21 to 24 s, the edge bench 8 s and the noise run under 1 s, so a temperature costs about 8.7 CPU-minutes. The model part of the convert bench runs one nominal ring deck and the same four nominal decks, 276 s of CPU at tt and 281 s at ss_cold.

## Limits of the model

The slip table holds only the stops of five frames, and the loss between their held phases is interpolated around the tap interval. The loss is timed from the enable edges at the ports of the pair, while the driver skews are timed at the gating devices, so the delay of the pair's own enable inverters enters both. It is alike in the two rings and cancels in the code to first order. The tap buffers and SAFFs enter only as loads, because their constant delays cancel in the code.
