`timescale 1ns / 1ps

module lock_det_tb;

  localparam int WINDOW = 64;
  localparam int TOLERANCE = 1;
  localparam int WINDOWS = 2;
  localparam int STALL = 4;
  localparam int FIRST_START = 6;   // reference edge after en that opens the first window
  localparam int REF_MISSING = 47;  // VCO cycles with no reference edge before the model drops
  localparam real ALLOWANCE = 1000.0;  // ns that the detector may lag the model
  localparam real REF_PERIOD = 100.0;

  logic refclk = 1'b0, vcoclk = 1'b0, en;  // en starts unknown, so its first low is an edge
  wire locked;

  lock_det dut (.refclk, .vcoclk, .en, .locked);

  // CLOCKS
  // Each generator starts with a rising edge when its run flag rises and stops low.
  real vco_period = REF_PERIOD;
  bit ref_run = 1'b0, vco_run = 1'b0;

  always begin
    if (!ref_run) @(posedge ref_run);
    refclk = 1'b1;
    #(REF_PERIOD / 2);
    refclk = 1'b0;
    #(REF_PERIOD / 2);
  end

  always begin
    if (!vco_run) @(posedge vco_run);
    vcoclk = 1'b1;
    #(vco_period / 2);
    vcoclk = 1'b0;
    #(vco_period / 2);
  end

  // REFERENCE MODEL
  int ref_edges, vco_total, window_start, good, ref_since_vco, vco_since_ref;
  bit model_locked, ref_missing;

  always @(negedge en) begin
    model_locked = 1'b0;
    good = 0;
    ref_edges = 0;
    ref_since_vco = 0;
    vco_since_ref = 0;
    ref_missing = 1'b0;
  end

  always @(posedge vcoclk) if (en) begin
    vco_total++;
    ref_since_vco = 0;
    vco_since_ref++;
    if (vco_since_ref >= REF_MISSING && !ref_missing) begin
      ref_missing = 1'b1;
      model_locked = 1'b0;
      good = 0;
      ref_edges = 0;
    end
  end

  // After a stopped reference returns, the detector waits for its heartbeat (up to 8 edges), so the
  // model opens its first window 4 edges later than after en, halfway through that wait.
  always @(posedge refclk) if (en) begin
    ref_edges++;
    ref_since_vco++;
    vco_since_ref = 0;
    if (ref_missing) begin
      ref_missing = 1'b0;
      ref_edges = -4 + 1;
    end

    if (ref_since_vco > STALL) begin
      good = 0;
      model_locked = 1'b0;
    end

    if (ref_edges >= FIRST_START && (ref_edges - FIRST_START) % WINDOW == 0) begin
      if (ref_edges > FIRST_START) begin
        if (vco_total - window_start >= WINDOW - TOLERANCE && vco_total - window_start <= WINDOW + TOLERANCE) begin
          if (good < WINDOWS) good++;
        end else begin
          good = 0;
        end
        model_locked = (good == WINDOWS);
      end
      window_start = vco_total;
    end
  end

  // COMPARISON
  int failures = 0;
  real mismatch = 0.0;
  bit reported = 1'b0;
  string case_name = "power-up";

  always begin
    #10;
    if (locked !== model_locked) begin
      mismatch += 10.0;
      if (mismatch > ALLOWANCE && !reported) begin
        failures++;
        reported = 1'b1;
        $display("%0.1f ns %s: locked = %b, model %b for over %0.0f ns", $realtime, case_name, locked,
                 model_locked, ALLOWANCE);
      end
    end else begin
      mismatch = 0.0;
      reported = 1'b0;
    end
  end

  // STEPS
  task automatic expect_locked(input bit value, input string what);
    if (locked !== value) begin
      failures++;
      $display("%0.1f ns %s: locked = %b %s, expected %b", $realtime, case_name, locked, what, value);
    end
  endtask

  // The clocks stop, en falls, and both clocks restart with the VCO's first edge offset from the
  // reference's, so that edge positions are exactly known.
  task automatic start(input string name, input real frequency_mhz, input real offset_ns);
    case_name = name;
    en = 1'b0;
    #1;
    expect_locked(1'b0, "after en fell");
    ref_run = 1'b0;
    vco_run = 1'b0;
    #500;
    vco_period = 1000.0 / frequency_mhz;
    ref_run = 1'b1;
    #(offset_ns);
    vco_run = 1'b1;
    #(237.0 - offset_ns);
    en = 1'b1;
  endtask

  task automatic settle;
    #((FIRST_START + (WINDOWS + 1) * WINDOW + 20) * REF_PERIOD);
  endtask

  task automatic lock_case(input string name, input real frequency_mhz, input real offset_ns, input bit value);
    start(name, frequency_mhz, offset_ns);
    settle();
    expect_locked(value, "after three windows");
  endtask

  // CASES
  initial begin
    lock_case("10 MHz", 10.0, 30.0, 1'b1);
    lock_case("10 MHz, coincident edges", 10.0, 0.0, 1'b1);
    lock_case("10 MHz, VCO 1 ps late", 10.0, 0.001, 1'b1);
    lock_case("10 MHz, VCO 1 ps early", 10.0, 99.999, 1'b1);
    lock_case("9.9999 MHz, edges drifting across", 9.9999, 0.5, 1'b1);
    lock_case("10.1 MHz", 10.1, 30.0, 1'b1);
    lock_case("9.9 MHz", 9.9, 30.0, 1'b1);
    lock_case("10.3 MHz", 10.3, 30.0, 1'b0);
    lock_case("9.7 MHz", 9.7, 30.0, 1'b0);
    lock_case("11 MHz", 11.0, 30.0, 1'b0);
    lock_case("5 MHz", 5.0, 30.0, 1'b0);
    lock_case("20 MHz", 20.0, 30.0, 1'b0);

    lock_case("VCO stopped", 10.0, 30.0, 1'b1);
    vco_run = 1'b0;
    #1000;
    expect_locked(1'b0, "1 us after the VCO stopped");
    vco_run = 1'b1;
    settle();
    expect_locked(1'b1, "after the VCO restarted");

    lock_case("reference stopped", 10.0, 30.0, 1'b1);
    ref_run = 1'b0;
    #6000;
    expect_locked(1'b0, "6 us after the reference stopped");
    ref_run = 1'b1;
    #2000;
    settle();
    expect_locked(1'b1, "after the reference restarted");

    lock_case("en falling", 10.0, 30.0, 1'b1);
    #33;
    en = 1'b0;
    #0.001;
    expect_locked(1'b0, "1 ps after en fell");
    #1000;
    expect_locked(1'b0, "1 us after en fell");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
