// ============================================================================
// gvs_decoder_tb.sv   self-checking decoder bench against a reference mapping
// ============================================================================

`timescale 1ns / 1ps

module gvs_decoder_tb;

  logic [3:0] ph;
  logic [2:0] g;
  logic       load;
  logic       rst_n;

  logic [3:0] i_plus, i_minus, i_dump;
  logic [3:0] q_plus, q_minus, q_dump;
  logic [6:0] g_on, g_off;

  gvs_decoder dut (.*);

  // All 38 lines, g_off[0] in bit 0 and i_plus[3] in bit 37
  wire [37:0] lines = {i_plus, i_minus, i_dump, q_plus, q_minus, q_dump, g_on, g_off};

  localparam int  PAIRS   = 128;
  localparam int  LOADS   = PAIRS * PAIRS + 1;
  localparam int  REPORTS = 12;

  // Load timing in ns. The delayed stand-in chain releases 1.35 ns after the edge.
  localparam real SETUP   = 2.0;
  localparam real HOLD    = 1.0;
  localparam real CHECK   = 5.0;
  localparam real WINDOW  = 10.0;
  localparam real SETTLE  = 0.001;

  int failures   = 0;
  int loads      = 0;
  int reloads    = 0;
  int checked    = 0;
  bit zero_delay = 0;

  // ==========================================================================
  // Reference mapping
  // ==========================================================================

  // Signed unit weights of phase codes 0 to 7, GenVectorShifter architecture, section 4
  function automatic int table_weight(input bit quadrature, input int k);
    if (!quadrature)
      case (k)
        0: return 13;   1: return 12;   2: return 9;    3: return 5;
        4: return 0;    5: return -5;   6: return -9;   default: return -12;
      endcase
    else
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

  function automatic int vga_units(input int group);
    case (group)
      0: return 3;    1: return 1;    2: return 1;    3: return 2;
      4: return 3;    5: return 3;    6: return 5;    default: return 6;
    endcase
  endfunction

  // Segments fill in order, so segment s is on once |w| covers it and every segment before it
  function automatic logic [11:0] half_reference(input int w);
    logic [3:0] plus, minus, dump;
    int magnitude, filled, units;
    magnitude = (w < 0) ? -w : w;
    filled = 0;
    units = 0;
    for (int s = 0; s < 4; s++) begin
      filled += segment_units(s);
      plus[s]  = (magnitude >= filled) && (w > 0);
      minus[s] = (magnitude >= filled) && (w < 0);
      dump[s]  = !(plus[s] || minus[s]);
      if (!dump[s]) units += segment_units(s);
    end
    if (units != magnitude) begin
      failures++;
      $display("FAIL reference: weight %0d turns on %0d units", w, units);
    end
    return {plus, minus, dump};
  endfunction

  // Group j (1 to 7) is on from gain code j, giving 3 to 24 units
  function automatic logic [13:0] vga_reference(input int gain);
    logic [6:0] on;
    int units;
    units = vga_units(0);
    for (int j = 1; j <= 7; j++) begin
      on[j-1] = (gain >= j);
      if (on[j-1]) units += vga_units(j);
    end
    if (gain == 7 && units != 24) begin
      failures++;
      $display("FAIL reference: gain code 7 turns on %0d units", units);
    end
    return {on, ~on};
  endfunction

  // Code pair n holds the phase code in bits 3:0 and the gain code in bits 6:4
  function automatic logic [37:0] mapping(input int pair);
    int phase, sign;
    phase = pair % 16;
    sign  = (phase >= 8) ? -1 : 1;
    return {half_reference(sign * table_weight(0, phase % 8)),
            half_reference(sign * table_weight(1, phase % 8)),
            vga_reference(pair / 16)};
  endfunction

  // Computed once, because Icarus is slow at calling automatic functions
  logic [37:0] reference [PAIRS];

  initial
    for (int p = 0; p < PAIRS; p++) reference[p] = mapping(p);

  function automatic string line_name(input int b);
    if (b < 7)  return $sformatf("g_off[%0d]", b);
    if (b < 14) return $sformatf("g_on[%0d]", b - 7);
    if (b < 18) return $sformatf("q_dump[%0d]", b - 14);
    if (b < 22) return $sformatf("q_minus[%0d]", b - 18);
    if (b < 26) return $sformatf("q_plus[%0d]", b - 22);
    if (b < 30) return $sformatf("i_dump[%0d]", b - 26);
    if (b < 34) return $sformatf("i_minus[%0d]", b - 30);
    return $sformatf("i_plus[%0d]", b - 34);
  endfunction

  function automatic string pair_name(input int pair);
    return $sformatf("ph %0d g %0d", pair % 16, pair / 16);
  endfunction

  task automatic fail(input string text);
    failures++;
    if (failures <= REPORTS)
      $display("FAIL %0.3f ns: %s", $realtime, text);
  endtask

  // ==========================================================================
  // Line monitor
  // ==========================================================================

  // Each event is sampled 1 ps later, so that a change spread over several
  // delta cycles of one time step is seen once, as it settled.
  logic [37:0] sample;
  logic [37:0] moved, moved_again, rose_away, fell_early;
  bit          armed = 0;
  real         strobe_time;
  real         event_time;
  real         overlap_least   = 1.0e9;
  real         overlap_largest = 0.0;

  always @(lines) begin
    event_time = $realtime;
    #(SETTLE);
    if (armed) settled(lines, event_time);
  end

  task automatic settled(input logic [37:0] now, input real at);
    logic [37:0] changed, released;
    real overlap;
    if ($isunknown(now))
      fail($sformatf("unknown line %b", now));
    else begin
      changed     = now ^ sample;
      released    = changed & ~now;
      moved_again = moved_again | (moved & changed);
      moved       = moved | changed;
      overlap     = at - strobe_time;
      if (overlap < 0.0 || overlap > SETTLE / 2)
        rose_away = rose_away | (changed & now);
      if (released != 0) begin
        if (overlap < overlap_least)   overlap_least   = overlap;
        if (overlap > overlap_largest) overlap_largest = overlap;
        if (overlap < (zero_delay ? 0.0 : SETTLE / 2))
          fell_early = fell_early | released;
      end

      // Never a dark segment or group
      if ((i_plus | i_minus | i_dump) != 4'hf || (q_plus | q_minus | q_dump) != 4'hf ||
          (g_on | g_off) != 7'h7f) begin
        for (int s = 0; s < 4; s++) begin
          if (!(i_plus[s] || i_minus[s] || i_dump[s]))
            fail($sformatf("I segment %0d has no line high", s));
          if (!(q_plus[s] || q_minus[s] || q_dump[s]))
            fail($sformatf("Q segment %0d has no line high", s));
        end
        for (int j = 0; j < 7; j++)
          if (!(g_on[j] || g_off[j]))
            fail($sformatf("VGA group %0d has neither g_on nor g_off high", j + 1));
      end
    end
    sample = now;
  endtask

  // ==========================================================================
  // Change checks
  // ==========================================================================

  task automatic open_window(input real strobe_at);
    strobe_time = strobe_at;
    moved       = '0;
    moved_again = '0;
    rose_away   = '0;
    fell_early  = '0;
  endtask

  // Every changed line moves once and every other line not at all. A new line
  // asserts at the load edge and a replaced one releases strictly later.
  task automatic close_window(input int from, input int to);
    logic [37:0] expected, wrong;
    string change;
    expected = reference[from] ^ reference[to];
    wrong    = (moved ^ expected) | moved_again | rose_away | fell_early;
    if (wrong != 0) begin
      change = $sformatf("%s to %s", pair_name(from), pair_name(to));
      for (int b = 0; b < 38; b++)
        if (moved_again[b])
          fail($sformatf("%s: %s moved more than once", change, line_name(b)));
        else if (moved[b] && !expected[b])
          fail($sformatf("%s: %s moved, expected to hold", change, line_name(b)));
        else if (!moved[b] && expected[b])
          fail($sformatf("%s: %s did not move", change, line_name(b)));
        else if (rose_away[b])
          fail($sformatf("%s: %s asserted away from the load edge", change, line_name(b)));
        else if (fell_early[b])
          fail($sformatf("%s: %s released with no overlap", change, line_name(b)));
    end
  endtask

  task automatic check_lines(input string what, input int pair);
    logic [37:0] want;
    want = reference[pair];
    if (lines !== want)
      for (int b = 0; b < 38; b++)
        if (lines[b] !== want[b])
          fail($sformatf("%s %s: %s is %b, expected %b",
                         what, pair_name(pair), line_name(b), lines[b], want[b]));
  endtask

  // ==========================================================================
  // Stimulus
  // ==========================================================================

  // Order-2 de Bruijn sequence over the 128 code pairs (the Lyndon words of
  // length 1 and 2 in order), closed by its first pair. Its 16384 steps are
  // every ordered transition and every reload of a held pair exactly once.
  int order [LOADS];
  bit covered  [PAIRS * PAIRS];
  bit loaded   [PAIRS];

  task automatic build_sequence();
    int n;
    n = 0;
    for (int a = 0; a < PAIRS; a++) begin
      order[n++] = a;
      for (int b = a + 1; b < PAIRS; b++) begin
        order[n++] = a;
        order[n++] = b;
      end
    end
    order[n++] = order[0];
    if (n != LOADS) fail($sformatf("the sequence holds %0d loads, expected %0d", n, LOADS));
  endtask

  // Strobe widths cycle through shorter than the release delay, between it
  // and the check, and longer than the check. The codes change 1 ns after
  // the edge, with the strobe still high in two loads of three.
  function automatic real strobe_width(input int n);
    case (n % 3)
      0:       return 0.5;
      1:       return 2.0;
      default: return 8.0;
    endcase
  endfunction

  task automatic load_pair(input int from, input int to);
    real width;
    open_window($realtime + SETUP);
    ph = to[3:0];
    g  = to[6:4];
    #(SETUP) load = 1;
    width = strobe_width(loads);
    fork
      #(width) load = 0;
      #(HOLD) {g, ph} = ~to[6:0];
      #(CHECK) check_lines(load ? "load, strobe high" : "load", to);
    join
    #(WINDOW - ((width > CHECK) ? width : CHECK)) check_lines("held", to);
    close_window(from, to);

    loads++;
    if (from == to) reloads++;
    covered[from * PAIRS + to] = 1;
    loaded[to] = 1;
  endtask

  // Reset with the decoder on a non-zero pair, and a strobe while it is held
  task automatic reset_pulse(input int from, input int ignored);
    open_window($realtime + SETUP);
    #(SETUP) rst_n = 0;
    #(2.0);
    ph   = ignored[3:0];
    g    = ignored[6:4];
    load = 1;
    #(0.5) load = 0;
    #(CHECK - 2.5) check_lines("reset", 0);
    rst_n = 1;
    #(WINDOW - CHECK) check_lines("after reset", 0);
    close_window(from, 0);
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  int held;
  int missing_transitions;
  int missing_reloads;

  initial begin
    zero_delay = $test$plusargs("zero_delay");
    build_sequence();

    // Power-up and first reset
    ph    = 'x;
    g     = 'x;
    load  = 0;
    rst_n = 0;
    #(WINDOW) rst_n = 1;
    #(WINDOW) check_lines("power-up reset", 0);
    sample = lines;
    armed  = 1;
    held   = 0;

    // Every transition and reload, with a reset halfway
    for (int n = 0; n < LOADS; n++) begin
      if (n == LOADS / 2) begin
        if (held == 0) fail("the reset halfway finds the decoder on pair 0");
        reset_pulse(held, order[n]);
        load_pair(0, held);
      end
      load_pair(held, order[n]);
      held = order[n];
    end

    // Coverage
    missing_transitions = 0;
    missing_reloads     = 0;
    for (int a = 0; a < PAIRS; a++)
      for (int b = 0; b < PAIRS; b++)
        if (!covered[a * PAIRS + b]) begin
          if (a == b) missing_reloads++;
          else        missing_transitions++;
        end
    if (missing_transitions) fail($sformatf("%0d transitions never loaded", missing_transitions));
    if (missing_reloads)     fail($sformatf("%0d reloads never loaded", missing_reloads));
    for (int p = 0; p < PAIRS; p++) checked += loaded[p];

    $display("Loads: %0d, of them %0d reloads of the held pair and 1 after a reset",
             loads, reloads);
    $display("Transitions: %0d of %0d, reloads %0d of %0d",
             PAIRS * (PAIRS - 1) - missing_transitions, PAIRS * (PAIRS - 1),
             PAIRS - missing_reloads, PAIRS);
    if (zero_delay)
      $display("Overlap: not checked, because the delay cells have no delay here");
    else if (overlap_largest == 0.0)
      $display("Overlap: no line released");
    else
      $display("Overlap: %0.3f to %0.3f ns from the load edge to a release, stand-in delay cells",
               overlap_least, overlap_largest);
    $display("LOGIC VECTORS = %0d", checked);
    $display("LOGIC FAILURES = %0d", failures);
    $finish;
  end

endmodule
