// Reset testbench of the d_cosim logic

`timescale 1ns / 1ps

module tb_reset;

  localparam int Cycles = 4;

  logic         rstb = 1'bx;
  logic         clk = 1'b0;
  logic         sign = 1'b0;
  logic         done = 1'b1;
  logic [8:0]   xt = '0;
  logic [8:0]   yt = '0;
  logic [80:0]  q = 81'h0_f0f0_f0f0_f0f0_f0f0_f0f0;
  logic [102:0] in;
  logic [21:0]  out, unknown;
  int           count;

  assign in = {q, yt, xt, done, sign, clk, rstb};

  tdc_cosim dut (
      .in3(in[102:78]),
      .in2(in[77:52]),
      .in1(in[51:26]),
      .in0(in[25:0]),
      .out
  );

  // Run the 50 MHz sample clock throughout
  always #10 clk = ~clk;

  // Gather every output bit found unknown after RSTB rises
  task automatic sample();
    for (int b = 0; b < 22; b++)
      if ($isunknown(out[b])) unknown[b] = 1'b1;
  endtask

  initial begin
    unknown = '0;

    // Power up with RSTB unknown, then hold it low over several clock edges
    // The lap counters see no tap edge here, so they clear only on the falling
    // edge of RSTB, which a start at 0 would never give.
    #3 rstb = 1'b0;
    repeat (Cycles) @(posedge clk);

    // Release RSTB between clock edges
    #5 rstb = 1'b1;
    #1 sample();

    // Check again after each of the next rising edges
    repeat (Cycles) begin
      @(posedge clk);
      #1 sample();
    end

    count = 0;
    for (int b = 0; b < 22; b++)
      if (unknown[b]) count++;
    $display("reset test: %0d output bits, %0d unknown after RSTB, %b", 22, count, unknown);
    $finish;
  end

endmodule
