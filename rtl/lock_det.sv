// Lock detector of the master loop: counts VCO edges in windows of reference cycles.
module lock_det #(
  parameter int WINDOW = 64,       // reference cycles per window, also the count at lock
  parameter int TOLERANCE = 1,     // counts either side of WINDOW
  // Two windows, not four, keep the rise of locked within the 20 us lock time, because the loop
  // settles about 3 us after enable and four windows of 6.4 us would end past 25 us.
  parameter int WINDOWS = 2,
  parameter int STALL = 4,         // reference cycles with no VCO count before the VCO is taken as stopped
  parameter int REF_TIMEOUT = 48,  // VCO cycles with no heartbeat before the reference is taken as stopped
  parameter int WIDTH = 8          // VCO counter; wraps only above four counts per reference cycle
) (
  input  logic refclk,
  input  logic vcoclk,
  input  logic en,
  output logic locked
);

  localparam int WINDOW_BITS = $clog2(WINDOW);
  localparam int GOOD_BITS = $clog2(WINDOWS + 1);
  localparam int STALL_BITS = $clog2(STALL + 1);
  localparam int TIMEOUT_BITS = $clog2(REF_TIMEOUT);
  localparam int FILL = 4;  // cycles from release until the synchroniser holds the running count

  // RESET SYNCHRONISERS
  // en low clears both domains at once, and each leaves reset on its own clock. The window logic is
  // also cleared while the reference is taken as stopped, and released once its heartbeat returns.
  logic [1:0] vco_arm, ref_arm, lock_arm;
  logic ref_lost;
  wire vco_ready = vco_arm[1];
  wire ref_ready = ref_arm[1];
  wire lock_ready = lock_arm[1];
  wire lock_clear_n = en & ~ref_lost;

  always_ff @(posedge vcoclk or negedge en)
    if (!en) vco_arm <= '0;
    else vco_arm <= {vco_arm[0], 1'b1};

  always_ff @(posedge refclk or negedge en)
    if (!en) ref_arm <= '0;
    else ref_arm <= {ref_arm[0], 1'b1};

  always_ff @(posedge refclk or negedge lock_clear_n)
    if (!lock_clear_n) lock_arm <= '0;
    else lock_arm <= {lock_arm[0], 1'b1};

  // VCO COUNT IN GRAY CODE
  logic [WIDTH-1:0] vco_count, vco_gray;
  wire [WIDTH-1:0] vco_next = vco_count + 1'b1;

  always_ff @(posedge vcoclk or negedge vco_ready)
    if (!vco_ready) begin
      vco_count <= '0;
      vco_gray <= '0;
    end else begin
      vco_count <= vco_next;
      vco_gray <= vco_next ^ (vco_next >> 1);
    end

  // REFERENCE HEARTBEAT
  // The heartbeat toggles every 8 reference cycles, so its half period (0.8 us) is longer than the
  // slowest VCO period and the VCO domain never sees it stand still while the reference runs.
  logic [3:0] beat;

  always_ff @(posedge refclk or negedge ref_ready)
    if (!ref_ready) beat <= '0;
    else beat <= beat + 1'b1;

  // REFERENCE TIMEOUT
  logic [2:0] beat_seen;
  logic [TIMEOUT_BITS-1:0] silence;

  always_ff @(posedge vcoclk or negedge vco_ready)
    if (!vco_ready) begin
      beat_seen <= '0;
      silence <= '0;
      ref_lost <= 1'b0;
    end else begin
      beat_seen <= {beat_seen[1:0], beat[3]};
      if (beat_seen[2] != beat_seen[1]) begin
        silence <= '0;
        ref_lost <= 1'b0;
      end else if (silence == REF_TIMEOUT - 1) begin
        ref_lost <= 1'b1;
      end else begin
        silence <= silence + 1'b1;
      end
    end

  // GRAY SYNCHRONISER
  logic [WIDTH-1:0] gray_meta, gray_sync, vco_seen;

  always_ff @(posedge refclk or negedge ref_ready)
    if (!ref_ready) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= vco_gray;
      gray_sync <= gray_meta;
    end

  assign vco_seen[WIDTH-1] = gray_sync[WIDTH-1];
  for (genvar i = 0; i < WIDTH - 1; i++)
    assign vco_seen[i] = vco_seen[i+1] ^ gray_sync[i];

  // WINDOWS
  logic [WINDOW_BITS-1:0] phase;
  logic started;
  logic [WIDTH-1:0] window_start, vco_last;
  logic [STALL_BITS-1:0] idle;
  logic [GOOD_BITS-1:0] good;

  wire [WIDTH-1:0] window_count = vco_seen - window_start;
  wire in_tolerance = (window_count >= WINDOW - TOLERANCE) && (window_count <= WINDOW + TOLERANCE);
  wire window_end = (phase == WINDOW - 1);
  wire stalled = (idle == STALL);

  always_ff @(posedge refclk or negedge lock_ready)
    if (!lock_ready) begin
      phase <= WINDOW_BITS'(WINDOW - FILL);
      started <= 1'b0;
      window_start <= '0;
      vco_last <= '0;
      idle <= '0;
      good <= '0;
      locked <= 1'b0;
    end else begin
      phase <= window_end ? '0 : phase + 1'b1;
      vco_last <= vco_seen;

      if (vco_seen != vco_last) idle <= '0;
      else if (!stalled) idle <= idle + 1'b1;

      if (window_end) begin
        window_start <= vco_seen;
        started <= 1'b1;
      end

      if (stalled) begin
        good <= '0;
        locked <= 1'b0;
      end else if (window_end && started) begin
        if (!in_tolerance) begin
          good <= '0;
          locked <= 1'b0;
        end else if (good != WINDOWS) begin
          good <= good + 1'b1;
          locked <= (good == WINDOWS - 1);
        end
      end
    end

endmodule
