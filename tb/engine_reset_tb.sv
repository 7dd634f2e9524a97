// Reset test of the start-up engine: every output known after reset, also mid-calibration.
`timescale 1ns / 1ps
module engine_reset_tb;

  localparam real PERIOD = 25.0;

  logic clk = 1'b0, rst_n = 1'b1, cal_start = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  logic [6:0] d_h = '0, d_l = '0, cal_in, cal_dac;
  logic [2:0] f = '0, cal_shift;
  logic [4:0] cal_level;
  logic [1:0] cal_fd;
  logic       cal_flash, cal_force, cal_busy;
  logic       reg_we = 1'b0;
  logic [5:0] reg_addr = '0;
  logic signed [19:0] reg_wdata = '0, reg_rdata;
  logic signed [10:0] dout;

  crest_cal dut (
    .clk, .rst_n, .cal_start, .cfg_dither(1'b1), .cfg_fine(1'b1),
    .d_h, .d_l, .f, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .cal_in, .cal_dac, .cal_flash, .cal_force, .cal_fd, .cal_level, .cal_shift,
    .cal_busy, .dout);

  logic [61:0] outputs;
  assign outputs = {cal_in, cal_dac, cal_flash, cal_force, cal_fd, cal_level, cal_shift, cal_busy,
                    dout, reg_rdata};

  // DECISIONS
  // Seeded random thermometer codes, changed after each edge as the macro's
  // latches would change them
  int unsigned state = 32'h1234_5678;
  function automatic int unsigned next(input int unsigned s);
    s ^= s << 13;
    s ^= s >> 17;
    s ^= s << 5;
    return s;
  endfunction

  always @(clk) begin
    #1;
    state = next(state);
    for (int k = 0; k < 7; k++) begin
      d_l[k] = state[2 * k] | state[2 * k + 1];
      d_h[k] = state[2 * k] & state[2 * k + 1] & d_l[k];
    end
    f = (state[20] ? 3'b001 : 3'b000) | (state[21] ? 3'b011 : 3'b000) | (state[22] & state[21] ? 3'b111 : 3'b000);
  end

  // CHECK
  // Each output bit that is ever unknown from the first reset on is counted once
  logic [61:0] seen = '0;
  logic        armed = 1'b0;
  int          checks = 0;

  always @(clk or rst_n)
    if (armed) begin
      #0.5;
      for (int i = 0; i < 62; i++)
        if ($isunknown(outputs[i])) seen[i] = 1'b1;
      checks = checks + 1;
    end

  task automatic run_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  initial begin
    // outputs start unknown, as in silicon before the first reset
    run_cycles(2);
    #3 rst_n = 1'b0;
    armed = 1'b1;
    run_cycles(3);
    #4 rst_n = 1'b1;
    run_cycles(10);

    // calibrate, and reset in the middle of a step, between edges
    @(posedge clk) #1 cal_start = 1'b1;
    @(posedge clk) #1 cal_start = 1'b0;
    run_cycles(3000);
    if (!cal_busy) $display("engine_reset: calibration did not start");
    #7 rst_n = 1'b0;
    run_cycles(2);
    if (cal_busy || cal_level !== 5'd16 || cal_in !== '0 || cal_dac !== '0)
      $display("engine_reset: lines not idle in reset");
    #5 rst_n = 1'b1;
    run_cycles(20);

    // again while the register port writes and a rebuild runs
    @(posedge clk) #1 reg_addr = 6'h08; reg_wdata = 20'sd128000; reg_we = 1'b1;
    @(posedge clk) #1 reg_addr = 6'h3F; reg_wdata = 20'sd1;
    @(posedge clk) #1 reg_we = 1'b0;
    #2 rst_n = 1'b0;
    run_cycles(1);
    #3 rst_n = 1'b1;
    run_cycles(200);

    // a calibration that starts right at reset release
    cal_start = 1'b1;
    #3 rst_n = 1'b0;
    run_cycles(2);
    rst_n = 1'b1;
    run_cycles(500);
    cal_start = 1'b0;

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(seen));
    $finish;
  end

endmodule
