// Vernier decoder

module decoder (
    input  logic            clk,
    input  logic            rstb,
    input  logic [80:0]     q,
    input  logic [8:0][7:0] x_laps,
    input  logic [8:0][7:0] y_laps,
    input  logic            sign,
    input  logic            done,
    output logic [7:0]      code,
    output logic            valid,
    output logic            ovr,
    output logic [11:0]     m
);

  localparam logic signed [13:0] Span = 14'sd2304;
  localparam logic signed [13:0] Half = 14'sd1152;
  localparam logic signed [13:0] Limit = 14'sd127;

  // Last tap whose lap count equals that of tap 0
  function automatic logic [3:0] newest(input logic [8:0] level);
    newest = 4'd0;
    for (int p = 1; p < 9; p++)
      if (level[p]) newest = 4'(p);
  endfunction

  // Check that the counts form one staircase, one lap down after the newest tap
  function automatic logic staircase(input logic [8:0] level, input logic [8:0] behind);
    staircase = ((level + 9'd1) & level) == 9'd0 && (level | behind) == 9'h1ff;
  endfunction

  function automatic logic [3:0] index_of(input logic [8:0] bits);
    index_of = 4'd0;
    for (int c = 0; c < 9; c++)
      if (bits[c]) index_of = 4'(c);
  endfunction

  function automatic logic [3:0] ones(input logic [8:0] bits);
    ones = 4'd0;
    for (int c = 0; c < 9; c++)
      ones = ones + {3'd0, bits[c]};
  endfunction

  function automatic logic one_hot(input logic [8:0] bits);
    one_hot = bits != 9'd0 && (bits & (bits - 9'd1)) == 9'd0;
  endfunction

  // Distance from tap back to tap ahead, modulo 9
  function automatic logic [3:0] taps_between(input logic [3:0] ahead, input logic [3:0] back);
    taps_between = ahead >= back ? ahead - back : ahead + 4'd9 - back;
  endfunction

  logic [8:0]        x_level, x_behind, y_level, y_behind;
  logic [3:0]        x_newest, y_newest;
  logic [8:0][3:0]   tops;
  logic [8:0]        single, run_fits, stays, leaps;
  logic [3:0]        top_newest;
  logic signed [8:0] best;
  logic [7:0]        x_count, j_low, lap_gap;
  logic [4:0]        i_lap;
  logic [8:0]        i_low;
  logic signed [13:0] base, wrapped, sum, m_now, gap, step, value;
  logic              agree, good, primed;
  logic [7:0]        code_next;
  logic              ovr_next;

  // Compare every lap count with that of tap 0
  for (genvar p = 0; p < 9; p++) begin : g_tap
    assign x_level[p]  = x_laps[p] == x_laps[0];
    assign x_behind[p] = x_laps[p] == x_laps[0] - 8'd1;
    assign y_level[p]  = y_laps[p] == y_laps[0];
    assign y_behind[p] = y_laps[p] == y_laps[0] - 8'd1;
  end

  assign x_newest = newest(x_level);
  assign y_newest = newest(y_level);

  // Find the top X tap of every row, the last 1 of its run
  for (genvar r = 0; r < 9; r++) begin : g_row
    logic [8:0] row, ends;
    assign row         = q[9*r +: 9];
    assign ends        = row & ~{row[0], row[8:1]};
    assign tops[r]     = index_of(ends);
    assign single[r]   = one_hot(ends);
    assign run_fits[r] = ones(row) == 4'd4 || ones(row) == 4'd5;
  end

  // Check the step of the top between rows
  // Ring X gains 8/9 of a tap at every Y tap, so the top moves 0 or 1 tap and
  // stays put at most once. The step from the newest row to the oldest spans
  // the lap of ring Y and is left out.
  for (genvar r = 0; r < 9; r++) begin : g_step
    logic [3:0] advance;
    assign advance  = taps_between(tops[(r + 1) % 9], tops[r]);
    assign stays[r] = y_newest != 4'(r) && advance == 4'd0;
    assign leaps[r] = y_newest != 4'(r) && advance > 4'd1;
  end

  assign top_newest = tops[y_newest];

  // Take the best row as an offset from the newest row
  // Offsets lie within -72 to +64 and the newest row gives 0, so the best
  // offset is never negative and the maximum never straddles the wrap.
  always_comb begin
    logic signed [8:0] offset;
    best = -9'sd128;
    for (int r = 0; r < 9; r++) begin
      offset = 9'sd8 * $signed({5'd0, taps_between(y_newest, 4'(r))})
             - 9'sd9 * $signed({5'd0, taps_between(top_newest, tops[r])});
      if (offset > best) best = offset;
    end
  end

  // Form M modulo 2304
  // 9J mod 2304 needs only J mod 256, and 8I mod 2304 only I mod 288.
  assign x_count = x_laps[top_newest];
  assign j_low   = 8'd9 * x_count + {4'd0, top_newest} - 8'd9;
  assign i_lap   = y_laps[0][4:0] - 5'd1;
  assign i_low   = 9'd9 * {4'd0, i_lap} + {5'd0, y_newest};
  assign base    = 14'sd9 * $signed({6'd0, j_low}) - 14'sd8 * $signed({5'd0, i_low});
  assign wrapped = base < 0 ? base + Span : base;
  assign sum     = wrapped + 14'(best);
  assign m_now   = sum >= Span ? sum - Span : sum;

  // Check the newest row against the X counters
  // A stale top bit puts the newest row 8 taps behind the counters.
  assign lap_gap = x_laps[0] - x_count;
  assign gap = 14'sd9 * $signed({6'd0, lap_gap}) + $signed({10'd0, x_newest})
             - $signed({10'd0, top_newest});
  assign agree = gap == 14'sd0 || gap == 14'sd1;
  assign good = done && agree && &single && &run_fits
              && leaps == 9'd0 && (stays & (stays - 9'd1)) == 9'd0
              && staircase(x_level, x_behind) && staircase(y_level, y_behind);

  // Difference against the previous frame, signed and saturated
  always_comb begin
    step = m_now - $signed({2'd0, m});
    if (step >= Half) step = step - Span;
    else if (step < -Half) step = step + Span;
    value = sign ? -step : step;
    ovr_next = 1'b0;
    if (value > Limit) begin
      value = Limit;
      ovr_next = 1'b1;
    end else if (value < -Limit) begin
      value = -Limit;
      ovr_next = 1'b1;
    end
  end

  assign code_next = value[7:0];

  // Register the frame
  always_ff @(posedge clk or negedge rstb)
    if (!rstb) begin
      m      <= '0;
      primed <= 1'b0;
      valid  <= 1'b0;
      code   <= '0;
      ovr    <= 1'b0;
    end else begin
      m      <= m_now[11:0];
      primed <= good;
      valid  <= good && primed;
      code   <= good && primed ? code_next : 8'd0;
      ovr    <= good && primed && ovr_next;
    end

endmodule
