// Maucap readout as a real-number model: one output sample per ph2e fall, from the sequencer's phases.
`timescale 1ns / 1ps

// benches/model.py sets the parameters at a corner through maucap_params.svh in its run folder
module maucap_model #(
    // capacitors (F): the ctn's MIM and the bench's sensor and parasitics
    parameter real C_A   = 1.0e-12,   // amplification, A to the opposite output
    parameter real C_R   = 2.0e-12,   // reference, A to refd
    parameter real C_CDS = 18.0e-12,  // A to B
    parameter real C_S   = 2.0e-12,   // sensor at rest, (C1 + C2) / 2
    parameter real C_P   = 5.0e-12,   // parasitic on A
    parameter real C_IN  = 0.0,       // OTA input, per side, as the ph2 loop's noise gain sees it
    parameter real C_G   = 0.0,       // the core's input (chopper, gates) per side, charged from B
    parameter real VEX   = 0.9,       // excitation (V)
    parameter real VCM   = 0.75,      // A in reset (V)
    // OTA: input error for a differential output v, e(v) = E1 v + E2 v^2 + ... + E5 v^5 (V),
    // in chop state 0, its offset at v = 0 taken out (CDS holds it); E1 = 1 / A_0
    parameter real E1 = 1.0e-5,
    parameter real E2 = 0.0,
    parameter real E3 = 0.0,
    parameter real E4 = 0.0,
    parameter real E5 = 0.0,
    // offset left after CDS (V at the output): its mean, and the part that follows the chop state
    parameter real V_OS      = 0.0,
    parameter real V_OS_CHOP = 0.0,
    // noise, one draw per sample: the ph2 sample (OTA input, V rms) and the charge held when S_B
    // opens (output side, C rms, both sides); the resolution bench's figures at tt
    parameter real SIGMA_W  = 36.1e-6,
    parameter real SIGMA_QH = 0.567e-15,
    parameter int  NOISE    = 1,        // 0: no noise
    parameter int  SEED     = 1
) (
    input  logic ph1,
    input  logic ph1e,
    input  logic ph2,
    input  logic ph2e,
    input  logic chop,
    input  logic init,
    input  real  dc,    // C1 - C2 (F)
    output real  vout   // V(outp) - V(outn), taken at the fall of ph2e
);

  // feedback network
  localparam real C_0     = C_S + C_R + C_P;                       // A to ground
  localparam real C_X     = C_0 + C_A;
  localparam real C_TOT   = C_X + C_IN * (1.0 + C_X / C_CDS);      // the noise's C_A / beta
  localparam real BETA    = C_A / (C_X + C_G * (1.0 + C_X / C_CDS));  // static, B charges C_G
  localparam real C_SIGMA = C_X + C_CDS * C_IN / (C_CDS + C_IN);   // A's common mode, B floating

  integer rng;
  initial rng = SEED;

  // uniform in (0, 1), then normal by Box-Muller
  function automatic real uniform();
    uniform = ($unsigned($random(rng)) + 0.5) / 4294967296.0;
  endfunction

  function automatic real normal(input real sigma);
    normal = sigma * $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
  endfunction

  function automatic real ota_error(input real v);
    ota_error = v * (E1 + v * (E2 + v * (E3 + v * (E4 + v * E5))));
  endfunction

  real    s;         // chop state: +1 straight, -1 crossed
  real    dc_reset;  // C1 - C2 when S_A opens: A's charge is fixed from then on
  real    q_held;    // charge frozen when S_B opens
  real    dva;       // A's common-mode step in ph2
  real    q;         // deflection charge into C_A
  real    v;
  real    w;         // the OTA's noise in the ph2 sample, at its input
  bit     reset_done = 1'b0;

  initial vout = 0.0;

  // reset: chop moves only while ph1e is high, and A floats from S_A's opening; S_B opens with
  // ph1, freezing the unity loop's noise and S_B's kT/C
  always @(negedge ph1e) begin
    s        = chop ? -1.0 : 1.0;
    dc_reset = dc;
  end

  always @(negedge ph1) begin
    q_held     = 0.0;
    if (NOISE) q_held = normal(SIGMA_QH);
    reset_done = !init;
  end

  always @(posedge init) begin
    reset_done = 1'b0;
    vout       = 0.0;
  end

  // amplify: refd falls, mass rises; the loop moves the deflection charge onto C_A
  always @(negedge ph2e) if (reset_done && !init) begin
    // the common charge (C_S - C_R) vex has nowhere to go but A's common mode (the CMFB holds
    // the outputs'), and C1 - C2 sees that step too
    dva = (C_S - C_R) * VEX / C_SIGMA;
    // the sensor's charge with mass at vex and A at VCM + dva, less its charge at S_A's opening
    // with mass at vss and A at VCM
    q   = dc * (VEX - VCM - dva) + dc_reset * VCM;
    // closed loop: v = q / C_A - e(v) / beta, the OTA's error seen through the chop state
    v   = q / C_A;
    repeat (6) v = q / C_A - s * ota_error(s * v) / BETA;
    w = 0.0;
    if (NOISE) w = normal(SIGMA_W);
    vout = v + V_OS + s * V_OS_CHOP + (C_TOT * w + q_held) / C_A;
    reset_done = 1'b0;
  end

endmodule
