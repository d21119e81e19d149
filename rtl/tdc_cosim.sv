// Converter logic for d_cosim
//
// | in bits   | signal    |     | out bits  | signal    |
// |-----------|-----------|-----|-----------|-----------|
// | 0         | RSTB      |     | 7:0       | CODE[7:0] |
// | 1         | CLK       |     | 8         | VALID     |
// | 2         | SIGN      |     | 9         | OVR       |
// | 3         | DONE      |     | 21:10     | M[11:0]   |
// | 12:4      | XT0..XT8  |     |           |           |
// | 21:13     | YT0..YT8  |     |           |           |
// | 102:22    | Q0..Q80   |     |           |           |
//
// The input is split into four ports of 25 or 26 bits because the Verilator
// shim of d_cosim handles no port wider than 32 bits. Ports of one C++ width
// keep their declared order, so the d_cosim input list still runs from
// in[102] down to in[0], and the output list from out[21] down to out[0].

module tdc_cosim (
    input  logic [24:0] in3,
    input  logic [25:0] in2,
    input  logic [25:0] in1,
    input  logic [25:0] in0,
    output logic [21:0] out
);

  logic [102:0] in;

  assign in = {in3, in2, in1, in0};

  tdc_logic logic_core (
      .rstb (in[0]),
      .clk  (in[1]),
      .sign (in[2]),
      .done (in[3]),
      .xt   (in[12:4]),
      .yt   (in[21:13]),
      .q    (in[102:22]),
      .code (out[7:0]),
      .valid(out[8]),
      .ovr  (out[9]),
      .m    (out[21:10])
  );

endmodule
