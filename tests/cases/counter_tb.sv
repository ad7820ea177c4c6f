// Cycle testbench of gaubrel_counter: one stimulus line per clock cycle
// Line: RESET_N ABOVE BELOW PRESET. Output line: CODE before and after the
// falling edge, then CLOCK_ENABLE just before it.

`timescale 1ns / 1ps

module counter_tb;

  logic       clk = 1'b0;
  logic       reset_n = 1'b1;
  logic       above = 1'b0;
  logic       below = 1'b0;
  logic [6:0] preset = 7'd0;
  logic [6:0] code;
  logic       clock_enable;

  gaubrel_counter dut (
      .CLK         (clk),
      .RESET_N     (reset_n),
      .ABOVE       (above),
      .BELOW       (below),
      .PRESET      (preset),
      .CODE        (code),
      .CLOCK_ENABLE(clock_enable)
  );

  integer stimulus;
  integer fields;
  integer cycle;
  integer in_reset, in_above, in_below, in_preset;
  logic [6:0] code_early;
  logic enable_seen;
  string path;

  initial begin
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=FILE");
    stimulus = $fopen(path, "r");
    if (stimulus == 0) $fatal(1, "cannot open %s", path);

    cycle = 0;
    while (!$feof(stimulus)) begin
      fields = $fscanf(stimulus, "%d %d %d %d\n", in_reset, in_above, in_below, in_preset);
      if (fields != 4) $fatal(1, "bad stimulus line %0d", cycle);

      // rising edge, then the comparators settle
      clk = 1'b1;
      #2;
      reset_n = in_reset[0];
      above = in_above[0];
      below = in_below[0];
      preset = in_preset[6:0];
      #3;
      code_early = code;
      #4;
      enable_seen = clock_enable;

      // falling edge
      #1;
      clk = 1'b0;
      #1;
      $display("%0d %0d %0d %0d", cycle, code_early, code, enable_seen);
      #9;
      cycle = cycle + 1;
    end
    $fclose(stimulus);
    $finish;
  end

endmodule
