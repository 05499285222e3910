// ============================================================================
// gvs_decoder_map_tb.sv   code mapping and make-before-break check
// ============================================================================

`timescale 1ns / 1ps

module gvs_decoder_map_tb;

  logic [3:0] ph;
  logic [2:0] g;
  logic       load;
  logic       rst_n;

  logic [3:0] i_plus, i_minus, i_dump;
  logic [3:0] q_plus, q_minus, q_dump;
  logic [6:0] g_on, g_off;

  gvs_decoder dut (.*);

  // All 38 lines in one vector, I half first
  wire [37:0] lines = {i_plus, i_minus, i_dump, q_plus, q_minus, q_dump, g_on, g_off};

  int failures = 0;
  int changes  = 0;

  always @(lines) changes++;

  // ==========================================================================
  // Reference mapping
  // ==========================================================================

  // Tables as case functions, because Icarus 12 cannot initialise arrays
  function automatic int weight_i(input int k);
    case (k)
      0: return 13;   1: return 12;   2: return 9;    3: return 5;
      4: return 0;    5: return -5;   6: return -9;   default: return -12;
    endcase
  endfunction

  function automatic int weight_q(input int k);
    case (k)
      0: return 0;    1: return 5;    2: return 9;    3: return 12;
      4: return 13;   5: return 12;   6: return 9;    default: return 5;
    endcase
  endfunction

  function automatic int segment_units(input int s);
    case (s)
      0: return 5;    1: return 4;    2: return 3;    default: return 1;
    endcase
  endfunction

  function automatic int segment_threshold(input int s);
    case (s)
      0: return 5;    1: return 9;    2: return 12;   default: return 13;
    endcase
  endfunction

  // {plus, minus, dump} of one half
  function automatic logic [11:0] half_lines(input int w);
    logic [3:0] plus, minus, dump;
    int magnitude, units;
    magnitude = (w < 0) ? -w : w;
    units = 0;
    for (int s = 0; s < 4; s++) begin
      plus[s]  = (magnitude >= segment_threshold(s)) && (w > 0);
      minus[s] = (magnitude >= segment_threshold(s)) && (w < 0);
      dump[s]  = !(plus[s] || minus[s]);
      if (!dump[s]) units += segment_units(s);
    end
    if (units != magnitude) begin
      $display("ERROR reference: weight %0d gives %0d units", w, units);
      failures++;
    end
    return {plus, minus, dump};
  endfunction

  function automatic logic [37:0] expected(input logic [3:0] code, input logic [2:0] gain);
    int sign;
    logic [6:0] on;
    sign = code[3] ? -1 : 1;
    for (int j = 1; j <= 7; j++)
      on[j-1] = (gain >= j);
    return {half_lines(sign * weight_i(code[2:0])), half_lines(sign * weight_q(code[2:0])), on, ~on};
  endfunction

  // ==========================================================================
  // Stimulus helpers
  // ==========================================================================

  task automatic check(input string what, input logic [37:0] want);
    if (lines !== want) begin
      failures++;
      if (failures <= 10)
        $display("ERROR %s ph=%0d g=%0d: lines %b, expected %b", what, ph, g, lines, want);
    end
  endtask

  // Load one code pair and check the lines during the release delay, after
  // it with load still high, and after the strobe
  task automatic load_code(input logic [3:0] code, input logic [2:0] gain, inout logic [37:0] held);
    logic [37:0] want;
    want = expected(code, gain);
    ph = code;
    g  = gain;
    #5 check("no strobe", held);
    load = 1;
    #0.5 check("overlap", held | want);
    #2.5 check("load high", want);
    #2 load = 0;
    #5 check("map", want);
    held = want;
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  logic [37:0] held;
  int events_before;

  initial begin
    ph    = 0;
    g     = 0;
    load  = 0;
    rst_n = 0;
    #10 rst_n = 1;
    #10 held = expected(0, 0);

    // Every code pair, each followed by a reload of the same code
    for (int n = 0; n < 128; n++) begin
      load_code(n[3:0], n[6:4], held);
      events_before = changes;
      #5 load = 1;
      #5 load = 0;
      #5 if (changes != events_before) begin
        failures++;
        $display("ERROR reload ph=%0d g=%0d moved %0d line events", ph, g, changes - events_before);
      end
    end

    // Sign change, phase 0 to phase 8 at gain 7, with load held high
    load_code(4'd0, 3'd7, held);
    ph = 4'd8;
    #5 load = 1;
    #0.5 if (i_plus !== 4'b1111 || i_minus !== 4'b1111) begin
      failures++;
      $display("ERROR sign change: within the release delay i_plus %b i_minus %b", i_plus, i_minus);
    end
    #2.5 if (i_plus !== 4'b0000 || i_minus !== 4'b1111) begin
      failures++;
      $display("ERROR sign change: load high, i_plus %b i_minus %b", i_plus, i_minus);
    end
    #47 if (lines !== expected(4'd8, 3'd7)) begin
      failures++;
      $display("ERROR sign change: load high for 50 ns, lines %b", lines);
    end
    load = 0;

    $display("DECODER MAP FAILURES = %0d", failures);
    $finish;
  end

endmodule
