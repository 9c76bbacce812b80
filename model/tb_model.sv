// Hit trains through the channel model: a lone hit for the minimum detected charge, a burst, or Poisson trains.
`timescale 1ns / 1ps

module tb_model;

  localparam real FRAME_NS = 5.0;
  localparam real HIT_NS   = 1.8;   // the diode's pulse

  logic clk = 1'b0;
  real  diode_na = 0.0;
  logic hit;

  pcp_channel_model channel (
    .clk      (clk),
    .csa_hold (1'b0),
    .az_fb    (1'b0),
    .az_ref   (1'b0),
    .inj_en   (1'b0),
    .diode_na (diode_na),
    .hit      (hit)
  );

  always #(FRAME_NS / 2) clk = !clk;

  // RUN SETTINGS
  real    charge_ac  = 160.0;
  real    phase_ns   = 1.5;     // hit start after the clock edge
  real    occupancy  = 0.0;     // share of frames with at least one hit
  integer frames     = 20;
  integer random_phase = 0;
  integer hit_seed   = 7;

  // COUNTING
  integer fires = 0;
  integer fires_in_frame = 0;

  always @(posedge hit) begin
    fires++;
    fires_in_frame++;
  end

  // SHAPER SAMPLES
  // Taken once a model step, after the step has settled. The peak is taken from window_from_ns
  // up to, and not including, window_to_ns.
  integer trace = 0;
  real    window_from_ns = 0.0, window_to_ns = 0.0;
  real    peak_mv = 0.0;

  always @(channel.steps) begin
    if (trace) $display("shaper %.3f %.6f", $realtime, channel.shaper_mv);
    if ($realtime >= window_from_ns && $realtime < window_to_ns && channel.shaper_mv > peak_mv)
      peak_mv = channel.shaper_mv;
  end

  // LONE HIT
  // Ten idle frames, the hit at phase_ns in the next, then one more frame.
  task automatic lone_hit();
    integer fires_before;
    repeat (10) @(posedge clk);
    fires_before = fires;
    #(phase_ns) diode_na = charge_ac / HIT_NS;
    #(HIT_NS) diode_na = 0.0;
    @(posedge clk);
    $display("detected = %0d", fires - fires_before > 0);
    repeat (2) @(posedge clk);
    $display("fires = %0d", fires);
  endtask

  // POISSON TRAIN
  // The hits of a frame follow a Poisson law whose mean gives the occupancy. Each hit is a pair of
  // current changes on one time-ordered list, so pulses that overlap, or run on into the next
  // frame, add their currents as the diode's would. Icarus gives forked processes in a loop the
  // wrong arguments, so no pulse runs in a process of its own.
  real change_at_ns[$];
  real change_na[$];

  function automatic integer poisson(input real mean);
    real    limit = $exp(-mean), product = 1.0;
    integer count = -1;
    do begin
      product = product * ($urandom(hit_seed) + 0.5) / 4294967296.0;
      count++;
    end while (product > limit);
    return count;
  endfunction

  function automatic void schedule(input real at_ns, input real current_na);
    int index = 0;
    while (index < change_at_ns.size() && change_at_ns[index] <= at_ns) index++;
    change_at_ns.insert(index, at_ns);
    change_na.insert(index, current_na);
  endfunction

  task automatic apply_changes_until(input real end_ns);
    while (change_at_ns.size() > 0 && change_at_ns[0] < end_ns) begin
      #(change_at_ns[0] - $realtime);
      diode_na = diode_na + change_na[0];
      void'(change_at_ns.pop_front());
      void'(change_na.pop_front());
    end
  endtask

  // LONE HIT AND BURST
  // Ten idle frames, a lone hit, ten idle frames, a hit in each of three consecutive frames and two
  // idle frames, every hit at phase_ns. Each hit prints whether its frame fired exactly once, after
  // the hit's start, and the shaper's peak from the hit's start to the next clock edge. Its delay
  // runs to the first fire after its start, in its frame or later, so a late fire is still timed.
  real fire_at_ns[$];

  always @(posedge hit) fire_at_ns.push_back($realtime);

  task automatic hit_frames();
    string  names[$] = '{"lone", "burst_1", "burst_2", "burst_3"};
    integer pattern[$] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 0, 0};
    real    start_ns[$], end_ns[$], peaks_mv[$];
    integer own[$];
    integer idle_fires = 0, in_frame, after_start;
    real    frame_ns, delay_ns;

    foreach (pattern[frame]) begin
      frame_ns = $realtime;
      if (pattern[frame]) begin
        start_ns.push_back(frame_ns + phase_ns);
        end_ns.push_back(frame_ns + FRAME_NS);
        schedule(frame_ns + phase_ns, charge_ac / HIT_NS);
        schedule(frame_ns + phase_ns + HIT_NS, -charge_ac / HIT_NS);
        peak_mv        = -1.0e9;
        window_from_ns = frame_ns + phase_ns;
        window_to_ns   = frame_ns + FRAME_NS;
      end
      apply_changes_until(frame_ns + FRAME_NS);
      @(posedge clk);

      // FIRES IN THIS FRAME
      in_frame = 0;
      after_start = 0;
      foreach (fire_at_ns[index])
        if (fire_at_ns[index] >= frame_ns && fire_at_ns[index] < frame_ns + FRAME_NS) begin
          in_frame++;
          if (pattern[frame] && fire_at_ns[index] >= frame_ns + phase_ns) after_start++;
        end
      if (pattern[frame]) begin
        own.push_back(in_frame == 1 && after_start == 1);
        peaks_mv.push_back(peak_mv);
      end
      else idle_fires += in_frame;
    end

    // HIT FRAMES
    foreach (names[hit_index]) begin
      in_frame = 0;
      foreach (fire_at_ns[index])
        if (fire_at_ns[index] >= end_ns[hit_index] - FRAME_NS && fire_at_ns[index] < end_ns[hit_index])
          in_frame++;
      delay_ns = -1.0;
      foreach (fire_at_ns[index])
        if (delay_ns < 0.0 && fire_at_ns[index] >= start_ns[hit_index])
          delay_ns = fire_at_ns[index] - start_ns[hit_index];
      if (delay_ns >= 0.0)
        $display("%s start_ns=%.3f end_ns=%.3f own=%0d fires=%0d delay_ns=%.4f peak_mv=%.6f",
                 names[hit_index], start_ns[hit_index], end_ns[hit_index], own[hit_index], in_frame,
                 delay_ns, peaks_mv[hit_index]);
      else
        $display("%s start_ns=%.3f end_ns=%.3f own=%0d fires=%0d delay_ns=none peak_mv=%.6f",
                 names[hit_index], start_ns[hit_index], end_ns[hit_index], own[hit_index], in_frame,
                 peaks_mv[hit_index]);
    end
    $display("idle_fires = %0d", idle_fires);
  endtask

  task automatic train();
    real    mean, frame_ns, start_ns;
    integer hits = 0, hit_frames = 0, count;
    mean = -$ln(1.0 - occupancy);
    repeat (10) @(posedge clk);
    fires = 0;
    for (int frame = 0; frame < frames; frame++) begin
      frame_ns = $realtime;
      count = (occupancy > 0.0) ? poisson(mean) : 0;
      for (int k = 0; k < count; k++) begin
        start_ns = frame_ns + (random_phase ? ($urandom(hit_seed) % 5000) * 1.0e-3 : phase_ns);
        schedule(start_ns, charge_ac / HIT_NS);
        schedule(start_ns + HIT_NS, -charge_ac / HIT_NS);
      end
      hits += count;
      if (count > 0) hit_frames++;
      apply_changes_until(frame_ns + FRAME_NS);
      @(posedge clk);
    end
    apply_changes_until(frame_ns + 2 * FRAME_NS);
    repeat (2) @(posedge clk);
    $display("frames = %0d", frames);
    $display("hit_frames = %0d", hit_frames);
    $display("hits = %0d", hits);
    $display("fires = %0d", fires);
  endtask

  initial begin
    void'($value$plusargs("charge_ac=%g", charge_ac));
    void'($value$plusargs("phase_ns=%g", phase_ns));
    void'($value$plusargs("occupancy=%g", occupancy));
    void'($value$plusargs("frames=%d", frames));
    void'($value$plusargs("random_phase=%d", random_phase));
    void'($value$plusargs("hit_seed=%d", hit_seed));
    void'($value$plusargs("trace=%d", trace));
    @(posedge clk);
    if (occupancy > 0.0 || $test$plusargs("train")) train();
    else if ($test$plusargs("hit_frames")) hit_frames();
    else lone_hit();
    $finish;
  end

endmodule
