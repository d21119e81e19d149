// Lap counter testbench

`timescale 1ns / 1ps

module tb_lap_counter;

  localparam int Laps = 300;

  logic       tap = 1'b0;
  logic       rstb = 1'b1;
  logic [7:0] laps;
  int         failures = 0;
  int         unknowns = 0;

  lap_counter dut (.*);

  task automatic expect_laps(input int want, input string when);
    if ($isunknown(laps)) begin
      unknowns++;
      $display("unknown lap count %s", when);
    end else if (laps !== 8'(want)) begin
      failures++;
      if (failures <= 10) $display("lap count %0d, expected %0d, %s", laps, want % 256, when);
    end
  endtask

  initial begin
    // Clear, and ignore taps while RSTB is low
    #1 rstb = 1'b0;
    #1 expect_laps(0, "after RSTB");
    tap = 1'b1;
    #1 tap = 1'b0;
    #1 expect_laps(0, "after a tap during RSTB");
    rstb = 1'b1;
    #1;

    // Count laps through the 8-bit wrap
    for (int lap = 1; lap <= Laps; lap++) begin
      tap = 1'b1;
      #0.3 expect_laps(lap, $sformatf("after rising tap %0d", lap));
      #0.4 tap = 1'b0;
      #0.3 expect_laps(lap, $sformatf("after falling tap %0d", lap));
    end

    // Clear in the middle of an octet
    rstb = 1'b0;
    #1 expect_laps(0, "after the second RSTB");
    rstb = 1'b1;
    repeat (3) begin
      #0.5 tap = 1'b1;
      #0.5 tap = 1'b0;
    end
    #1 expect_laps(3, "after three laps from the second RSTB");

    $display("lap counter bench: %0d laps, %0d failures, %0d unknown", Laps, failures, unknowns);
    $finish;
  end

endmodule
