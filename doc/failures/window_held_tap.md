# Window short of nine fresh rows after a held tap crossed

## What failed

At ff, 1.62 V and 125 C, the convert bench's ascending run (the twelve intervals from -1.0 to +1.0 ns in one run, the later edge at its latest) read VALID low at T = +0.455, +0.636, +0.818 and +1.000 ns on the circuit of c816f15 (`signoff sim sweeps/crossed.toml convert --corner ff_hot_lv`). Its two interleaved runs converted every frame. The three corners of CI do not cross fast process with 1.62 V, so no CI run saw it.

## Cause

The window timer was a fixed chain of slow inverters started by ENY. A ring Y node held near its tap buffer's threshold between conversions crossed it after the clear, before ring Y started, so that tap rose outside the conversion and rose again only about nine taps later. Such a frame needs a window of nine Y taps plus ring Y's restart loss and the Schmitt decision of the last tap. At this crossing the rings are slow against a chain of standard inverters (window_taps 9.92 in the driver bench), so the window held eight fresh rows and the decoder dropped VALID, and the frame after it as well.

## Fix

The timer now starts at the first Y tap that rises after ring Y starts (`spice/gate_driver.spice`). Each Y tap buffer's OUTN sets a flag as it rises. The flags are cleared while ENY is low and arm only while their tap is low, so a tap that crossed before the start does not count. The first flag starts a chain of 14 stages with high-threshold PMOS, which follows the rings over supply and temperature far better than the former chain (window_taps 10.84 to 10.97 at ss_cold, tt and ff_hot, and 10.35 at ff_hot_lv, driver bench while designing). All nine Y taps rise within eight taps of the first, so the matrix holds nine fresh rows whatever phase ring Y was held at.

Because the window counts from one of ring Y's own taps, ring Y now stops at one phase of its taps in every frame, about 0.9 tap past its last node crossing. The Schmitt trigger of that node takes about one Y tap to decide, so the hold cut it in flight in every frame. The hold of ring Y's buffers therefore comes four slow stages after DONE (`spice/tap_hold.spice`), while ring X's buffers are still held from DONE.

The slip bench cannot let ring Y's own taps start the timer, because ring Y would then hold at one phase and its restart loss could not be measured over the tap interval. A sine stands in for the taps there. A pulse source with edges while the rings were held stopped that transient in the second frame (timestep too small), with the former gate driver as well.

## Attempts

Every attempt ran the convert bench with `signoff sim` while designing.

1. A timer that waits for all nine flags. The driver bench read 12.6 to 13.6 Y taps at tt, because the Schmitt decision, the flags and the stop path add about 2.3 taps after the ninth tap, and the supply current would have risen with it. Not taken further.
2. The first-flag timer with the former chain's standard inverters (10 stages of 0.6 um and 6 of 1.2 um of gate load). Every frame converted at tt, and linearity read 0.537 LSB, but the supply row read 801.9 uA.
3. High-threshold PMOS in a chain of 14 stages, smaller flags. The supply row read 791.8 uA at tt, and every frame converted at the three corners, but taps_quiet_at_capture read 0.065 ns at ss_cold and model_agreement 1.08 LSB.
4. The former timer started by ENY, with two long-channel stages for supply tracking (window_taps 10.09 to 10.94). The ascending run still lost two conversions at ff_hot_lv, and two at ss_cold.
5. Attempt 3 with the chain trimmed (ring Y stopping about 0.97 tap past its last tap), the flags' wires, the tap's device next to fs and the flag clear taken straight from ENY. Every frame converted at all four corners, and taps_quiet_at_capture read 0.404 ns at ss_cold, but model_agreement read 1.155 LSB at tt.
6. As attempt 5 with the hold of both rings four slow stages after DONE. Linearity read 0.632, 0.884 and 0.779 LSB and model_agreement 0.645, 0.707 and 0.764 LSB at tt, ss_cold and ff_hot, but ring X nodes held near a threshold then moved their taps up to 1.27 ns after DONE at ss_cold, and taps_quiet_at_capture read 0.084 ns. Two slow stages read 0.045 ns, and two longer ones 0.005 ns.
7. As attempt 5 with only ring Y's hold delayed. This is the circuit kept, except that its first clean-clone CI run found enable_start_mismatch at 0.726 ps against 0.6 ps, because the flag clear put a 2.52/1.26 um inverter on ENY and an equal dummy on ENX. Taking the clear through the former timer's first stage and two tapering stages read 0.416 ps, but armed the flags after the first Y tap in some frames, so the window ran a tap longer, the supply read 828.4 uA at tt and two frames were lost at ss_cold in its CI run. That change was taken back, and enable_start_mismatch is listed as open. Every frame converted at tt, ss_cold, ff_hot and ff_hot_lv, and taps_quiet_at_capture read 0.441 ns at ss_cold, but model_agreement read 1.155 LSB at tt with the same codes as attempt 5.

## Later round: model agreement at tt, still open

The circuit of attempt 7 was run again with `signoff sim signoff/tdc.toml convert` at tt and ss_cold, with the decoder that accepts a late Y row; the codes and figures were those of attempt 7 (1.155 LSB at tt, 0.707 at ss_cold, linearity 1.899 and 0.884 LSB, taps_quiet_at_capture 1.867 and 0.441 ns).

- Where the codes leave the line. The second interleaved run lies within 0.5 LSB of the line fitted to all twelve codes. In the first, T = -1.000, -0.636 and -0.273 ns read +1.0, -1.9 and +1.2 LSB off it, so M is off by about two steps in alternate frames. Those three stops held ring X 6.1 to 6.6 steps before its next tap, about 0.3 of a tap past its last one, with a node frozen inside its transition. Its tap buffer decides slowly: tap edges of ring X came up to 0.39 ns after DONE at tt, and in four of the seven frames of that run the hold cut an edge, which the tap line then made at the clear.
- Attempt 8, in the model only: the slip tables from all eight frames of the slip bench in place of the first five. Ring X's held phases still left 0.42 to 0.93 of a tap unsampled, and model_agreement read 1.080 LSB at tt and 1.118 LSB at ss_cold, so the change was not kept. The restart losses that the slip bench reads between 0.0 and 0.42 of a tap differ by no more than 6.5 ps, a quarter step, so the slip tables cannot give the two-step errors of the first run.
- Attempt 9: ring X's hold taken from DONE through two minimum inverters, so that tap decisions already under way finish. With `signoff sim` of the convert bench (nominal), model_agreement read 0.645, 0.707 and 0.866 LSB at tt, ss_cold and ff_hot, linearity 0.632, 0.884 and 0.753 LSB, taps_quiet_at_capture 1.969, 0.431 and 2.343 ns and the supply 799.1 uA at tt, and every frame converted there and at ff_hot_lv. Its clean-clone CI run (commit cd86b8b) then lost two coincident conversions under mismatch: the fourth and fifth of offset sample 5 (START 2.5 ns after CLK falls) and the first two of offset_late_start samples 6 and 8 (START 3.0 ns), where the circuit with ring X held from DONE converts every one. Lost conversions weigh more than model agreement, which binds at the project's corners only, so the change was taken back and model_agreement stays open. Why the later hold loses these frames was not traced.

A stronger keeper in the tap buffer, which would let ring X's hold come later without a held node moving its tap close to the capture, was not tried: four keeper devices of 1 um in each of the 18 buffers would switch about 6 uA more at tt (an estimate from their added capacitance, not simulated), where the supply row leaves 1.2 uA.
