// Reset test that counts controller outputs left unknown through and after reset.
`timescale 1ns / 1ps

module tb_reset;

  localparam real FRAME_NS = 5.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        test_en = 1'b0;
  logic        az_req = 1'b0;
  logic        hit = 1'b0;
  logic        csa_hold;
  logic        az_fb;
  logic        az_ref;
  logic        inj_en;
  logic [11:0] count;

  pcp_ctrl dut (.*);

  always #(FRAME_NS / 2) clk = !clk;

  // CHECKPOINTS

  logic [15:0] outputs;
  logic [15:0] unknown = '0;   // one flag an output bit, sticky

  assign outputs = {count, inj_en, az_ref, az_fb, csa_hold};

  task automatic check(input string when);
    logic [15:0] seen;
    for (int i = 0; i < 16; i++) seen[i] = $isunknown(outputs[i]);
    unknown |= seen;
    $display("%9.3f ns %-22s csa_hold=%b az_fb=%b az_ref=%b inj_en=%b count=%h unknown=%b",
             $realtime, when, csa_hold, az_fb, az_ref, inj_en, count, seen);
  endtask

  // STIMULUS

  // rst_n is released 1.3 ns after a clock edge, away from both edges, and
  // hits arrive 2 ns into a frame as from the discriminator.
  initial begin
    rst_n = 1'b0;
    #(12 * FRAME_NS);
    check("in reset");

    @(posedge clk);
    #1.3 rst_n = 1'b1;
    #(1 * FRAME_NS) check("released +1 frame");
    #(3 * FRAME_NS) check("released +4 frames");
    #(3 * FRAME_NS) check("released +7 frames");
    #(3 * FRAME_NS) check("released +10 frames");

    repeat (3) begin
      @(posedge clk);
      #2.0 hit = 1'b1;
      #1.5 hit = 1'b0;
    end
    #(2 * FRAME_NS) check("after three hits");

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
