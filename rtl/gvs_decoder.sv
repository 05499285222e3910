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

  // Kit delay cells in series on each code bit, about 1.4 ns at ss_cold
  localparam int DELAY_STAGES = 3;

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

  localparam int LINES = 38;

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

  function automatic lines_t decode(input logic [3:0] phase, input logic [2:0] gain);
    lines_t lines;
    {lines.i_plus, lines.i_minus, lines.i_dump} = segments(weight_i(phase));
    {lines.q_plus, lines.q_minus, lines.q_dump} = segments(weight_q(phase));
    lines.g_on  = groups(gain);
    lines.g_off = ~groups(gain);
    decode = lines;
  endfunction

  // ==========================================================================
  // Code register
  // ==========================================================================

  logic [3:0] phase_code;
  logic [2:0] gain_code;

  always_ff @(posedge load or negedge rst_n)
    if (!rst_n) {phase_code, gain_code} <= '0;
    else        {phase_code, gain_code} <= {ph, g};

  // ==========================================================================
  // Delayed copy of the code
  // ==========================================================================

  // The delay cells are instantiated because their Verilog models carry no
  // delay and synthesis would otherwise drop them as plain buffers.
  logic [6:0] code_now;
  logic [6:0] code_late;

  assign code_now = {phase_code, gain_code};

  for (genvar bit_index = 0; bit_index < 7; bit_index++) begin : delay
    logic [DELAY_STAGES:0] tap;
    assign tap[0] = code_now[bit_index];
    for (genvar stage = 0; stage < DELAY_STAGES; stage++) begin : stage_cell
      (* keep *) sg13g2_dlygate4sd3_1 delay_cell (.A(tap[stage]), .X(tap[stage+1]));
    end
    assign code_late[bit_index] = tap[DELAY_STAGES];
  end

  // ==========================================================================
  // Decode and line drivers
  // ==========================================================================

  // Each line is the decode of the new code ORed with the decode of its
  // delayed copy. A new line asserts on the rising edge of load, and a line it
  // replaces releases one chain delay later, whatever load does next. The OR
  // stays a kept gate so that neither decode can mask the other's glitches.
  lines_t lines_now;
  lines_t lines_late;
  lines_t lines;

  assign lines_now  = decode(code_now[6:3], code_now[2:0]);
  assign lines_late = decode(code_late[6:3], code_late[2:0]);

  for (genvar line = 0; line < LINES; line++) begin : driver
    logic line_n;
    (* keep *) sg13g2_nor2_1 merge (.A(lines_now[line]), .B(lines_late[line]), .Y(line_n));
    (* keep *) sg13g2_inv_8  drive (.A(line_n), .Y(lines[line]));
  end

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
