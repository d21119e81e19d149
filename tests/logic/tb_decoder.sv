// Decoder testbench driven by a frame file

`timescale 1ns / 1ps

module tb_decoder;

  logic            clk = 1'b0;
  logic            rstb = 1'b1;
  logic            sign = 1'b0;
  logic            done = 1'b0;
  logic [80:0]     q = '0;
  logic [8:0][7:0] x_laps = '0;
  logic [8:0][7:0] y_laps = '0;
  logic [7:0]      code;
  logic            valid, ovr;
  logic [11:0]     m;

  decoder dut (.*);

  `include "bench_frames.svh"

  initial begin
    open_frames();
    while (next_line()) begin
      if (kind == "R") begin
        apply_reset();
      end else begin
        read_frame();
        {sign, done, q, x_laps, y_laps} = {frame_sign, frame_done, frame_q, frame_x, frame_y};
        clock_frame();
      end
    end
    report("decoder bench");
    $finish;
  end

endmodule
