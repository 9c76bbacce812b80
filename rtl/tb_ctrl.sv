// Self-checking testbench of the controller closed around the channel model.
`timescale 1ns / 1ps

module tb_ctrl;

  localparam real FRAME_NS  = 5.0;
  localparam real CHECK_NS  = 1.5;            // earliest compare point after the clock edge
  localparam real DRIVE_NS  = 3.5;            // rst_n, test_en and az_req change here
  localparam real RIPPLE_NS = 1.3;            // counter settling, twelve stages at the unit delay
  localparam real SKEW_NS   = 0.025;          // clock offset from the model's time step
  localparam real PHASE_NS  = 1.0;            // bench phase of a hit
  localparam real HIT_NS    = 1.8;            // the diode's pulse
  localparam real HIT_NA    = 160.0 / HIT_NS;
  localparam int  COUNTING  = 8;              // reference frame for frame 8 on

  // RUN SETTINGS
  integer frames      = 8000;
  integer seed        = 5;
  integer hit_odds    = 30;                   // percent of frames with a hit
  integer az_odds     = 3;                    // percent of frames that raise az_req
  integer reset_odds  = 2000;                 // one frame in this many pulls rst_n low

  // CONTROLLER AND CHANNEL
  logic        clk = 1'b0;
  logic        rst_n;
  logic        test_en = 1'b0;
  logic        az_req = 1'b0;
  logic        hit;
  logic        csa_hold;
  logic        az_fb;
  logic        az_ref;
  logic        inj_en;
  logic [11:0] count;
  real         diode_na = 0.0;

  pcp_ctrl dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .test_en  (test_en),
    .az_req   (az_req),
    .hit      (hit),
    .csa_hold (csa_hold),
    .az_fb    (az_fb),
    .az_ref   (az_ref),
    .inj_en   (inj_en),
    .count    (count)
  );

  pcp_channel_model channel (
    .clk      (clk),
    .csa_hold (csa_hold),
    .az_fb    (az_fb),
    .az_ref   (az_ref),
    .inj_en   (inj_en),
    .diode_na (diode_na),
    .hit      (hit)
  );

  // The clock runs 25 ps off the model's 50 ps time step, so that a fire never lands on a clock
  // edge where the simulator would pick the order of the two.
  initial begin
    #(SKEW_NS);
    forever #(FRAME_NS / 2) clk = !clk;
  end

  // TALLIES
  integer mismatches = 0;
  integer undecided = 0;
  integer misses = 0;
  integer hits = 0;
  integer fires = 0;
  integer counts = 0;
  integer hits_counted = 0;
  integer injections = 0;
  integer injections_counted = 0;
  integer az_sequences = 0;
  integer az_ignored = 0;
  integer resets = 0;                         // mid-run, after the power-up release
  integer resets_counting = 0;                // with a count standing
  integer wide_carries = 0;
  integer largest_count = 0;

  // REFERENCE
  // ref_frame steps through the table's frames 0 to 7 and then stays at COUNTING. Reset holds
  // frame 1, and a release spends two more edges there while it passes the synchroniser.
  integer      frame = 0;
  integer      ref_frame = 1;
  integer      ref_wait = 2;
  logic        ref_inj = 1'b0;
  logic [11:0] ref_count = '0;
  realtime     edge_ns = 0.0;
  realtime     fire_ns = -100.0;
  realtime     pulse_ns = -100.0;             // start of the latest diode pulse

  always @(negedge rst_n) begin
    ref_frame = 1;
    ref_wait  = 2;
    ref_inj   = 1'b0;
    ref_count = '0;
  end

  always @(posedge clk) begin
    frame++;
    edge_ns = $realtime;
    if (rst_n) begin
      if (az_req && ref_frame == COUNTING) az_sequences++;
      else if (az_req) az_ignored++;

      if (ref_wait > 0) ref_wait--;
      else if (ref_frame != COUNTING) ref_frame++;
      else if (az_req) ref_frame = 0;

      ref_inj = ref_frame == COUNTING && test_en;
      if (ref_inj) injections++;
    end
  end

  // A fire on a clock edge can't be given to a frame, so it is reported and failed.
  always @(posedge hit) begin
    fire_ns = $realtime;
    fires++;
    if (fire_ns == edge_ns) begin
      undecided++;
      $display("frame %0d fire on the clock edge", frame);
    end

    if (rst_n && ref_frame == COUNTING) begin
      ref_count++;
      counts++;
      if (!ref_inj) hits_counted++;
      else if (fire_ns - pulse_ns > 2 * FRAME_NS) injections_counted++;
      if (ref_count >= 32 && (ref_count & (ref_count - 1)) == 0) wide_carries++;
      if (ref_count > largest_count) largest_count = ref_count;
    end
  end

  // COMPARE
  // A fire shortly before the compare point delays it until the ripple counter has settled.
  task automatic compare();
    logic expect_hold, expect_fb, expect_ref;
    while ($realtime - fire_ns < RIPPLE_NS) #0.1;

    expect_hold = ref_frame <= 6;
    expect_fb   = ref_frame >= 1 && ref_frame <= 4;
    expect_ref  = ref_frame >= 1 && ref_frame <= 5;
    if ({csa_hold, az_fb, az_ref, inj_en, count} !== {expect_hold, expect_fb, expect_ref, ref_inj, ref_count}) begin
      mismatches++;
      $display("frame %0d mismatch (seen/expected) csa_hold %b/%b az_fb %b/%b az_ref %b/%b inj_en %b/%b count %0d/%0d",
               frame, csa_hold, expect_hold, az_fb, expect_fb, az_ref, expect_ref, inj_en, ref_inj,
               count, ref_count);
    end
  endtask

  // STIMULUS
  function automatic integer draw(input integer range);
    return $dist_uniform(seed, 0, range - 1);
  endfunction

  // One hit in five starts at a phase other than the bench's, on a 50 ps grid over the frame.
  function automatic real hit_phase();
    if (draw(5) != 0) return PHASE_NS;
    return 0.05 * draw(100);
  endfunction

  // Pulses that overlap add their currents.
  task automatic pulse(input real start_ns);
    #(start_ns);
    diode_na = diode_na + HIT_NA;
    pulse_ns = $realtime;
    #(HIT_NS) diode_na = diode_na - HIT_NA;
  endtask

  // Icarus leaves a variable declared inside the fork at zero, so the phase comes in as an argument.
  task automatic launch_hit(input real start_ns);
    fork
      pulse(start_ns);
    join_none
    hits++;
  endtask

  integer reset_left = 3;
  integer az_left = 0;

  task automatic drive();
    if (!rst_n) begin
      reset_left = reset_left - 1;
      if (reset_left == 0) rst_n = 1'b1;
    end else if (draw(reset_odds) == 0) begin
      resets++;
      if (ref_count > 0) resets_counting++;
      rst_n = 1'b0;
      reset_left = 1 + draw(4);
    end

    if (draw(100) == 0) test_en = !test_en;

    if (az_left > 0) begin
      az_left = az_left - 1;
      if (az_left == 0) az_req = 1'b0;
    end else if (draw(100) < az_odds) begin
      az_req  = 1'b1;
      az_left = (draw(4) == 0) ? 2 : 1;
    end
  endtask

  // COVERAGE
  task automatic require(input integer seen, input string item);
    if (seen == 0) begin
      misses++;
      $display("not covered: %s", item);
    end
  endtask

  // RUN
  initial begin
    void'($value$plusargs("frames=%d", frames));
    void'($value$plusargs("bench_seed=%d", seed));
    rst_n = 1'b0;

    repeat (frames) begin
      @(posedge clk);
      if (draw(100) < hit_odds) launch_hit(hit_phase());
      #(CHECK_NS) compare();
      #(DRIVE_NS - ($realtime - edge_ns)) drive();
    end

    require(hits_counted, "a hit counted");
    require(injections_counted, "an injection counted");
    require(az_sequences, "an az_req honoured");
    require(az_ignored, "an az_req ignored during a sequence");
    require(resets_counting, "a reset with a count standing");
    require(wide_carries, "a count passing a power of two from 32 up");

    $display("frames = %0d", frames);
    $display("hits = %0d", hits);
    $display("fires = %0d", fires);
    $display("counts = %0d", counts);
    $display("hits_counted = %0d", hits_counted);
    $display("injections = %0d", injections);
    $display("injections_counted = %0d", injections_counted);
    $display("az_sequences = %0d", az_sequences);
    $display("az_ignored = %0d", az_ignored);
    $display("resets = %0d", resets);
    $display("largest_count = %0d", largest_count);
    $display("mismatches = %0d", mismatches);
    $display("undecided_fires = %0d", undecided);
    $display("uncovered = %0d", misses);
    $display("failures = %0d", mismatches + undecided + misses);
    $finish;
  end

endmodule
