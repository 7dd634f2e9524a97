// Coefficient estimation by the two LMS loops, and the back end's weights.
module crest_estimator (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               busy,          // the sequencer is calibrating
  input  logic               clear,
  input  logic               step_start,
  input  logic               step_end,
  input  logic               absorb,
  input  logic [2:0]         stage,
  input  logic [1:0]         step,
  input  logic               tag_valid,
  input  logic [2:0]         tag_magnitude,
  input  logic               tag_negative,
  input  logic               tag_last,
  input  logic               tag_coarse,
  input  logic [3:0]         tap,
  input  logic signed [19:0] v3_q,
  input  logic signed [19:0] y2_q,
  input  logic signed [19:0] v2_q,
  input  logic signed [19:0] y1_q,
  input  logic [14:0]        conversions,
  input  logic               reg_we,
  input  logic [5:0]         reg_addr,
  input  logic signed [19:0] reg_wdata,
  output logic signed [19:0] reg_rdata,
  output logic               absorb_busy,
  output logic signed [19:0] w [3:7],
  output logic signed [19:0] wf,
  output logic signed [19:0] a3_1,
  output logic signed [19:0] a3_2,
  output logic signed [17:0] h1,
  output logic signed [17:0] h2,
  output logic signed [19:0] ws1,
  output logic signed [19:0] ws2,
  output logic               share,         // takes stage 1's multiplier in the datapath
  output logic signed [19:0] share_a,
  output logic signed [19:0] share_b,
  input  logic signed [19:0] share_q16
);
  // Coefficients are signed Q16; the LMS accumulators keep 8 guard bits (Q24).
  localparam logic signed [19:0] ONE = 20'sd65536;

  // LMS step sizes, powers of two: mu = 2^-M for alpha1 and g, 2^-M3 for
  // alpha3 (whose own direction is about 18 times less observable through the
  // levels), 2^-MC for the offsets.
  localparam int M_COARSE = 3, M_FINE = 7;
  localparam int M3_COARSE = 0, M3_FINE = 3;
  localparam int MC_COARSE = 3, MC_FINE = 7;

  // COEFFICIENTS
  logic signed [19:0] a1_q [1:7];
  logic signed [19:0] g_q [1:7];
  logic signed [19:0] a3_q [1:2];
  logic signed [19:0] c1_q, c2_q;
  logic               calibrated;
  // Step 2 moves alpha1 and c1, step 3 g and c2, so one gain and one offset
  // accumulator serve both steps.
  logic signed [27:0] acc_gain, acc_a3, acc_offset;
  logic signed [19:0] dcal_q [10];
  logic signed [25:0] dsum_q;

  assign a3_1 = a3_q[1];
  assign a3_2 = a3_q[2];

  // LEVEL REGRESSORS
  // alpha1 and g take the nominal level in Vref/16. alpha3 takes L^3 less
  // the part along L over the level set (L^3 - 0.667 L, in Vref^3/4096), so
  // that its update does not fight the alpha1 update.
  function automatic logic signed [5:0] level16(input logic [2:0] magnitude, input logic negative);
    logic signed [5:0] value;
    case (magnitude)
      3'd0: value = 6'sd1;
      3'd1: value = 6'sd4;
      3'd2: value = 6'sd8;
      3'd3: value = 6'sd12;
      default: value = 6'sd15;
    endcase
    return negative ? -value : value;
  endfunction

  function automatic logic signed [11:0] cubic4096(input logic [2:0] magnitude, input logic negative);
    logic signed [11:0] value;
    case (magnitude)
      3'd0: value = -12'sd170;
      3'd1: value = -12'sd620;
      3'd2: value = -12'sd856;
      3'd3: value = -12'sd324;
      default: value = 12'sd810;
    endcase
    return negative ? -value : value;
  endfunction

  function automatic logic signed [19:0] saturate(input logic signed [21:0] value);
    if (value > 22'sd524287) return 20'sd524287;
    if (value < -22'sd524288) return -20'sd524288;
    return value[19:0];
  endfunction

  // SHARED MULTIPLIER
  // The LMS error's coefficient times D_cal, or the absorb's h times a
  // weight, on the datapath's stage-1 multiplier, which DOUT does not need
  // meanwhile
  logic signed [19:0] mul_q16;

  assign share = busy || absorb_busy;
  assign mul_q16 = share_q16;

  // LMS ERROR
  logic signed [19:0] reading, dcal, a1_now, g_now, error;
  logic [3:0]         index;
  logic               updating;

  always_comb begin
    case (tap)
      4'd0: reading = v3_q;
      4'd1: reading = y2_q;
      4'd2: reading = v2_q;
      default: reading = y1_q;
    endcase
    index = {tag_magnitude, tag_negative};
    // a drain slot may carry the magnitude after the last level
    dcal = (index < 4'd10) ? dcal_q[index] : '0;
    a1_now = 20'(acc_gain >>> 8);
    g_now = 20'(acc_gain >>> 8);
    updating = tag_valid && step != 2'd1;
  end

  always_comb begin
    if (step == 2'd2) error = saturate(22'(reading) + 22'(mul_q16) + 22'(acc_offset >>> 8));
    else error = saturate(22'(mul_q16) - 22'(reading) + 22'(acc_offset >>> 8));
  end

  // The error is registered with its level, so that the multiplier and the
  // updates fall in separate periods; each update lands one period late.
  logic signed [19:0] error_q;
  logic [2:0]         magnitude_q;
  logic               negative_q, coarse_q, update_a_q, update_g_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      error_q <= '0;
      magnitude_q <= '0;
      {negative_q, coarse_q, update_a_q, update_g_q} <= '0;
    end else begin
      error_q <= error;
      magnitude_q <= tag_magnitude;
      negative_q <= tag_negative;
      coarse_q <= tag_coarse;
      update_a_q <= updating && step == 2'd2;
      update_g_q <= updating && step == 2'd3;
    end

  // Updates in Q24: e L16 16 >> M is mu e L, e X3 >> (4 + M3) is mu3 e x3 and
  // e 256 >> MC is muc e. Each gear's shift is a constant, so the products
  // stay as narrow as their operands. The regressor products take e held to
  // plus or minus half a Vref, far beyond any error after the first
  // conversions of a step.
  logic signed [15:0] error_short;
  logic signed [21:0] product_l;
  logic signed [27:0] product_3;
  logic signed [27:0] step_l, step_3, step_c;

  always_comb begin
    error_short = (error_q > 20'sd32767) ? 16'sd32767 : (error_q < -20'sd32768) ? -16'sd32768 : error_q[15:0];
    product_l = error_short * level16(magnitude_q, negative_q);
    product_3 = error_short * cubic4096(magnitude_q, negative_q);
    step_l = coarse_q ? 28'(product_l) <<< (4 - M_COARSE) : 28'(product_l >>> (M_FINE - 4));
    step_3 = coarse_q ? 28'(product_3 >>> (4 + M3_COARSE)) : 28'(product_3 >>> (4 + M3_FINE));
    step_c = coarse_q ? 28'(error_q) <<< (8 - MC_COARSE) : 28'(error_q) <<< (8 - MC_FINE);
  end

  // ABSORB
  // h = 1/g by restoring division of 2^32, then the weights of the new
  // boundary: w_j = h w_j above the stage, w_k = h alpha1_k.
  typedef enum logic [1:0] {A_IDLE, A_DIVIDE, A_SCALE} absorb_t;
  absorb_t absorb_q;
  logic [4:0]         bit_q;
  logic [21:0]        remainder_q;
  logic [19:0]        quotient_q;
  logic signed [19:0] h_q;
  logic [3:0]         item_q;          // 8: flash, 7 down to the stage
  logic [2:0]         absorb_stage_q;
  logic               rebuild_q;
  logic [21:0]        doubled;

  assign absorb_busy = (absorb_q != A_IDLE) || rebuild_q;
  assign doubled = remainder_q << 1;

  // COEFFICIENT PORTS
  // One read and one write port into alpha1 and g of the seven stages: the
  // folded stage while absorbing, the calibrated stage while calibrating, the
  // register port otherwise.
  logic [2:0]         coefficient_index;
  logic signed [19:0] a1_selected, g_selected;

  always_comb begin
    if (absorb_busy) coefficient_index = absorb_stage_q;
    else if (busy) coefficient_index = stage;
    else coefficient_index = reg_addr[2:0] + 3'd1;
    // index 0, after a rebuild's last stage or at an unused address, reads 0
    a1_selected = (coefficient_index == 3'd0) ? '0 : a1_q[coefficient_index];
    g_selected = (coefficient_index == 3'd0) ? '0 : g_q[coefficient_index];
  end

  always_comb begin
    if (absorb_q == A_SCALE) begin
      share_a = h_q;
      if (item_q == 4'd8) share_b = wf;
      else if (item_q[2:0] != absorb_stage_q) share_b = w[item_q[2:0]];
      else share_b = a1_selected;
    end else begin
      share_a = (step == 2'd2) ? a1_now : 20'(g_now - a1_selected);
      share_b = dcal;
    end
  end

  // REGISTERS AND UPDATES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int k = 1; k <= 7; k++) begin
        a1_q[k] <= ONE;
        g_q[k] <= 2 * ONE;
      end
      a3_q[1] <= '0;
      a3_q[2] <= '0;
      c1_q <= '0;
      c2_q <= '0;
      {acc_gain, acc_a3, acc_offset} <= '0;
      for (int i = 0; i < 10; i++) dcal_q[i] <= '0;
      dsum_q <= '0;
      h1 <= 18'sd32768;
      h2 <= 18'sd32768;
      ws1 <= 20'sd32768;
      ws2 <= 20'sd32768;
      w[3] <= 20'sd32768;
      w[4] <= 20'sd16384;
      w[5] <= 20'sd8192;
      w[6] <= 20'sd4096;
      w[7] <= 20'sd2048;
      wf <= 20'sd2048;
      absorb_q <= A_IDLE;
      bit_q <= '0;
      remainder_q <= '0;
      quotient_q <= '0;
      item_q <= '0;
      absorb_stage_q <= 3'd7;
      rebuild_q <= 1'b0;
      calibrated <= 1'b0;
    end else begin

      // start of a calibration: the back end is the flash alone
      if (clear) begin
        for (int j = 3; j <= 7; j++) w[j] <= '0;
        wf <= ONE;
        calibrated <= 1'b0;
      end

      // accumulators from the stage's coefficients
      if (step_start) begin
        acc_gain <= 28'((step == 2'd3) ? g_selected : a1_selected) <<< 8;
        acc_a3 <= (stage <= 3'd2) ? 28'(a3_q[stage[1:0]]) <<< 8 : '0;
        acc_offset <= '0;
        dsum_q <= '0;
      end

      // step 1: each level through the back end, 32 readings averaged
      if (tag_valid && step == 2'd1) begin
        if (tag_last) begin
          dcal_q[index] <= 20'((dsum_q + 26'(reading) + 26'sd16) >>> 5);
          dsum_q <= '0;
        end else dsum_q <= dsum_q + 26'(reading);
      end

      // step 2: alpha1, alpha3 and c1; step 3: g and c2
      // alpha3 follows every update, because the datapath's cubic term uses it
      if (update_a_q) begin
        acc_gain <= acc_gain - step_l;
        acc_offset <= acc_offset - step_c;
        if (stage <= 3'd2) begin
          acc_a3 <= acc_a3 + step_3;
          a3_q[stage[1:0]] <= 20'((acc_a3 + step_3) >>> 8);
        end
      end
      if (update_g_q) begin
        acc_gain <= acc_gain - step_l;
        acc_offset <= acc_offset - step_c;
      end

      // alpha1 and c1 at the end of step 2, g and c2 at the end of step 3
      if (step_end && step == 2'd2) begin
        a1_q[coefficient_index] <= 20'(acc_gain >>> 8);
        c1_q <= 20'(acc_offset >>> 8);
      end
      if (step_end && step == 2'd3) begin
        g_q[coefficient_index] <= 20'(acc_gain >>> 8);
        c2_q <= 20'(acc_offset >>> 8);
      end

      // absorb a stage, from the calibration or from a rebuild
      case (absorb_q)
        A_IDLE:
          if (absorb || (rebuild_q && absorb_stage_q != 3'd0)) begin
            absorb_q <= A_DIVIDE;
            if (absorb) absorb_stage_q <= stage;
            bit_q <= 5'd19;
            remainder_q <= 22'd4096;
            quotient_q <= '0;
          end else if (rebuild_q) rebuild_q <= 1'b0;

        A_DIVIDE: begin
          if (doubled >= {2'b0, g_selected}) begin
            remainder_q <= doubled - {2'b0, g_selected};
            quotient_q[bit_q] <= 1'b1;
          end else remainder_q <= doubled;
          if (bit_q == 5'd0) begin
            absorb_q <= A_SCALE;
            item_q <= (absorb_stage_q >= 3'd3) ? 4'd8 : {1'b0, absorb_stage_q};
          end else bit_q <= bit_q - 5'd1;
        end

        A_SCALE: begin
          if (item_q == 4'd8) wf <= mul_q16;
          else if (absorb_stage_q >= 3'd3) w[item_q[2:0]] <= mul_q16;
          else if (absorb_stage_q == 3'd2) begin
            ws2 <= mul_q16;
            h2 <= 18'(h_q);
          end else begin
            ws1 <= mul_q16;
            h1 <= 18'(h_q);
          end
          if (item_q[2:0] == absorb_stage_q && item_q != 4'd8) begin
            absorb_q <= A_IDLE;
            if (absorb_stage_q == 3'd1) calibrated <= !rebuild_q || calibrated;
            if (rebuild_q) absorb_stage_q <= absorb_stage_q - 3'd1;
          end else item_q <= item_q - 4'd1;
        end

        default: absorb_q <= A_IDLE;
      endcase

      // REGISTER WRITES
      if (reg_we && !busy && !absorb_busy) begin
        case (reg_addr)
          6'h00, 6'h01, 6'h02, 6'h03, 6'h04, 6'h05, 6'h06: a1_q[coefficient_index] <= reg_wdata;
          6'h08, 6'h09, 6'h0A, 6'h0B, 6'h0C, 6'h0D, 6'h0E: g_q[coefficient_index] <= reg_wdata;
          6'h10: a3_q[1] <= reg_wdata;
          6'h11: a3_q[2] <= reg_wdata;
          6'h3F:
            if (reg_wdata[0]) begin
              rebuild_q <= 1'b1;
              absorb_stage_q <= 3'd7;
              for (int j = 3; j <= 7; j++) w[j] <= '0;
              wf <= ONE;
            end
          default: ;
        endcase
      end
    end

  // quotient to h, held to 2.0 for a g under 0.5
  always_comb h_q = (quotient_q > 20'd131071) ? 20'sd131071 : $signed(quotient_q);

  // REGISTER READS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else
      case (reg_addr)
        6'h00, 6'h01, 6'h02, 6'h03, 6'h04, 6'h05, 6'h06: reg_rdata <= a1_selected;
        6'h08, 6'h09, 6'h0A, 6'h0B, 6'h0C, 6'h0D, 6'h0E: reg_rdata <= g_selected;
        6'h10: reg_rdata <= a3_q[1];
        6'h11: reg_rdata <= a3_q[2];
        6'h12: reg_rdata <= c1_q;
        6'h13: reg_rdata <= c2_q;
        6'h20: reg_rdata <= {18'd0, calibrated, busy};
        6'h21: reg_rdata <= {5'd0, conversions};
        default: reg_rdata <= '0;
      endcase

endmodule
