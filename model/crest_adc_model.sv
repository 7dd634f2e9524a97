// Real-number model of the CREST-PIPE macro, with its ports and phase timing.
`timescale 1ns / 1ps
module crest_adc_model (
  input  real        vin,         // VINP - VINN in volts, as the bench drives it
  input  real        vref,        // VREFP - VREFN in volts
  input  logic       clk,         // CLK: P1 high while CLK is high
  input  logic [6:0] cal_in,      // CAL_IN1 to CAL_IN7, bit 0 is stage 1
  input  logic [6:0] cal_dac,
  input  logic       cal_flash,
  input  logic       cal_force,
  input  logic [1:0] cal_fd,
  input  logic [4:0] cal_level,
  input  logic [2:0] cal_shift,
  output logic [6:0] d_h,         // D1H to D7H
  output logic [6:0] d_l,
  output logic [2:0] f            // F2 F1 F0 as f[2:0]
);

  // LINES AS THE MACRO SEES THEM
  // The engine's lines reach the macro about 1 ns after the clock edge that
  // changes them, so every phase of this model reads them delayed.
  logic [6:0] in_d, dac_d;
  logic       flash_d, force_d;
  logic [1:0] fd_d;
  logic [4:0] level_d;
  logic [2:0] shift_d;

  assign #1 in_d = cal_in;
  assign #1 dac_d = cal_dac;
  assign #1 flash_d = cal_flash;
  assign #1 force_d = cal_force;
  assign #1 fd_d = cal_fd;
  assign #1 level_d = cal_level;
  assign #1 shift_d = cal_shift;

  // PHASE STROBES
  // At every clock edge, in this order: the ladder level is read, the stages
  // whose amplify phase ends take their residue, and the stages whose sampling
  // phase ends sample it. Odd stages sample at the fall of CLK (P1E) and
  // amplify in P2; even stages and the flash sample at the rise.
  logic evaluate = 1'b0;
  logic rise_amplify = 1'b0, rise_sample = 1'b0;
  logic fall_amplify = 1'b0, fall_sample = 1'b0;

  always @(posedge clk) begin
    #0.001 evaluate = 1'b1;
    #0.001 rise_amplify = 1'b1;
    #0.001 rise_sample = 1'b1;
    #0.001 {evaluate, rise_amplify, rise_sample} = 3'b000;
  end

  always @(negedge clk) begin
    #0.001 evaluate = 1'b1;
    #0.001 fall_amplify = 1'b1;
    #0.001 fall_sample = 1'b1;
    #0.001 {evaluate, fall_amplify, fall_sample} = 3'b000;
  end

  // LADDER
  real level;

  crest_ladder ladder (.evaluate(evaluate), .code(level_d), .level(level));

  // PIPELINE
  real input_vref;
  real residue [7];

  always @(negedge clk) input_vref = vin / vref;

  crest_stage #(.NAME("stage1")) stage1 (
    .sample(fall_sample), .amplify(rise_amplify), .vin(input_vref), .level(level),
    .cal_in(in_d[0]), .cal_dac(dac_d[0]), .cal_force(force_d), .cal_fd(fd_d),
    .residue(residue[0]), .dh(d_h[0]), .dl(d_l[0]));

  crest_stage #(.NAME("stage2")) stage2 (
    .sample(rise_sample), .amplify(fall_amplify), .vin(residue[0]), .level(level),
    .cal_in(in_d[1]), .cal_dac(dac_d[1]), .cal_force(force_d), .cal_fd(fd_d),
    .residue(residue[1]), .dh(d_h[1]), .dl(d_l[1]));

  crest_stage #(.NAME("stage3")) stage3 (
    .sample(fall_sample), .amplify(rise_amplify), .vin(residue[1]), .level(level),
    .cal_in(in_d[2]), .cal_dac(dac_d[2]), .cal_force(force_d), .cal_fd(fd_d),
    .residue(residue[2]), .dh(d_h[2]), .dl(d_l[2]));

  crest_stage #(.NAME("stage4")) stage4 (
    .sample(rise_sample), .amplify(fall_amplify), .vin(residue[2]), .level(level),
    .cal_in(in_d[3]), .cal_dac(dac_d[3]), .cal_force(force_d), .cal_fd(fd_d),
    .residue(residue[3]), .dh(d_h[3]), .dl(d_l[3]));

  crest_stage #(.NAME("stage5")) stage5 (
    .sample(fall_sample), .amplify(rise_amplify), .vin(residue[3]), .level(level),
    .cal_in(in_d[4]), .cal_dac(dac_d[4]), .cal_force(force_d), .cal_fd(fd_d),
    .residue(residue[4]), .dh(d_h[4]), .dl(d_l[4]));

  crest_stage #(.NAME("stage6")) stage6 (
    .sample(rise_sample), .amplify(fall_amplify), .vin(residue[4]), .level(level),
    .cal_in(in_d[5]), .cal_dac(dac_d[5]), .cal_force(force_d), .cal_fd(fd_d),
    .residue(residue[5]), .dh(d_h[5]), .dl(d_l[5]));

  crest_stage #(.NAME("stage7")) stage7 (
    .sample(fall_sample), .amplify(rise_amplify), .vin(residue[5]), .level(level),
    .cal_in(in_d[6]), .cal_dac(dac_d[6]), .cal_force(force_d), .cal_fd(fd_d),
    .residue(residue[6]), .dh(d_h[6]), .dl(d_l[6]));

  // The flash tracks r7 through P2 and latches at its end
  crest_flash flash (
    .sample(rise_sample), .vin(residue[6]), .level(level),
    .cal_flash(flash_d), .cal_shift(shift_d), .f(f));

endmodule
