// Correction datapath: aligned decisions to the corrected word, full rate.
module crest_correct (
  input  logic               clk,
  input  logic               rst_n,
  input  logic signed [1:0]  d [7],     // aligned stage decisions, -1, 0 or +1
  input  logic        [1:0]  fcount,    // aligned flash: number of comparators set
  input  logic signed [2:0]  shift,     // flash shift that the aligned word was taken with
  input  logic signed [19:0] w [3:7],   // weights of stages 3 to 7 at the boundary
  input  logic signed [19:0] wf,        // weight of the flash at the boundary
  input  logic signed [19:0] a3_1,
  input  logic signed [19:0] a3_2,
  input  logic signed [17:0] h1,        // 1/g of stages 1 and 2
  input  logic signed [17:0] h2,
  input  logic signed [19:0] ws1,       // h a1 of stages 1 and 2
  input  logic signed [19:0] ws2,
  input  logic               share,     // the estimator takes stage 1's multiplier
  input  logic signed [19:0] share_a,
  input  logic signed [19:0] share_b,
  output logic signed [19:0] share_q16, // share_a share_b, rounded to Q16 and saturated
  output logic signed [19:0] v3_q,      // back end at stage 3's input (or the calibration boundary)
  output logic signed [19:0] y2_q,      // stage 2's residue with its cubic term
  output logic signed [19:0] v2_q,      // corrected stage-2 input
  output logic signed [19:0] y1_q,
  output logic signed [10:0] dout_q
);
  // Values are in units of Vref, signed with 16 fractional bits.

  function automatic logic signed [19:0] pick(input logic signed [19:0] weight, input logic signed [1:0] decision);
    case (decision)
      2'sd1:   return weight;
      -2'sd1:  return -weight;
      default: return '0;
    endcase
  endfunction

  // Product of a Q16 coefficient and a Q16 value, rounded to Q16
  function automatic logic signed [19:0] scale(input logic signed [17:0] coefficient, input logic signed [19:0] value);
    logic signed [37:0] product;
    product = coefficient * value + 38'sd32768;
    return product[35:16];
  endfunction

  // Cubic term a3 x^3. The cube is taken in Q9 of x held to plus or minus
  // 2 Vref, which no working residue reaches, and alpha3 is held to plus or
  // minus 0.125; the error is far under an LSB.
  function automatic logic signed [19:0] cubic(input logic signed [19:0] a3, input logic signed [13:0] x3);
    logic signed [13:0] a3_short;
    logic signed [27:0] product;
    a3_short = (a3 > 20'sd8191) ? 14'sd8191 : (a3 < -20'sd8192) ? -14'sd8192 : a3[13:0];
    product = a3_short * x3;
    return 20'(product >>> 9);
  endfunction

  function automatic logic signed [13:0] cube(input logic signed [19:0] x);
    logic signed [10:0] xs;
    logic signed [21:0] square;
    logic signed [12:0] x2;
    logic signed [23:0] product;
    xs = (x > 20'sd131071) ? 11'sd1023 : (x < -20'sd131072) ? -11'sd1024 : 11'(x >>> 7);
    square = xs * xs;
    x2 = 13'(square >>> 9);
    product = x2 * xs;
    return 14'(product >>> 9);
  endfunction

  // STAGE A: WEIGHTED BACK END
  // The flash value in Vref/16 is 8 n - 12 plus the shift that was added to
  // its thresholds.
  logic signed [5:0]  f16;
  logic signed [25:0] flash_term;
  logic signed [19:0] sum_a;

  always_comb begin
    f16 = 6'sd8 * $signed({4'b0, fcount}) - 6'sd12 + 6'(shift);
    flash_term = wf * f16 + 26'sd8;
    sum_a = 20'(flash_term >>> 4);
    for (int j = 3; j <= 7; j++)
      sum_a = sum_a + pick(w[j], d[j - 1]);
  end

  // STAGE 1'S MULTIPLIER
  // The correction needs h1 y1 only in normal operation. While the engine
  // calibrates or folds in a stage, the estimator takes the multiplier for its
  // LMS error and its weights.
  logic signed [19:0] mul_a_g, mul_b_g;
  logic signed [39:0] product_g;

  always_comb begin
    mul_a_g = share ? share_a : 20'(h1);
    mul_b_g = share ? share_b : y1_q;
    product_g = mul_a_g * mul_b_g + 40'sd32768;
    if (product_g > 40'sh7_FFFF_FFFF) share_q16 = 20'sd524287;
    else if (product_g < -40'sh8_0000_0000) share_q16 = -20'sd524288;
    else share_q16 = 20'(product_g >>> 16);
  end

  // SECTION OF STAGE 2
  logic signed [1:0]  d1_a, d2_a, d1_b, d2_b, d1_c, d2_c, d1_d, d1_e, d1_f;
  logic signed [13:0] x3_b, x3_e;
  logic signed [19:0] v3_b, v2_e;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      v3_q <= '0; x3_b <= '0; v3_b <= '0; y2_q <= '0; v2_q <= '0;
      x3_e <= '0; v2_e <= '0; y1_q <= '0; dout_q <= '0;
      {d1_a, d2_a, d1_b, d2_b, d1_c, d2_c, d1_d, d1_e, d1_f} <= '0;
    end else begin
      v3_q <= sum_a;
      d1_a <= d[0];
      d2_a <= d[1];

      x3_b <= cube(v3_q);
      v3_b <= v3_q;
      d1_b <= d1_a;
      d2_b <= d2_a;

      y2_q <= v3_b + cubic(a3_2, x3_b);
      d1_c <= d1_b;
      d2_c <= d2_b;

      v2_q <= scale(h2, y2_q) + pick(ws2, d2_c);
      d1_d <= d1_c;

  // SECTION OF STAGE 1
      x3_e <= cube(v2_q);
      v2_e <= v2_q;
      d1_e <= d1_d;

      y1_q <= v2_e + cubic(a3_1, x3_e);
      d1_f <= d1_e;

      dout_q <= word(product_g[35:16] + pick(ws1, d1_f));
    end

  // 11-bit output, LSB Vref/1024, rounded half up and saturated
  function automatic logic signed [10:0] word(input logic signed [19:0] value);
    logic signed [19:0] rounded;
    rounded = (value + 20'sd32) >>> 6;
    if (rounded > 20'sd1023) return 11'sd1023;
    if (rounded < -20'sd1024) return -11'sd1024;
    return rounded[10:0];
  endfunction

endmodule
