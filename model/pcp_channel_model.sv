// Real-number model of the counting channel, from the diode current to the discriminator's hit.
`timescale 1ns / 1ps

module pcp_channel_model (
  input  logic clk,
  input  logic csa_hold,
  input  logic az_fb,
  input  logic az_ref,
  input  logic inj_en,
  input  real  diode_na,   // hit current drawn from the CSA input
  output logic hit
);

  // PARAMETERS
  // Units are ns, mV and aC (1 nA for 1 ns is 1 aC). Each is read from a plusarg of its own name,
  // as the fit prints it, and the defaults are the typical corner's.
  real    step_ns            = 0.05;
  real    csa_gain_mv_per_ac = 0.18;   // CSA output step per charge
  real    csa_rise_ns        = 0.9;    // closed-loop rise time constant
  real    reset_ns           = 0.45;   // reset pulse after each clock edge
  real    reset_tau_ns       = 0.0;    // CSA output settling in reset; 0 keeps the closed-loop rise
  real    reset_residue      = 0.01;   // share of the frame's charge left after the reset, of either sign
  real    pedestal_ac        = -5.0;   // charge left by the reset release
  real    release_kick_mv    = -10.0;  // CSA output dip as the switch opens, until the dummy takes the charge
  real    release_tau_ns     = 0.5;
  real    inject_ac          = 160.0;  // lands as the reset opens
  real    shaper_gain        = 0.8;    // CR coupling into the discriminator's input
  real    shaper_tau_ns      = 1.5;
  real    clamp_ns           = 0.0;    // shaper clamp after each clock edge and with csa_hold; 0 for none
  real    noise_rms_mv       = 0.6;    // shaper-output noise, band-limited by the two time constants
  real    noise_rise_ns      = 0.3;    // the shorter of the two; the density is the same if they swap
  real    noise_fall_ns      = 80.0;
  real    offset_mv          = 0.0;    // residual input offset after auto-zero
  real    vth_mv             = 4.2;
  real    disc_delay_ns      = 0.5;    // decision chain
  real    disc_tau_ns        = 0.5;    // pre-amplifier's integration time constant
  real    disc_overdrive_mv  = 0.5;    // least overdrive that trips at all
  integer seed               = 1;

  task automatic read_parameter(input string name, inout real value);
    real given;
    if ($value$plusargs({name, "=%g"}, given)) value = given;
  endtask

  initial begin
    read_parameter("step_ns", step_ns);
    read_parameter("csa_gain_mv_per_ac", csa_gain_mv_per_ac);
    read_parameter("csa_rise_ns", csa_rise_ns);
    read_parameter("reset_ns", reset_ns);
    read_parameter("reset_tau_ns", reset_tau_ns);
    read_parameter("reset_residue", reset_residue);
    read_parameter("pedestal_ac", pedestal_ac);
    read_parameter("release_kick_mv", release_kick_mv);
    read_parameter("release_tau_ns", release_tau_ns);
    read_parameter("inject_ac", inject_ac);
    read_parameter("shaper_gain", shaper_gain);
    read_parameter("shaper_tau_ns", shaper_tau_ns);
    read_parameter("clamp_ns", clamp_ns);
    read_parameter("noise_rms_mv", noise_rms_mv);
    read_parameter("noise_rise_ns", noise_rise_ns);
    read_parameter("noise_fall_ns", noise_fall_ns);
    read_parameter("offset_mv", offset_mv);
    read_parameter("vth_mv", vth_mv);
    read_parameter("disc_delay_ns", disc_delay_ns);
    read_parameter("disc_tau_ns", disc_tau_ns);
    read_parameter("disc_overdrive_mv", disc_overdrive_mv);
    void'($value$plusargs("seed=%d", seed));
  end

  // FRAME PHASE
  // The phase generator resets the CSA for reset_ns after every clock edge. The injection edge
  // follows the reset's fall by 0.1 to 0.25 ns, well inside the CSA's rise, so it lands at the release.
  realtime edge_ns = -1.0e9;

  always @(posedge clk) edge_ns = $realtime;

  // DIODE CHARGE
  // Kept exact between the input's changes, so the step size does not round a hit's charge.
  real     diode_level_na = 0.0;
  real     diode_charge_ac = 0.0;
  realtime diode_since_ns = 0.0;

  always @(diode_na) begin
    diode_charge_ac = diode_charge_ac + diode_level_na * ($realtime - diode_since_ns);
    diode_since_ns  = $realtime;
    diode_level_na  = diode_na;
  end

  // STATE
  real charge_ac;       // on the feedback capacitor
  real held_ac;         // at the start of the reset
  real kick_mv;         // release dip not yet recovered
  real csa_mv;          // CSA output above its reset level
  real shaper_cap_mv;   // voltage across the CR's capacitor
  real noise_band_mv;   // noise before the CR's high-pass
  real noise_slow_mv;
  real noise_mv;
  real shaper_mv;       // discriminator input above the baseline
  real preamp_mv;       // pre-amplifier output, referred to its input
  logic decision;
  integer steps = 0;    // counts the steps, for testbenches that sample each one

  // STEP
  // Each first-order stage moves by its exact exponential factor over one step.
  real csa_factor, shaper_factor, disc_factor, drain_factor, kick_factor, settle_factor;
  real delivered_ac, delivered_before_ac;
  real noise_hold, noise_kick, noise_slow_factor, noise_band_rms;
  logic was_reset, was_clamped;

  initial begin
    #0;
    csa_factor        = 1.0 - $exp(-step_ns / csa_rise_ns);
    shaper_factor     = 1.0 - $exp(-step_ns / shaper_tau_ns);
    disc_factor       = 1.0 - $exp(-step_ns / disc_tau_ns);
    drain_factor      = $exp(-4.0 * step_ns / reset_ns);   // the switch settles the CSA in a quarter of the pulse
    kick_factor       = $exp(-step_ns / release_tau_ns);
    settle_factor     = (reset_tau_ns > 0.0) ? $exp(-step_ns / reset_tau_ns) : 0.0;
    noise_band_rms    = noise_rms_mv * $sqrt((noise_rise_ns + noise_fall_ns) / noise_fall_ns);
    noise_hold        = $exp(-step_ns / noise_rise_ns);
    noise_kick        = noise_band_rms * $sqrt(1.0 - noise_hold * noise_hold);
    noise_slow_factor = 1.0 - $exp(-step_ns / noise_fall_ns);

    charge_ac     = 0.0;
    held_ac       = 0.0;
    kick_mv       = 0.0;
    delivered_before_ac = 0.0;
    csa_mv        = 0.0;
    shaper_cap_mv = 0.0;
    noise_band_mv = 0.0;
    noise_slow_mv = 0.0;
    preamp_mv     = -vth_mv;
    was_reset     = 1'b1;
    was_clamped   = 1'b0;

    forever begin
      real since_edge_ns;
      logic in_reset, clamped;
      #(step_ns);
      since_edge_ns = $realtime - edge_ns;

      // CSA
      // The diode's charge collects on the feedback capacitor, and the closed reset switch drains it.
      // What the release leaves follows the charge that the reset found, so it is set at release.
      // With reset_tau_ns set, the output settles in reset as a diode-connected stage, not with the
      // closed-loop rise.
      in_reset  = csa_hold || since_edge_ns < reset_ns;
      clamped   = clamp_ns > 0.0 && (csa_hold || since_edge_ns < clamp_ns);
      delivered_ac = diode_charge_ac + diode_level_na * ($realtime - diode_since_ns);
      charge_ac = charge_ac + delivered_ac - delivered_before_ac;
      delivered_before_ac = delivered_ac;
      if (in_reset && !was_reset) held_ac = charge_ac;
      if (in_reset) charge_ac = charge_ac * drain_factor;
      kick_mv = kick_mv * kick_factor;
      if (was_reset && !in_reset) begin
        charge_ac = reset_residue * held_ac + pedestal_ac + (inj_en ? inject_ac : 0.0);
        if (clamp_ns <= 0.0) kick_mv = release_kick_mv;
      end
      was_reset = in_reset;

      // The clamp holds the shaper through the release, so with a clamp the dip that the shaper sees
      // starts as the clamp opens, at what is left of it then.
      if (was_clamped && !clamped) kick_mv = release_kick_mv;
      was_clamped = clamped;
      if (in_reset && reset_tau_ns > 0.0) csa_mv = csa_mv * settle_factor;
      else csa_mv = csa_mv + csa_factor * (csa_gain_mv_per_ac * charge_ac - csa_mv);

      // SHAPER
      // The release dip appears at the CSA output directly, faster than its closed-loop rise.
      // The clamp holds the output node, noise included, so the noise restarts from zero at its release.
      shaper_cap_mv = shaper_cap_mv + shaper_factor * (csa_mv + kick_mv - shaper_cap_mv);
      if (noise_kick > 0.0)
        noise_band_mv = noise_hold * noise_band_mv + noise_kick * $dist_normal(seed, 0, 1000000) * 1.0e-6;
      noise_slow_mv = noise_slow_mv + noise_slow_factor * (noise_band_mv - noise_slow_mv);
      if (clamped) begin
        shaper_cap_mv = csa_mv + kick_mv;
        noise_band_mv = noise_slow_mv;
      end
      noise_mv      = noise_band_mv - noise_slow_mv;
      shaper_mv     = shaper_gain * (csa_mv + kick_mv - shaper_cap_mv) + noise_mv;

      // DISCRIMINATOR
      // Auto-zero ties the shaper output to the baseline and holds hit low.
      if (az_fb || az_ref) preamp_mv = -vth_mv;
      else preamp_mv = preamp_mv + disc_factor * (shaper_mv - vth_mv - offset_mv - preamp_mv);
      decision = preamp_mv > disc_overdrive_mv;
      steps++;
    end
  end

  logic delayed;

  initial delayed = 1'b0;
  always @(decision) delayed <= #(disc_delay_ns) decision;

  assign hit = delayed && !az_fb && !az_ref;

endmodule
