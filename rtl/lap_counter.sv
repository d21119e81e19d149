// Lap counter of one ring node

module lap_counter (
    input  logic       tap,
    input  logic       rstb,
    output logic [7:0] laps
);

  logic [3:0] johnson;
  logic [4:0] octets;
  logic [2:0] phase;

  // Count laps at the tap rate
  always_ff @(posedge tap or negedge rstb)
    if (!rstb) johnson <= '0;
    else johnson <= {johnson[2:0], ~johnson[3]};

  // Count every eighth lap
  // The last Johnson flop rises on the fourth lap of each eight, so the octet
  // count runs half an octet ahead and is corrected below.
  always_ff @(posedge johnson[3] or negedge rstb)
    if (!rstb) octets <= '0;
    else octets <= octets + 5'd1;

  // Decode the Johnson state
  always_comb
    case (johnson)
      4'b0000: phase = 3'd0;
      4'b0001: phase = 3'd1;
      4'b0011: phase = 3'd2;
      4'b0111: phase = 3'd3;
      4'b1111: phase = 3'd4;
      4'b1110: phase = 3'd5;
      4'b1100: phase = 3'd6;
      4'b1000: phase = 3'd7;
      default: phase = 3'd0;
    endcase

  assign laps = {octets - {4'd0, johnson[3]}, phase};

endmodule
