// Start-up calibration sequence: stages, steps, levels, shifts and their lines.
module crest_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,        // high while idle: start a calibration
  input  logic        cfg_dither,   // flash shift dither in calibration
  input  logic        cfg_fine,     // fine LMS gear after the coarse one
  input  logic        absorb_busy,
  output logic        busy,
  output logic        clear,        // pulse: start the back end from the flash alone
  output logic        step_start,   // pulse: load the stage's accumulators
  output logic        step_end,     // last slot of a step's drain: store what it found
  output logic        absorb,       // pulse: fold the calibrated stage into the back end
  output logic [2:0]  stage,        // stage under calibration, 1 to 7
  output logic [1:0]  step,         // 1: levels through the back end, 2: alpha1 (alpha3), 3: g
  output logic        tag_valid,    // the reading now at the datapath's tap belongs to a level
  output logic [2:0]  tag_magnitude,
  output logic        tag_negative,
  output logic        tag_last,     // last reading of a step-1 block
  output logic        tag_coarse,
  output logic [3:0]  tap,          // datapath tap of the reading: 0 v3, 1 y2, 2 v2, 3 y1
  output logic signed [2:0] shift_aligned,
  output logic [14:0] conversions,  // length of the last calibration
  output logic [6:0]  in_rise, in_fall, dac_rise, dac_fall,
  output logic        flash_rise, flash_fall, force_rise, force_fall,
  output logic [1:0]  fd_rise, fd_fall,
  output logic [4:0]  level_rise, level_fall,
  output logic [2:0]  shift_rise, shift_fall
);
  localparam logic [4:0] IDLE_CODE = 5'd16;
  localparam int DRAIN_SLOTS = 13;     // the longest tap and two slots of margin
  localparam int BLOCK3 = 8;           // step 3: one settling slot and 7 readings a level

  typedef enum logic [2:0] {S_IDLE, S_CLEAR, S_RUN, S_DRAIN, S_ABSORB} state_t;
  state_t state_q;

  // LEVELS IN VREF/16
  function automatic logic [4:0] magnitude16(input logic [2:0] index);
    case (index)
      3'd0: return 5'd1;
      3'd1: return 5'd4;
      3'd2: return 5'd8;
      3'd3: return 5'd12;
      default: return 5'd15;
    endcase
  endfunction

  // Stages 5 to 7 read their levels through a back end that the shifted
  // flash clips: 15 is dropped below stage 4 and 12 at stage 7.
  function automatic logic [2:0] level_count(input logic [2:0] k);
    return (k <= 3'd4) ? 3'd5 : (k <= 3'd6) ? 3'd4 : 3'd3;
  endfunction

  // Step 1 averages 32 readings a level after one settling slot
  localparam logic [7:0] STEP1_READINGS = 8'd32;

  function automatic logic [11:0] step2_slots(input logic [2:0] k);
    return (k <= 3'd2) ? 12'd2304 : (k <= 3'd4) ? 12'd1024 : 12'd256;
  endfunction

  function automatic logic [7:0] step3_blocks(input logic [2:0] k);
    return (k <= 3'd4) ? 8'd128 : 8'd32;
  endfunction

  // READING TAP
  // Slots of the stage that takes the level reach the aligned word after 5
  // periods less the half periods by which that stage follows stage 1.
  function automatic logic [3:0] tap_delay(input logic [2:0] k, input logic [1:0] s);
    logic [3:0] taking, align, offset;
    taking = (s == 2'd1) ? {1'b0, k} + 4'd1 : {1'b0, k};
    align = taking[0] ? 4'd5 - ((taking - 4'd1) >> 1) : 4'd6 - (taking >> 1);
    if (k >= 3'd3 || (k == 3'd2 && s == 2'd1)) offset = 4'd1;
    else if (k == 3'd2) offset = 4'd3;
    else if (s == 2'd1) offset = 4'd4;
    else offset = 4'd6;
    return align + offset;
  endfunction

  // STATE
  logic [11:0] slot_q, slot_count;
  logic [7:0]  position_q;            // slot within a block
  logic [4:0]  block_q;
  logic [2:0]  magnitude_q;
  logic        negative_q;
  logic [4:0]  drain_q;
  logic [2:0]  phase8_q;
  logic [15:0] lfsr_q;
  logic [4:0]  amp_previous_q;
  logic        absorb_seen_q;
  logic [14:0] count_q;

  // slots in this step, and where the coarse gear ends
  logic [11:0] coarse_end;
  always_comb begin
    case (step)
      2'd1: slot_count = (12'd1 + {4'd0, STEP1_READINGS}) * {8'd0, level_count(stage), 1'b0};
      2'd2: slot_count = 12'd2 + step2_slots(stage);
      default: slot_count = 12'(BLOCK3) * (12'd1 + {4'd0, step3_blocks(stage)});
    endcase
    coarse_end = (step == 2'd2) ? 12'd2 + (step2_slots(stage) >> 2)
                                : 12'(BLOCK3) * (12'd1 + {4'd0, step3_blocks(stage) >> 2});
  end

  // this slot's level and whether its reading counts
  logic        running, valid, last;
  logic [2:0]  draw_magnitude;
  logic [10:0] scaled;
  logic signed [5:0] level16;
  logic [4:0]  level_code, sample_code, amplify_code;

  always_comb begin
    running = (state_q == S_RUN);
    scaled = ({3'd0, lfsr_q[7:0]} * {8'd0, level_count(stage)}) >> 8;
    draw_magnitude = scaled[2:0];
    level16 = negative_q ? -$signed({1'b0, magnitude16(magnitude_q)}) : $signed({1'b0, magnitude16(magnitude_q)});
    level_code = 5'(6'sd16 + level16);
    case (step)
      2'd1: valid = running && position_q != 8'd0;
      2'd2: valid = running && slot_q >= 12'd2;
      default: valid = running && position_q != 8'd0 && block_q != 5'd0;
    endcase
    last = running && step == 2'd1 && position_q == STEP1_READINGS;
    sample_code = (!running || step == 2'd2) ? IDLE_CODE : level_code;
    amplify_code = running ? level_code : IDLE_CODE;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state_q <= S_IDLE;
      stage <= 3'd7;
      step <= 2'd1;
      slot_q <= '0;
      position_q <= '0;
      block_q <= '0;
      magnitude_q <= '0;
      negative_q <= 1'b0;
      drain_q <= '0;
      phase8_q <= '0;
      lfsr_q <= 16'hACE1;
      amp_previous_q <= IDLE_CODE;
      absorb_seen_q <= 1'b0;
      count_q <= '0;
      conversions <= '0;
      clear <= 1'b0;
      step_start <= 1'b0;
      absorb <= 1'b0;
    end else begin
      clear <= 1'b0;
      step_start <= 1'b0;
      absorb <= 1'b0;
      lfsr_q <= {lfsr_q[14:0], lfsr_q[15] ^ lfsr_q[13] ^ lfsr_q[12] ^ lfsr_q[10]};
      phase8_q <= phase8_q + 3'd1;
      amp_previous_q <= amplify_code;
      if (state_q != S_IDLE && count_q != 15'h7FFF) count_q <= count_q + 15'd1;

      case (state_q)
        S_IDLE:
          if (start) begin
            state_q <= S_CLEAR;
            stage <= 3'd7;
            step <= 2'd1;
            count_q <= 15'd1;
            clear <= 1'b1;
          end

        S_CLEAR: begin
          state_q <= S_RUN;
          step_start <= 1'b1;
          slot_q <= '0;
          position_q <= '0;
          block_q <= '0;
          magnitude_q <= '0;
          negative_q <= 1'b0;
        end

        S_RUN: begin
          slot_q <= slot_q + 12'd1;
          // next slot's level
          case (step)
            2'd1:
              if (position_q == STEP1_READINGS) begin
                position_q <= '0;
                block_q <= block_q + 5'd1;
                magnitude_q <= 3'((block_q + 5'd1) >> 1);
                negative_q <= ~negative_q;
              end else position_q <= position_q + 8'd1;
            2'd2: begin
              magnitude_q <= draw_magnitude;
              negative_q <= lfsr_q[8];
            end
            default:
              if (position_q == 8'(BLOCK3 - 1)) begin
                position_q <= '0;
                block_q <= (block_q == 5'd31) ? 5'd31 : block_q + 5'd1;
                magnitude_q <= draw_magnitude;
                negative_q <= lfsr_q[8];
              end else position_q <= position_q + 8'd1;
          endcase
          if (slot_q == slot_count - 12'd1) begin
            state_q <= S_DRAIN;
            drain_q <= '0;
          end
        end

        S_DRAIN: begin
          drain_q <= drain_q + 5'd1;
          if (drain_q == 5'(DRAIN_SLOTS - 1)) begin
            slot_q <= '0;
            position_q <= '0;
            block_q <= '0;
            magnitude_q <= (step == 2'd2) ? 3'd0 : draw_magnitude;
            negative_q <= (step == 2'd2) ? 1'b0 : lfsr_q[8];
            if (step == 2'd3) begin
              state_q <= S_ABSORB;
              absorb <= 1'b1;
              absorb_seen_q <= 1'b0;
            end else begin
              state_q <= S_RUN;
              step <= step + 2'd1;
              step_start <= 1'b1;
            end
          end
        end

        S_ABSORB: begin
          absorb_seen_q <= 1'b1;
          if (absorb_seen_q && !absorb_busy) begin
            if (stage == 3'd1) begin
              state_q <= S_IDLE;
              conversions <= count_q;
            end else begin
              state_q <= S_RUN;
              stage <= stage - 3'd1;
              step <= 2'd1;
              step_start <= 1'b1;
              slot_q <= '0;
              position_q <= '0;
              block_q <= '0;
              magnitude_q <= '0;
              negative_q <= 1'b0;
            end
          end
        end

        default: state_q <= S_IDLE;
      endcase
    end

  assign busy = (state_q != S_IDLE);
  assign step_end = (state_q == S_DRAIN) && (drain_q == 5'(DRAIN_SLOTS - 1));

  // SHIFT DITHER
  // Eight positions Vref/16 apart, each once in any eight periods in a row
  logic signed [2:0] shift_new;
  logic signed [2:0] shift_d [3];

  always_comb begin
    case (phase8_q)
      3'd0: shift_new = 3'sd3;
      3'd1: shift_new = -3'sd2;
      3'd2: shift_new = 3'sd1;
      3'd3: shift_new = -3'sd4;
      3'd4: shift_new = 3'sd2;
      3'd5: shift_new = -3'sd1;
      3'd6: shift_new = 3'sd0;
      default: shift_new = -3'sd3;
    endcase
    if (!busy || !cfg_dither) shift_new = 3'sd0;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      shift_d[0] <= '0;
      shift_d[1] <= '0;
      shift_d[2] <= '0;
    end else begin
      shift_d[0] <= shift_new;
      shift_d[1] <= shift_d[0];
      shift_d[2] <= shift_d[1];
    end

  assign shift_aligned = shift_d[2];

  // LINES
  // Lines of this slot take effect at the next edges. The taking stage is
  // stage k+1 (or the flash, 8) in step 1 and stage k in steps 2 and 3; odd
  // stages sample while CLK is high, even ones while it is low.
  logic [3:0] taking;
  logic       odd;
  logic [6:0] select;
  logic [2:0] shift_hold_q;

  function automatic logic [1:0] forced(input logic [4:0] code);
    logic signed [5:0] value;
    value = $signed({1'b0, code}) - 6'sd16;
    if (value >= 6'sd8) return 2'b11;
    if (value <= -6'sd8) return 2'b00;
    return 2'b01;
  endfunction

  always_comb begin
    taking = (step == 2'd1) ? {1'b0, stage} + 4'd1 : {1'b0, stage};
    odd = taking[0];
    select = '0;
    if (busy && state_q != S_CLEAR && taking <= 4'd7) select[3'(taking - 4'd1)] = 1'b1;

    in_rise = select;
    in_fall = select;
    dac_rise = (step == 2'd1) ? '0 : select;
    dac_fall = dac_rise;
    flash_rise = busy && state_q != S_CLEAR && taking == 4'd8;
    flash_fall = flash_rise;
    force_rise = busy && state_q != S_CLEAR && step == 2'd1 && taking <= 4'd7;
    force_fall = force_rise;
    level_rise = odd ? sample_code : amp_previous_q;
    level_fall = odd ? amplify_code : sample_code;
    fd_rise = forced(level_rise);
    fd_fall = forced(level_fall);
    shift_rise = shift_hold_q;
    shift_fall = shift_new;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) shift_hold_q <= '0;
    else shift_hold_q <= shift_new;

  // TAGS
  // Each slot's level travels with the datapath's latency to its reading.
  typedef struct packed {
    logic       valid;
    logic [2:0] magnitude;
    logic       negative;
    logic       last;
    logic       coarse;
  } tag_t;

  tag_t tag_pipe [12];
  tag_t tag_now;

  always_comb begin
    tag_now.valid = valid;
    tag_now.magnitude = magnitude_q;
    tag_now.negative = negative_q;
    tag_now.last = last;
    tag_now.coarse = !cfg_fine || slot_q < coarse_end;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 12; i++) tag_pipe[i] <= '0;
    end else begin
      tag_pipe[0] <= tag_now;
      for (int i = 1; i < 12; i++) tag_pipe[i] <= tag_pipe[i - 1];
    end

  tag_t tag_out;
  always_comb begin
    tag_out = tag_pipe[tap_delay(stage, step)];
    tag_valid = tag_out.valid && (state_q == S_RUN || state_q == S_DRAIN);
    tag_magnitude = tag_out.magnitude;
    tag_negative = tag_out.negative;
    tag_last = tag_out.last;
    tag_coarse = tag_out.coarse;
    if (stage >= 3'd3 || (stage == 3'd2 && step == 2'd1)) tap = 4'd0;
    else if (stage == 3'd2) tap = 4'd1;
    else if (step == 2'd1) tap = 4'd2;
    else tap = 4'd3;
  end

endmodule
