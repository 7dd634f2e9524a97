// Testbench of the start-up engine around the real-number model of the macro.
`timescale 1ns / 1ps
module engine_tb;
  import crest_params::*;

  localparam real PERIOD = 25.0;
  localparam int LATENCY = 7;        // aligned word to DOUT, in periods

  // OPTIONS
  string mode, input_kind, record_path;
  int    points, bin, settle, dither, fine, limit;
  real   amplitude_dbfs, vref;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "cal";
    if (!$value$plusargs("input=%s", input_kind)) input_kind = "sine";
    if (!$value$plusargs("record=%s", record_path)) record_path = "record.txt";
    if (!$value$plusargs("points=%d", points)) points = 4096;
    if (!$value$plusargs("bin=%d", bin)) bin = 1949;
    if (!$value$plusargs("dbfs=%f", amplitude_dbfs)) amplitude_dbfs = -1.0;
    if (!$value$plusargs("dither=%d", dither)) dither = 1;
    if (!$value$plusargs("fine=%d", fine)) fine = 1;
    if (!$value$plusargs("limit=%d", limit)) limit = 20000;
    settle = 40;
    vref = lookup("vref");
  end

  // CLOCK AND RESET
  logic clk = 1'b0, rst_n = 1'b0, cal_start = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // ENGINE
  logic [6:0] d_h, d_l, cal_in, cal_dac;
  logic [2:0] f, cal_shift;
  logic [4:0] cal_level;
  logic [1:0] cal_fd;
  logic       cal_flash, cal_force, cal_busy;
  logic       reg_we = 1'b0;
  logic [5:0] reg_addr = '0;
  logic signed [19:0] reg_wdata = '0, reg_rdata;
  logic signed [10:0] dout;

  crest_cal dut (
    .clk, .rst_n, .cal_start, .cfg_dither(dither != 0), .cfg_fine(fine != 0),
    .d_h, .d_l, .f, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .cal_in, .cal_dac, .cal_flash, .cal_force, .cal_fd, .cal_level, .cal_shift,
    .cal_busy, .dout);

  // MODEL OF THE MACRO
  real vin = 0.0;

  crest_adc_model adc (
    .vin, .vref, .clk, .cal_in, .cal_dac, .cal_flash, .cal_force, .cal_fd,
    .cal_level, .cal_shift, .d_h, .d_l, .f);

  // INPUT
  // Set half a period ahead, at the rise, for the sampling instant at the fall
  real amplitude, frequency;
  int  ramp_index = 0;

  initial begin
    amplitude = vref * $pow(10.0, amplitude_dbfs / 20.0);
    frequency = real'(bin) / real'(points) / PERIOD;
  end

  always @(posedge clk)
    if (input_kind == "sine")
      vin = amplitude * $sin(6.283185307179586 * frequency * ($realtime + PERIOD / 2));
    else if (input_kind == "ramp") begin
      vin = amplitude * (2.0 * real'(ramp_index) / real'(points - 1) - 1.0);
      if (ramp_index < points - 1) ramp_index = ramp_index + 1;
    end else vin = 0.0;

  // UNKNOWN OUTPUTS
  // Every output is checked at each fall once reset has been released
  int unknown = 0;
  always @(negedge clk)
    if (rst_n && (^{cal_in, cal_dac, cal_flash, cal_force, cal_fd, cal_level,
                    cal_shift, cal_busy, dout, reg_rdata}) === 1'bx)
      unknown = unknown + 1;

  // REGISTER PORT
  task automatic write_register(input logic [5:0] address, input logic signed [19:0] value);
    @(posedge clk) #1;
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(posedge clk) #1;
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [5:0] address, output logic signed [19:0] value);
    @(posedge clk) #1;
    reg_addr = address;
    @(posedge clk) #1;
    value = reg_rdata;
  endtask

  function automatic logic signed [19:0] q16(input real value);
    return 20'($rtoi(value * 65536.0 + (value >= 0.0 ? 0.5 : -0.5)));
  endfunction

  task automatic load_truth();
    string name;
    for (int k = 1; k <= 7; k++) begin
      name = $sformatf("stage%0d", k);
      write_register(6'(k - 1), q16(lookup({name, ".alpha1"})));
      write_register(6'(8 + k - 1), q16(lookup({name, ".g"})));
      if (k <= 2) write_register(6'(16 + k - 1), q16(lookup({name, ".alpha3"})));
    end
    write_register(6'h3F, 20'sd1);
    wait_idle();
  endtask

  task automatic wait_idle();
    @(posedge clk) #1;
    while (cal_busy) @(posedge clk) #1;
  endtask

  // RECORD
  // Each fall writes the aligned word that the engine holds and the DOUT of
  // the word LATENCY periods older; the reader pairs them.
  int record, recording = 0, recorded = 0;
  real residue_max = 0.0;

  always @(negedge clk)
    if (recording) begin
      $fwrite(record, "%0.9f", vin);
      for (int k = 0; k < 7; k++) $fwrite(record, " %0d", dut.aligned[k]);
      $fwrite(record, " %0d %0d %0d\n", dut.fcount, dut.shift_aligned, dout);
      recorded = recorded + 1;
      for (int k = 0; k < 7; k++)
        if ($abs(adc.residue[k]) > residue_max) residue_max = $abs(adc.residue[k]);
    end

  // COEFFICIENT TRACE
  // With +trace=FILE, every 32 periods of a calibration: the conversion count,
  // the stage and step, the running alpha1 (step 2) or g (step 3) of that
  // stage, then alpha1 and g of stages 1 to 7 as stored and alpha3 of 1 and 2
  string trace_path;
  int    trace = 0, traced = 0;

  initial if ($value$plusargs("trace=%s", trace_path)) trace = $fopen(trace_path, "w");

  always @(posedge clk)
    if (trace != 0 && cal_busy) begin
      if (traced % 32 == 0) begin
        $fwrite(trace, "%0d %0d %0d %0.6f", traced, dut.sequencer.stage, dut.sequencer.step,
                dut.estimator.acc_gain / 16777216.0);
        for (int k = 1; k <= 7; k++)
          $fwrite(trace, " %0.6f %0.6f", dut.estimator.a1_q[k] / 65536.0, dut.estimator.g_q[k] / 65536.0);
        $fwrite(trace, " %0.6f %0.6f\n", dut.estimator.a3_q[1] / 65536.0, dut.estimator.a3_q[2] / 65536.0);
      end
      traced = traced + 1;
    end

  // RUN
  logic signed [19:0] value;
  int start_cycle, cycles = 0;
  always @(posedge clk) cycles = cycles + 1;

  initial begin
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (4) @(posedge clk);

    if (mode == "cal") begin
      #1 cal_start = 1'b1;
      @(posedge clk) #1 cal_start = 1'b0;
      start_cycle = cycles;
      while (!cal_busy && cycles - start_cycle < 4) @(posedge clk) #1;
      while (cal_busy && cycles - start_cycle < limit) @(posedge clk) #1;
      if (cal_busy) $display("calibration_unfinished = 1");
    end else if (mode == "truth") load_truth();

    for (int k = 1; k <= 7; k++) begin
      read_register(6'(k - 1), value);
      $display("stage%0d_alpha1 = %0.7f", k, real'(value) / 65536.0);
      read_register(6'(8 + k - 1), value);
      $display("stage%0d_g = %0.7f", k, real'(value) / 65536.0);
    end
    for (int k = 1; k <= 2; k++) begin
      read_register(6'(16 + k - 1), value);
      $display("stage%0d_alpha3 = %0.7f", k, real'(value) / 65536.0);
    end
    read_register(6'h12, value);
    $display("c1 = %0.7f", real'(value) / 65536.0);
    read_register(6'h13, value);
    $display("c2 = %0.7f", real'(value) / 65536.0);
    read_register(6'h21, value);
    $display("conversions = %0d", value);

    record = $fopen(record_path, "w");
    ramp_index = 0;
    repeat (settle) @(posedge clk);
    recording = 1;
    while (recorded < points + LATENCY + 5) @(posedge clk);
    recording = 0;
    $fclose(record);
    if (trace != 0) $fclose(trace);
    $display("residue_max = %0.5f", residue_max);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
