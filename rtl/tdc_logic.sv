// Converter logic

module tdc_logic (
    input  logic        clk,
    input  logic        rstb,
    input  logic        sign,
    input  logic        done,
    input  logic [8:0]  xt,
    input  logic [8:0]  yt,
    input  logic [80:0] q,
    output logic [7:0]  code,
    output logic        valid,
    output logic        ovr,
    output logic [11:0] m
);

  logic [8:0][7:0] x_laps, y_laps;

  for (genvar p = 0; p < 9; p++) begin : g_tap
    lap_counter x_counter (.tap(xt[p]), .rstb, .laps(x_laps[p]));
    lap_counter y_counter (.tap(yt[p]), .rstb, .laps(y_laps[p]));
  end

  decoder decode (
      .clk, .rstb, .q, .x_laps, .y_laps, .sign, .done,
      .code, .valid, .ovr, .m
  );

endmodule
