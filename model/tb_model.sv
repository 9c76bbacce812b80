// Hit trains through the channel model: a lone hit for the minimum detected charge, or Poisson trains.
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
  real    phase_ns   = 1.0;     // hit start after the clock edge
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
    @(posedge clk);
    if (occupancy > 0.0 || $test$plusargs("train")) train();
    else lone_hit();
    $finish;
  end

endmodule
