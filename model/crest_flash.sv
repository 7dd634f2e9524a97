// Two-bit flash after stage 7, with thresholds that the calibration shifts.
`timescale 1ns / 1ps
module crest_flash (
  input  logic       sample,      // strobe at the end of its sampling phase (its latch)
  input  real        vin,         // stage-7 residue in units of Vref
  input  real        level,       // ladder level in units of Vref
  input  logic       cal_flash,
  input  logic [2:0] cal_shift,   // j in two's complement, thresholds move by j Vref/16
  output logic [2:0] f
);
  import crest_params::*;

  real threshold [3];
  real sigma;
  int unsigned noise_state;

  initial begin
    threshold[0] = lookup("flash.t0");
    threshold[1] = lookup("flash.t1");
    threshold[2] = lookup("flash.t2");
    sigma = lookup("flash.sigma");
    noise_state = int'(lookup("flash.seed")) | 1;
    f = 3'b011;
  end

  real x, shift;
  int unsigned first;

  always @(posedge sample) begin
    x = cal_flash ? level : vin;
    if (sigma > 0.0) begin
      noise_state = next(noise_state);
      first = noise_state;
      noise_state = next(noise_state);
      x = x + sigma * gauss(first, noise_state);
    end
    shift = real'($signed(cal_shift)) / 16.0;
    for (int i = 0; i < 3; i++)
      f[i] <= #1 (x > threshold[i] + shift);
  end

endmodule
