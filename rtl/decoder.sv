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

  localparam logic [7:0] Limit = 8'd127;

  // Rotate a tap vector so that bit c moves to bit c - 1
  function automatic logic [8:0] down(input logic [8:0] bits);
    down = {bits[0], bits[8:1]};
  endfunction

  // Check that the counts form one staircase, one lap down after the newest tap
  function automatic logic staircase(input logic [8:0] level, input logic [8:0] behind);
    staircase = ((level + 9'd1) & level) == 9'd0 && (level | behind) == 9'h1ff;
  endfunction

  function automatic logic one_hot(input logic [8:0] bits);
    one_hot = bits != 9'd0 && (bits & (bits - 9'd1)) == 9'd0;
  endfunction

  // Encode a one-hot tap vector as its index
  function automatic logic [3:0] index_of(input logic [8:0] bits);
    index_of = {|(bits & 9'h100), |(bits & 9'h0f0), |(bits & 9'h0cc), |(bits & 9'h0aa)};
  endfunction

  function automatic logic signed [13:0] weighted(input logic [8:0] bits,
                                                  input logic signed [13:0] weight);
    weighted = weight * $signed({10'd0, index_of(bits)});
  endfunction

  // Tabulate the residues modulo 9 of 6-bit signed quotients
  function automatic logic [255:0] residues();
    for (int v = -32; v < 32; v++)
      residues[4 * (v & 63) +: 4] = 4'((v % 9 + 9) % 9);
  endfunction

  // Tabulate the rows whose count of ones is 4 or 5
  function automatic logic [511:0] fitting_runs();
    for (int bits = 0; bits < 512; bits++)
      fitting_runs[bits] = $countones(bits) == 4 || $countones(bits) == 5;
  endfunction

  localparam logic [255:0] Residues = residues();
  localparam logic [511:0] FittingRuns = fitting_runs();

  // Capture the frame at the rising CLK
  // The matrix, SIGN and DONE reach these flops within the read window after
  // DONE, and so do the lap counts through their counters. The decode below has
  // the whole next frame, so its outputs appear one CLK later.
  logic [80:0]     q_held;
  logic [8:0][7:0] x_held, y_held;
  logic            sign_held, done_held, loaded;

  always_ff @(posedge clk or negedge rstb)
    if (!rstb) begin
      q_held    <= '0;
      x_held    <= '0;
      y_held    <= '0;
      sign_held <= 1'b0;
      done_held <= 1'b0;
      loaded    <= 1'b0;
    end else begin
      q_held    <= q;
      x_held    <= x_laps;
      y_held    <= y_laps;
      sign_held <= sign;
      done_held <= done;
      loaded    <= 1'b1;
    end

  logic [8:0]      x_level, x_behind, y_level, y_behind;
  logic [8:0]      x_even, y_even, x_newest, y_newest, top_newest;
  logic [8:0][8:0] rows, tops;
  logic [8:0]      single, run_fits, stays, doubles, held, leaps;
  logic            steps_fit;
  logic [7:0]      best, best_negated;
  logic            lag, agree, good, primed;

  // Compare every lap count with that of tap 0
  for (genvar p = 0; p < 9; p++) begin : g_tap
    assign x_level[p]  = x_held[p] == x_held[0];
    assign x_behind[p] = x_held[p] == x_held[0] - 8'd1;
    assign y_level[p]  = y_held[p] == y_held[0];
    assign y_behind[p] = y_held[p] == y_held[0] - 8'd1;
  end

  // Mark the last tap whose count equals that of tap 0
  // In a staircase the two counts differ by one, so their lowest bits tell
  // them apart and the full compare is left to the checks.
  for (genvar p = 0; p < 9; p++) begin : g_parity
    assign x_even[p] = x_held[p][0] == x_held[0][0];
    assign y_even[p] = y_held[p][0] == y_held[0][0];
  end

  assign x_newest = x_even & ~{1'b0, x_even[8:1]};
  assign y_newest = y_even & ~{1'b0, y_even[8:1]};

  // Mark the top X tap of every row, the last 1 of its run
  for (genvar r = 0; r < 9; r++) begin : g_row
    assign rows[r]     = q_held[9*r +: 9];
    assign tops[r]     = rows[r] & ~down(rows[r]);
    assign single[r]   = one_hot(tops[r]);
    assign run_fits[r] = FittingRuns[rows[r]];
  end

  // Check the step of the top between rows
  // Ring X gains 8/9 of a tap at every Y tap, so the top moves 0 or 1 tap and
  // stays put at most once in the 8 steps. The SAFFs sample a few ps apart and
  // the tap lines are not evenly spaced under mismatch, so a row can be off by
  // one tap. One tap less (an early Y tap or a late X tap) reads steps of 0
  // and 2, so a step of 2 may follow a stay. A Y tap up to about three steps
  // late reads one tap more only in the first rows after the catch-up, where
  // the next X tap is near, as steps of 2 and 0: a step of 2 two steps after a
  // stay may also be followed by a stay. Each step of 2 allows one more stay
  // among the six inner steps. The first and the last step may stay in
  // addition, because the oldest row can count an X tap that rose just after
  // its Y tap, and the newest Y tap races the gating while ring X is held. The
  // step from the newest row to the oldest spans the lap of ring Y and is left
  // out, and counts as the stay before the second step.
  for (genvar r = 0; r < 9; r++) begin : g_step
    logic [8:0] next;
    logic       oldest, inner, stay, two;
    assign next       = tops[(r + 1) % 9];
    assign oldest     = y_newest[(r + 8) % 9];
    assign inner      = !y_newest[r] && !oldest && !y_newest[(r + 1) % 9];
    assign stay       = (next & tops[r]) != 9'd0;
    assign two        = (down(down(next)) & tops[r]) != 9'd0;
    assign stays[r]   = inner && stay;
    assign doubles[r] = inner && two;
    assign leaps[r]   = !y_newest[r] && !stay && (down(next) & tops[r]) == 9'd0
                        && !(two && (oldest || held[(r + 8) % 9]
                                     || (held[(r + 1) % 9] && (y_newest[(r + 7) % 9] || held[(r + 7) % 9]))));
    assign held[r]    = !y_newest[r] && stay;
  end

  assign steps_fit = $countones(stays) <= $countones(doubles) + 1;

  // Take the offset 8a - 9 dx of the row a taps back from the newest row, and
  // pick the best row by comparing every pair at once
  // Row a beats row b when 9 (dx_b - dx_a) > 8 (b - a). The right side is
  // never a multiple of 9, so no two rows tie and exactly one row is picked.
  always_comb begin
    logic [3:0] top_index [9];
    logic [3:0] back_taps [9];
    logic [7:0] offsets [9];
    logic [3:0] newest_row, back, ahead;
    logic       wins;

    newest_row = index_of(y_newest);
    for (int r = 0; r < 9; r++)
      top_index[r] = index_of(tops[r]);
    top_newest = '0;
    for (int r = 0; r < 9; r++)
      if (y_newest[r]) top_newest = top_newest | tops[r];
    ahead = index_of(top_newest);

    for (int a = 0; a < 9; a++) begin
      back = top_index[newest_row >= 4'(a) ? newest_row - 4'(a) : newest_row + 4'(9 - a)];
      back_taps[a] = ahead >= back ? ahead - back : ahead + 4'd9 - back;
      offsets[a] = 8'(8 * a) - 8'd9 * {4'd0, back_taps[a]};
    end

    best = '0;
    best_negated = '0;
    for (int a = 0; a < 9; a++) begin
      wins = 1'b1;
      for (int b = 0; b < 9; b++)
        if (a != b)
          wins = wins && $signed({1'b0, back_taps[b]}) - $signed({1'b0, back_taps[a]})
                         >= $signed(5'((8 * (b - a) + 72) / 9 - 7));
      if (wins) begin
        best = best | offsets[a];
        best_negated = best_negated | -offsets[a];
      end
    end
  end

  // Form 9J - 8I of the newest row as a plain sum
  // J is read from the newest X counter, one tap less when the newest row's top
  // is behind it, so no count is selected by the matrix. Modulo 2304 the X
  // count enters as 288 h + 81 l with h its top 3 bits, and the Y count as its
  // low 5 bits, so the sum stays within 14 bits.
  logic signed [13:0] newest_sum, step_base, x_part, y_part, constant;

  assign lag        = (x_newest & top_newest) == 9'd0;
  assign x_part     = 14'sd288 * $signed({11'd0, x_held[0][7:5]})
                    + 14'sd81 * $signed({9'd0, x_held[0][4:0]});
  assign y_part     = 14'sd72 * $signed({9'd0, y_held[0][4:0]});
  assign constant   = weighted(x_newest, 9) - weighted(y_newest, 8) - 14'sd9
                    - (lag ? 14'sd9 : 14'sd0);
  assign newest_sum = x_part - y_part + constant;
  assign step_base  = newest_sum - $signed({2'd0, m});

  // Add the best offset to the low bytes only
  // M is kept as 256 k + low with k below 9, so a sum modulo 2304 is its low
  // byte and its quotient by 256 modulo 9. The quotient is reduced for each
  // carry of the low byte ahead of the best offset, which arrives last.
  logic signed [9:0] m_low, step_low;
  logic [3:0]        k_now, k_code;
  logic [7:0]        low, low_negated;

  function automatic logic [3:0] carried(input logic signed [5:0] high, input logic [1:0] carry);
    logic [5:0] below, level, above;
    below   = 6'(high - 6'sd1);
    level   = 6'(high);
    above   = 6'(high + 6'sd1);
    carried = carry == 2'b01 ? Residues[4 * above +: 4]
            : carry == 2'b11 ? Residues[4 * below +: 4] : Residues[4 * level +: 4];
  endfunction

  assign m_low       = $signed({2'd0, newest_sum[7:0]}) + $signed({{2{best[7]}}, best});
  assign step_low    = $signed({2'd0, step_base[7:0]}) + $signed({{2{best[7]}}, best});
  assign k_now       = carried(newest_sum[13:8], m_low[9:8]);
  assign k_code      = carried(step_base[13:8], step_low[9:8]);
  assign low         = step_low[7:0];
  assign low_negated = -step_base[7:0] + best_negated;

  // Saturate the step and apply SIGN
  // The step modulo 2304 is 256 k_code + low. It is a code within the limit
  // when k_code is 0 and low below 128, or k_code is 8 and low above 128.
  logic [7:0] code_next;
  logic       in_range, positive;

  assign in_range  = (k_code == 4'd0 && !low[7]) || (k_code == 4'd8 && low > 8'd128);
  assign positive  = k_code < 4'd4 || (k_code == 4'd4 && !low[7]);
  assign code_next = in_range ? (sign_held ? low_negated : low)
                   : positive != sign_held ? Limit : -Limit;

  // Check the newest row against the X counters
  // The newest row's top must be the newest X tap or the one before it. A
  // stale top bit puts it 8 taps behind.
  assign agree = (top_newest & (x_newest | down(x_newest))) != 9'd0;
  assign good = done_held && agree && &single && &run_fits
              && leaps == 9'd0 && steps_fit
              && staircase(x_level, x_behind) && staircase(y_level, y_behind);

  // Register the decoded frame
  always_ff @(posedge clk or negedge rstb)
    if (!rstb) begin
      m      <= '0;
      primed <= 1'b0;
      valid  <= 1'b0;
      code   <= '0;
      ovr    <= 1'b0;
    end else if (loaded) begin
      m      <= {k_now, m_low[7:0]};
      primed <= good;
      valid  <= good && primed;
      code   <= good && primed ? code_next : 8'd0;
      ovr    <= good && primed && !in_range;
    end

endmodule
