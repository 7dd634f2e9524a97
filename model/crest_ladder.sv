// Calibration level of the ladder, settling after each code change.
`timescale 1ns / 1ps
module crest_ladder (
  input  logic       evaluate,    // strobe: compute the level at this instant
  input  logic [4:0] code,        // VCALP - VCALN = (code - 16)/16 Vref, nominally
  output real        level        // in units of Vref
);
  import crest_params::*;

  // The level settles exponentially. level_hold is the part of the previous
  // level that it still holds at a sampling instant 11.5 ns after a change.
  real gain, offset, hold, tau;

  initial begin
    gain = lookup("ladder.gain");
    offset = lookup("ladder.offset");
    hold = lookup("ladder.hold");
    tau = (hold > 0.0) ? 11.5 / $ln(1.0 / hold) : 0.0;
    level = offset;
  end

  real start, target, changed;

  function automatic real settled(input logic [4:0] value);
    return gain * (real'(value) - 16.0) / 16.0 + offset;
  endfunction

  function automatic real now_level();
    if (tau <= 0.0) return target;
    return target + (start - target) * $exp(-($realtime - changed) / tau);
  endfunction

  initial begin
    target = settled(5'd16);
    start = target;
    changed = 0.0;
  end

  always @(code) begin
    start = now_level();
    target = settled(code);
    changed = $realtime;
  end

  always @(posedge evaluate)
    level = now_level();

endmodule
