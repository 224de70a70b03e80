`timescale 1ns / 1ps

module lock_det_reset_tb;

  logic refclk, vcoclk, en;
  wire locked;

  lock_det dut (.refclk, .vcoclk, .en, .locked);

  // CLOCKS
  bit run = 1'b0;

  always begin
    if (!run) @(posedge run);
    refclk = 1'b1;
    #50;
    refclk = 1'b0;
    #50;
  end

  always begin
    if (!run) @(posedge run);
    #30;
    forever begin
      vcoclk = 1'b1;
      #50;
      vcoclk = 1'b0;
      #50;
    end
  end

  // UNKNOWN OUTPUTS
  // Every output is sampled each nanosecond, halfway between the stimulus times, from the fall of en
  // on, and counted once if it is ever unknown.
  bit checking = 1'b0;
  bit locked_unknown = 1'b0;

  initial #0.5 forever begin
    if (checking && $isunknown(locked)) begin
      if (!locked_unknown) $display("%0.1f ns: locked = %b", $realtime, locked);
      locked_unknown = 1'b1;
    end
    #1;
  end

  // SEQUENCE
  // Power-up with every input and register unknown and the clocks still, then en low with no clock
  // edge, so that only the asynchronous reset can clear the state.
  initial begin
    #200;
    en = 1'b0;
    checking = 1'b1;
    #200;
    refclk = 1'b0;
    vcoclk = 1'b0;
    #200;
    run = 1'b1;
    #1037;
    en = 1'b1;
    #25000;
    if (locked !== 1'b1) $display("locked = %b after 25 us at 10 MHz", locked);
    en = 1'b0;
    #1000;
    $display("unknown_outputs = %0d", locked_unknown);
    $finish;
  end

endmodule
