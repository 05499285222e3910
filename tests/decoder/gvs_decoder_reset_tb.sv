// ============================================================================
// gvs_decoder_reset_tb.sv   unknown decoder outputs around reset
// ============================================================================

`timescale 1ns / 1ps

module gvs_decoder_reset_tb;

  logic [3:0] ph;
  logic [2:0] g;
  logic       load;
  logic       rst_n;

  logic [3:0] i_plus, i_minus, i_dump;
  logic [3:0] q_plus, q_minus, q_dump;
  logic [6:0] g_on, g_off;

  gvs_decoder dut (.*);

  wire [37:0] lines = {i_plus, i_minus, i_dump, q_plus, q_minus, q_dump, g_on, g_off};

  localparam logic [3:0] FIRST_PHASE = 4'd5;
  localparam logic [2:0] FIRST_GAIN  = 3'd3;

  int unknown = 0;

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

  function automatic int unknown_bits(input logic [37:0] value);
    int count;
    count = 0;
    for (int b = 0; b < 38; b++)
      if ($isunknown(value[b])) count++;
    return count;
  endfunction

  task automatic sample(input string point);
    int count;
    count = unknown_bits(lines);
    unknown += count;
    $display("%-28s %0d unknown, lines %b", point, count, lines);
    if (count)
      for (int b = 0; b < 38; b++)
        if ($isunknown(lines[b])) $display("    %s is %b", line_name(b), lines[b]);
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  initial begin
    // Power-up, codes not driven yet
    ph    = 'x;
    g     = 'x;
    load  = 0;
    rst_n = 1;
    #10 $display("%-28s %0d unknown, not counted", "power-up, before reset", unknown_bits(lines));

    // Reset pulse with the codes still unknown
    rst_n = 0;
    #10 sample("reset asserted");
    rst_n = 1;
    #10 sample("reset released, no load yet");

    // First load
    ph = FIRST_PHASE;
    g  = FIRST_GAIN;
    #5 load = 1;
    #5 sample("first load, strobe high");
    load = 0;
    #10 sample("first load, strobe low");

    $display("RESET UNKNOWN OUTPUTS = %0d", unknown);
    $finish;
  end

endmodule
