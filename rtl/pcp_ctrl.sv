// Pixel controller that sequences reset, auto-zero and test injection and keeps the hit count.
module pcp_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        test_en,
  input  logic        az_req,
  input  logic        hit,
  output logic        csa_hold,
  output logic        az_fb,
  output logic        az_ref,
  output logic        inj_en,
  output logic [11:0] count
);

  // SEQUENCER CLOCK GATE

  // Only the gate latch sees every clk edge. While counting, the gate opens
  // just for az_req or a change of test_en, so the sequencer flops stay still.
  logic count_en;
  logic sequence_enable;
  logic sequence_clk;

  assign sequence_enable = !count_en || az_req || (test_en != inj_en);

  sky130_fd_sc_hd__dlclkp_1 sequence_gate (
    .CLK  (clk),
    .GATE (sequence_enable),
    .GCLK (sequence_clk)
  );

  // RESET RELEASE SYNCHRONISER

  logic [1:0] release_sync;
  logic       running;

  always_ff @(posedge sequence_clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign running = release_sync[1];

  // FRAME SEQUENCE

  // The counter parks at frame 0 while counting. An az_req seen while the
  // sequence runs is ignored.
  logic [2:0] frame;
  logic [2:0] frame_next;
  logic       count_next;

  always_comb begin
    frame_next = frame;
    count_next = count_en;
    if (running) begin
      if (!count_en) begin
        frame_next = frame + 3'd1;
        count_next = (frame == 3'd7);
      end else if (az_req) begin
        count_next = 1'b0;
      end
    end
  end

  // Reset holds frame 1, so the switches stay closed from power-up into the
  // sequence. Frame 1 lasts two frames longer after a release, while the
  // release passes the synchroniser.
  always_ff @(posedge sequence_clk or negedge rst_n)
    if (!rst_n) begin
      frame    <= 3'd1;
      count_en <= 1'b0;
      csa_hold <= 1'b1;
      az_fb    <= 1'b1;
      az_ref   <= 1'b1;
      inj_en   <= 1'b0;
    end else begin
      frame    <= frame_next;
      count_en <= count_next;
      csa_hold <= !count_next && frame_next != 3'd7;
      az_fb    <= !count_next && frame_next >= 3'd1 && frame_next <= 3'd4;
      az_ref   <= !count_next && frame_next >= 3'd1 && frame_next <= 3'd5;
      inj_en   <= count_next && test_en;
    end

  // HIT CLOCK GATE

  // The latch holds count_en while hit is high, so a change of count_en can
  // never cut a counter clock pulse short or start one.
  logic hit_clk;

  sky130_fd_sc_hd__dlclkp_1 hit_gate (
    .CLK  (hit),
    .GATE (count_en),
    .GCLK (hit_clk)
  );

  // RIPPLE COUNTER

  // toggle flops, each clocked by the Q_N below
  logic [11:0] count_n;
  logic [11:0] stage_clk;

  assign stage_clk = {count_n[10:0], hit_clk};

  for (genvar i = 0; i < 12; i++) begin : stage
    sky130_fd_sc_hd__dfrbp_1 toggle (
      .CLK     (stage_clk[i]),
      .D       (count_n[i]),
      .RESET_B (rst_n),
      .Q       (count[i]),
      .Q_N     (count_n[i])
    );
  end

endmodule
