// itadeg real-valued model

`timescale 1ns / 1ps

module itadeg #(
  // The typical fit (tt, 3.3 V, 27 C) of `make model CORNER=typical` on the five extracted
  // blocks. For another corner, override them with that corner's fit.
  parameter real GAIN     = 9.9688,    // differential gain, V/V
  parameter real A3       = -1.7242,   // third-order term, V per V cubed of input
  parameter real VOS      = 0.0,       // input offset, V
  parameter real POLE_HZ  = 4.2248e6,  // one pole
  parameter real VN       = 17.51e-9,  // white input noise, V/sqrt(Hz)
  parameter real CM_RATIO = 0.31,      // output common mode against the supply
  parameter real STEP_NS  = 5.0,       // update step
  parameter integer NOISE = 1,         // 0 turns the noise source off
  parameter integer SEED  = 1
) (
  input  real VDD,
  input  real VSS,
  input  real INP,
  input  real INN,
  input  real EN,
  output real OUTP,
  output real OUTN
);

  localparam real PI = 3.14159265358979;

  // pole as an exact step response, so any step is stable
  localparam real DECAY = $exp(-2.0 * PI * POLE_HZ * STEP_NS * 1.0e-9);

  // white noise of density VN held for one step fills the band up to half the update rate
  localparam real NOISE_RMS = VN * $sqrt(0.5e9 / STEP_NS);

  integer seed = SEED;
  real vin;
  real target;
  real vout = 0.0;
  real vcm;
  wire enabled = EN > 0.5 * (VDD + VSS);

  initial begin
    OUTP = 0.0;
    OUTN = 0.0;
  end

  always #(STEP_NS) begin
    vin = INP - INN + VOS;
    if (NOISE != 0)
      vin = vin + NOISE_RMS * 1.0e-6 * $dist_normal(seed, 0, 1000000);

    // static curve, then the pole
    target = GAIN * vin + A3 * vin * vin * vin;
    vout = enabled ? target + DECAY * (vout - target) : 0.0;

    // outputs clamped to VSS when disabled
    vcm = VSS + CM_RATIO * (VDD - VSS);
    OUTP = enabled ? vcm + 0.5 * vout : VSS;
    OUTN = enabled ? vcm - 0.5 * vout : VSS;
  end

endmodule
