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

RESULTS_TABLE

## Getting started

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`, with the SKY130 PDK under `$PDK_ROOT`. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Convert the twelve test intervals once at typical and print their codes (about 10 minutes on four cores):

```
make convert
```

Build everything and run every test, then `signoff run` on each configuration in `signoff/`:

```
make test
```

`bash .ci/run` does the same on a fresh machine after installing the packages.

USAGE_SECTIONS
