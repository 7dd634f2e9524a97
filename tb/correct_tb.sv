// Testbench of the engine's correction alone: given decisions in, words out.
`timescale 1ns / 1ps
module correct_tb;
  import crest_params::*;

  localparam real PERIOD = 25.0;
  localparam int MAX_CONVERSIONS = 8192;

  logic clk = 1'b0, rst_n = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  logic [6:0] d_h = '0, d_l = '1, cal_in, cal_dac;
  logic [2:0] f = 3'b011, cal_shift;
  logic [4:0] cal_level;
  logic [1:0] cal_fd;
  logic       cal_flash, cal_force, cal_busy;
  logic       reg_we = 1'b0;
  logic [5:0] reg_addr = '0;
  logic signed [19:0] reg_wdata = '0, reg_rdata;
  logic signed [10:0] dout;

  crest_cal dut (
    .clk, .rst_n, .cal_start(1'b0), .cfg_dither(1'b1), .cfg_fine(1'b1),
    .d_h, .d_l, .f, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .cal_in, .cal_dac, .cal_flash, .cal_force, .cal_fd, .cal_level, .cal_shift,
    .cal_busy, .dout);

  // DECISIONS
  // One line a conversion: D1 to D7 as -1, 0 or +1, then F0 F1 F2
  int code [MAX_CONVERSIONS][7];
  int flash [MAX_CONVERSIONS][3];
  int count = 0;

  initial begin
    string path;
    int fd, items, d1, d2, d3, d4, d5, d6, d7, f0, f1, f2;
    if (!$value$plusargs("codes=%s", path)) $fatal(1, "no +codes=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(fd) && count < MAX_CONVERSIONS) begin
      items = $fscanf(fd, "%d %d %d %d %d %d %d %d %d %d\n", d1, d2, d3, d4, d5, d6, d7, f0, f1, f2);
      if (items == 10) begin
        code[count][0] = d1; code[count][1] = d2; code[count][2] = d3; code[count][3] = d4;
        code[count][4] = d5; code[count][5] = d6; code[count][6] = d7;
        flash[count][0] = f0; flash[count][1] = f1; flash[count][2] = f2;
        count = count + 1;
      end else if (items > 0) $fatal(1, "%s: line %0d is not ten numbers", path, count + 1);
    end
    $fclose(fd);
  end

  // Conversion n sets stage k's latch k half periods after the rise before
  // the fall on which stage 1 samples it, and the flash a half period after
  // stage 7; each output changes 1 ns after its edge.
  int half = 0, started = 0;
  int conversion;

  always @(clk) if (started) begin
    half = half + 1;
    #1;
    for (int k = 1; k <= 8; k++)
      if ((half - k) % 2 == 0 && (half - k) / 2 >= 0 && (half - k) / 2 < count) begin
        conversion = (half - k) / 2;
        if (k <= 7) begin
          d_h[k - 1] = (code[conversion][k - 1] == 1);
          d_l[k - 1] = (code[conversion][k - 1] >= 0);
        end else f = {flash[conversion][2] != 0, flash[conversion][1] != 0, flash[conversion][0] != 0};
      end
  end

  // REGISTER PORT
  task automatic write_register(input logic [5:0] address, input logic signed [19:0] value);
    @(posedge clk) #1;
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(posedge clk) #1;
    reg_we = 1'b0;
  endtask

  function automatic logic signed [19:0] q16(input real value);
    return 20'($rtoi(value * 65536.0 + (value >= 0.0 ? 0.5 : -0.5)));
  endfunction

  // RUN
  int record;
  string out_path, name;

  initial begin
    if (!$value$plusargs("words=%s", out_path)) out_path = "words.txt";
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    for (int k = 1; k <= 7; k++) begin
      name = $sformatf("stage%0d", k);
      write_register(6'(k - 1), q16(lookup({name, ".alpha1"})));
      write_register(6'(8 + k - 1), q16(lookup({name, ".g"})));
      if (k <= 2) write_register(6'(16 + k - 1), q16(lookup({name, ".alpha3"})));
    end
    write_register(6'h3F, 20'sd1);
    @(posedge clk) #1;
    while (cal_busy) @(posedge clk) #1;

    // the first conversion's stage 1 samples at the next fall
    @(posedge clk);
    started = 1;
    record = $fopen(out_path, "w");
    // conversion n's word is valid through period n + 12 of the fall that sampled it
    repeat (12) @(posedge clk);
    for (int n = 0; n < count; n++) begin
      @(negedge clk) #2;
      $fwrite(record, "%0d\n", dout);
    end
    $fclose(record);
    $display("words = %0d", count);
    $finish;
  end

endmodule
