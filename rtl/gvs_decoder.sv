// ============================================================================
// gvs_decoder.sv   phase and gain decoder, make before break
// ============================================================================

module gvs_decoder (
  input  logic [3:0] ph,
  input  logic [2:0] g,
  input  logic       load,
  input  logic       rst_n,
  output logic [3:0] i_plus,
  output logic [3:0] i_minus,
  output logic [3:0] i_dump,
  output logic [3:0] q_plus,
  output logic [3:0] q_minus,
  output logic [3:0] q_dump,
  output logic [6:0] g_on,
  output logic [6:0] g_off
);

  typedef struct packed {
    logic [3:0] i_plus;
    logic [3:0] i_minus;
    logic [3:0] i_dump;
    logic [3:0] q_plus;
    logic [3:0] q_minus;
    logic [3:0] q_dump;
    logic [6:0] g_on;
    logic [6:0] g_off;
  } lines_t;

  // Phase 0, gain code 0
  localparam lines_t RESET_LINES = {
    4'b1111, 4'b0000, 4'b0000,
    4'b0000, 4'b0000, 4'b1111,
    7'b0000000, 7'b1111111
  };

  // ==========================================================================
  // Unit weights
  // ==========================================================================

  function automatic logic signed [4:0] weight_i(input logic [3:0] k);
    logic signed [4:0] w;
    case (k[2:0])
      3'd0:    w = 5'sd13;
      3'd1:    w = 5'sd12;
      3'd2:    w = 5'sd9;
      3'd3:    w = 5'sd5;
      3'd4:    w = 5'sd0;
      3'd5:    w = -5'sd5;
      3'd6:    w = -5'sd9;
      default: w = -5'sd12;
    endcase
    weight_i = k[3] ? -w : w;
  endfunction

  function automatic logic signed [4:0] weight_q(input logic [3:0] k);
    logic signed [4:0] w;
    case (k[2:0])
      3'd0:    w = 5'sd0;
      3'd1:    w = 5'sd5;
      3'd2:    w = 5'sd9;
      3'd3:    w = 5'sd12;
      3'd4:    w = 5'sd13;
      3'd5:    w = 5'sd12;
      3'd6:    w = 5'sd9;
      default: w = 5'sd5;
    endcase
    weight_q = k[3] ? -w : w;
  endfunction

  // Segment thresholds on |w| (segments of 5, 4, 3 and 1 units)
  function automatic logic [4:0] threshold(input int s);
    case (s)
      0:       threshold = 5'd5;
      1:       threshold = 5'd9;
      2:       threshold = 5'd12;
      default: threshold = 5'd13;
    endcase
  endfunction

  // Plus, minus and dump of one half, packed as {plus, minus, dump}
  function automatic logic [11:0] segments(input logic signed [4:0] w);
    logic [4:0] magnitude;
    logic [3:0] on;
    magnitude = (w < 0) ? 5'(-w) : 5'(w);
    for (int s = 0; s < 4; s++)
      on[s] = (magnitude >= threshold(s));
    segments = {on & {4{w > 0}}, on & {4{w < 0}}, ~on};
  endfunction

  // Nested VGA groups, group j (1 to 7) on at gain code j and above
  function automatic logic [6:0] groups(input logic [2:0] code);
    logic [6:0] on;
    for (int j = 1; j <= 7; j++)
      on[j-1] = (code >= 3'(j));
    groups = on;
  endfunction

  // ==========================================================================
  // Decode
  // ==========================================================================

  lines_t decoded;

  assign {decoded.i_plus, decoded.i_minus, decoded.i_dump} = segments(weight_i(ph));
  assign {decoded.q_plus, decoded.q_minus, decoded.q_dump} = segments(weight_q(ph));
  assign decoded.g_on  = groups(g);
  assign decoded.g_off = ~groups(g);

  // ==========================================================================
  // Storage
  // ==========================================================================

  lines_t registered;
  lines_t held;
  lines_t lines;

  always_ff @(posedge load or negedge rst_n)
    if (!rst_n) registered <= RESET_LINES;
    else        registered <= decoded;

  // The latches close on the same load edge that updates the registers, so
  // the flop clock-to-Q must exceed the latch hold time or an outgoing line
  // releases early.
  always_latch
    if (!rst_n)     held <= '0;
    else if (!load) held <= registered;

  // An incoming line asserts from its register at the rising edge, and an
  // outgoing line stays asserted from its latch until the falling edge.
  assign lines = registered | held;

  // ==========================================================================
  // Outputs
  // ==========================================================================

  assign i_plus  = lines.i_plus;
  assign i_minus = lines.i_minus;
  assign i_dump  = lines.i_dump;
  assign q_plus  = lines.q_plus;
  assign q_minus = lines.q_minus;
  assign q_dump  = lines.q_dump;
  assign g_on    = lines.g_on;
  assign g_off   = lines.g_off;

endmodule
