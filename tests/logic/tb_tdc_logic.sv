// Converter logic testbench driven by a frame file

`timescale 1ns / 1ps

module tb_tdc_logic;

  logic        clk = 1'b0;
  logic        rstb = 1'b1;
  logic        sign = 1'b0;
  logic        done = 1'b0;
  logic [8:0]  xt = '0;
  logic [8:0]  yt = '0;
  logic [80:0] q = '0;
  logic [7:0]  code;
  logic        valid, ovr;
  logic [11:0] m;

  tdc_logic dut (.*);

  `include "bench_frames.svh"

  initial begin
    open_frames();
    while (next_line()) begin
      if (kind == "R") begin
        apply_reset();
      end else begin
        read_frame();

        // Pulse every tap as often as it rose in this frame
        // The counts of a frame file are taken here as pulses since the previous frame.
        for (int p = 0; p < 9; p++) begin
          repeat (frame_x[p]) begin
            #0.05 xt[p] = 1'b1;
            #0.05 xt[p] = 1'b0;
          end
          repeat (frame_y[p]) begin
            #0.05 yt[p] = 1'b1;
            #0.05 yt[p] = 1'b0;
          end
        end

        {sign, done, q} = {frame_sign, frame_done, frame_q};
        clock_frame();
      end
    end
    report("converter logic bench");
    $finish;
  end

endmodule
