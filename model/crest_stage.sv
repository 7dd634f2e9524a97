// One 1.5-bit stage: sampled input, two comparators and the residue of equation (1).
`timescale 1ns / 1ps
module crest_stage #(
  parameter string NAME = "stage1"
) (
  input  logic       sample,      // strobe at the end of the sampling phase
  input  logic       amplify,     // strobe at the end of the amplify phase
  input  real        vin,         // stage input in units of Vref
  input  real        level,       // ladder level in units of Vref
  input  logic       cal_in,
  input  logic       cal_dac,
  input  logic       cal_force,
  input  logic [1:0] cal_fd,      // forced decision, thermometer (high, low)
  output real        residue,     // in units of Vref, valid from the end of the amplify phase
  output logic       dh,
  output logic       dl
);
  import crest_params::*;

  // EQUATION (1) OF THE SELF-MEASUREMENT PAPER
  // Vres = gamma1 Vr + gamma3 Vr^3 with Vr = (2 + eps) Vin - (1 + eps) Vdac,
  // plus the stage's own offset of Vr, all in units of Vref
  real gamma1, gamma3, eps, vr_offset;
  real th_low, th_high;           // comparator thresholds at the stage input
  real in_offset, res_offset;     // planted offsets, input and residue side
  real sigma;                     // input-referred noise, rms
  real clip;                      // amplifier output range, each way
  int unsigned noise_state;

  initial begin
    gamma1 = lookup({NAME, ".gamma1"});
    gamma3 = lookup({NAME, ".gamma3"});
    eps = lookup({NAME, ".eps"});
    vr_offset = lookup({NAME, ".vr_offset"});
    th_low = lookup({NAME, ".th_low"});
    th_high = lookup({NAME, ".th_high"});
    in_offset = lookup({NAME, ".in_offset"});
    res_offset = lookup({NAME, ".res_offset"});
    sigma = lookup({NAME, ".sigma"});
    clip = lookup("clip");
    noise_state = int'(lookup({NAME, ".seed"})) | 1;
    residue = 0.0;
    dh = 1'b0;
    dl = 1'b1;
  end

  // SAMPLING AND DECISION
  real held;
  integer decision;
  int unsigned first;

  always @(posedge sample) begin
    held = (cal_in ? level : vin) + in_offset;
    if (sigma > 0.0) begin
      noise_state = next(noise_state);
      first = noise_state;
      noise_state = next(noise_state);
      held = held + sigma * gauss(first, noise_state);
    end
    if (cal_force && cal_in && !cal_dac) begin
      dh <= #1 cal_fd[1];
      dl <= #1 cal_fd[0];
      decision = int'(cal_fd[1]) + int'(cal_fd[0]) - 1;
    end else begin
      dh <= #1 (held > th_high);
      dl <= #1 (held > th_low);
      decision = int'(held > th_high) + int'(held > th_low) - 1;
    end
  end

  // RESIDUE
  real vdac, vr, value;

  always @(posedge amplify) begin
    vdac = cal_dac ? level : real'(decision);
    vr = (2.0 + eps) * held - (1.0 + eps) * vdac + vr_offset;
    value = gamma1 * vr + gamma3 * vr * vr * vr + res_offset;
    if (value > clip) value = clip;
    if (value < -clip) value = -clip;
    residue = value;
  end

endmodule
