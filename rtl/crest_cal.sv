// Start-up calibration engine and output correction of the CREST-PIPE converter.
module crest_cal (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               cal_start,
  input  logic               cfg_dither,
  input  logic               cfg_fine,
  input  logic [6:0]         d_h,          // D1H to D7H, bit 0 is stage 1
  input  logic [6:0]         d_l,
  input  logic [2:0]         f,            // F2 F1 F0
  input  logic               reg_we,
  input  logic [5:0]         reg_addr,
  input  logic signed [19:0] reg_wdata,
  output logic signed [19:0] reg_rdata,
  output logic [6:0]         cal_in,
  output logic [6:0]         cal_dac,
  output logic               cal_flash,
  output logic               cal_force,
  output logic [1:0]         cal_fd,
  output logic [4:0]         cal_level,
  output logic [2:0]         cal_shift,
  output logic               cal_busy,
  output logic signed [10:0] dout
);

  // RESET
  // Asserted at once, released on a rising edge
  logic [1:0] reset_sync_q;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync_q <= '0;
    else reset_sync_q <= {reset_sync_q[0], 1'b1};

  assign reset_n = reset_sync_q[1];

  // DECISION CAPTURE
  // Odd stages latch at the fall of CLK and are taken at the rise; even
  // stages and the flash latch at the rise and are taken at the fall, then
  // moved to the rising edge.
  logic [7:0] odd_pairs_q;
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) odd_pairs_q <= 8'b0101_0101;
    else odd_pairs_q <= {d_h[6], d_l[6], d_h[4], d_l[4], d_h[2], d_l[2], d_h[0], d_l[0]};

  logic [8:0] even_pairs_fall_q, even_pairs_q;
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) even_pairs_fall_q <= 9'b001_010101;
    else even_pairs_fall_q <= {f, d_h[5], d_l[5], d_h[3], d_l[3], d_h[1], d_l[1]};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) even_pairs_q <= 9'b001_010101;
    else even_pairs_q <= even_pairs_fall_q;

  // ALIGNMENT
  // Conversion n is complete at the fifth rising edge after stage 1 sampled
  // it: stage 1 waits 4 periods, stages 2 and 3 wait 3, 4 and 5 wait 2, 6 and
  // 7 wait 1, the flash none.
  logic [1:0] s1_d [4], s2_d [3], s3_d [3], s4_d [2], s5_d [2], s6_d [1], s7_d [1];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      for (int i = 0; i < 4; i++) s1_d[i] <= 2'b01;
      for (int i = 0; i < 3; i++) begin s2_d[i] <= 2'b01; s3_d[i] <= 2'b01; end
      for (int i = 0; i < 2; i++) begin s4_d[i] <= 2'b01; s5_d[i] <= 2'b01; end
      s6_d[0] <= 2'b01;
      s7_d[0] <= 2'b01;
    end else begin
      s1_d[0] <= odd_pairs_q[1:0];
      for (int i = 1; i < 4; i++) s1_d[i] <= s1_d[i - 1];
      s2_d[0] <= even_pairs_q[1:0];
      s3_d[0] <= odd_pairs_q[3:2];
      for (int i = 1; i < 3; i++) begin s2_d[i] <= s2_d[i - 1]; s3_d[i] <= s3_d[i - 1]; end
      s4_d[0] <= even_pairs_q[3:2];
      s5_d[0] <= odd_pairs_q[5:4];
      s4_d[1] <= s4_d[0];
      s5_d[1] <= s5_d[0];
      s6_d[0] <= even_pairs_q[5:4];
      s7_d[0] <= odd_pairs_q[7:6];
    end

  function automatic logic signed [1:0] code(input logic [1:0] pair);
    return $signed({1'b0, pair[1]}) + $signed({1'b0, pair[0]}) - 2'sd1;
  endfunction

  logic signed [1:0] aligned [7];
  logic [1:0]        fcount;

  always_comb begin
    aligned[0] = code(s1_d[3]);
    aligned[1] = code(s2_d[2]);
    aligned[2] = code(s3_d[2]);
    aligned[3] = code(s4_d[1]);
    aligned[4] = code(s5_d[1]);
    aligned[5] = code(s6_d[0]);
    aligned[6] = code(s7_d[0]);
    fcount = 2'(even_pairs_q[8]) + 2'(even_pairs_q[7]) + 2'(even_pairs_q[6]);
  end

  // BLOCKS
  logic               busy, clear, step_start, step_end, absorb, absorb_busy, share;
  logic signed [19:0] share_a, share_b, share_q16;
  logic [2:0]         stage;
  logic [1:0]         step;
  logic               tag_valid, tag_negative, tag_last, tag_coarse;
  logic [2:0]         tag_magnitude;
  logic [3:0]         tap;
  logic signed [2:0]  shift_aligned;
  logic [14:0]        conversions;
  logic signed [19:0] w [3:7];
  logic signed [19:0] wf, a3_1, a3_2, ws1, ws2, v3_q, y2_q, v2_q, y1_q;
  logic signed [17:0] h1, h2;
  logic [6:0]         in_rise, in_fall, dac_rise, dac_fall;
  logic               flash_rise, flash_fall, force_rise, force_fall;
  logic [1:0]         fd_rise, fd_fall;
  logic [4:0]         level_rise, level_fall;
  logic [2:0]         shift_rise, shift_fall;

  crest_sequencer sequencer (
    .clk, .rst_n(reset_n), .start(cal_start), .cfg_dither, .cfg_fine, .absorb_busy,
    .busy, .clear, .step_start, .step_end, .absorb, .stage, .step,
    .tag_valid, .tag_magnitude, .tag_negative, .tag_last, .tag_coarse, .tap,
    .shift_aligned, .conversions,
    .in_rise, .in_fall, .dac_rise, .dac_fall, .flash_rise, .flash_fall,
    .force_rise, .force_fall, .fd_rise, .fd_fall, .level_rise, .level_fall,
    .shift_rise, .shift_fall);

  crest_estimator estimator (
    .clk, .rst_n(reset_n), .busy, .clear, .step_start, .step_end, .absorb, .stage, .step,
    .tag_valid, .tag_magnitude, .tag_negative, .tag_last, .tag_coarse, .tap,
    .v3_q, .y2_q, .v2_q, .y1_q, .conversions,
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata, .absorb_busy,
    .w, .wf, .a3_1, .a3_2, .h1, .h2, .ws1, .ws2, .share, .share_a, .share_b, .share_q16);

  crest_correct correct (
    .clk, .rst_n(reset_n), .d(aligned), .fcount, .shift(shift_aligned),
    .w, .wf, .a3_1, .a3_2, .h1, .h2, .ws1, .ws2, .share, .share_a, .share_b, .share_q16,
    .v3_q, .y2_q, .v2_q, .y1_q, .dout_q(dout));

  // CALIBRATION LINES
  crest_lines #(.WIDTH(26), .IDLE({7'd0, 7'd0, 1'b0, 1'b0, 2'b01, 5'd16, 3'd0})) line_pairs (
    .clk, .rst_n(reset_n),
    .rise_value({in_rise, dac_rise, flash_rise, force_rise, fd_rise, level_rise, shift_rise}),
    .fall_value({in_fall, dac_fall, flash_fall, force_fall, fd_fall, level_fall, shift_fall}),
    .lines({cal_in, cal_dac, cal_flash, cal_force, cal_fd, cal_level, cal_shift}));

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cal_busy <= 1'b0;
    else cal_busy <= busy || absorb_busy;

endmodule
