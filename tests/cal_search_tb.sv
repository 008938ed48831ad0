// Calibration search testbench
`timescale 1ns / 1ps

module cal_search_tb;

  logic clk = 0, rst_n = 0, en = 0, sel = 1, pcen = 1, hold = 0, load = 0;
  logic [5:0] code_in = '0;
  logic cmp_a, cmp_b;
  logic [5:0] code;
  logic strobe_en, done, run_a, run_b, ready;
  int best_a = 20, best_b = 20, failures = 0;

  cal_search dut (.*);

  // Plant: TOP rises above VOUT once the code passes the best one
  // Until the preset ends the comparators see VDD against VOUT, and top_high stands for VOUT below VDD
  logic top_high = 0;
  assign cmp_a = (top_high && !ready) || (ready && code > best_a);
  assign cmp_b = (top_high && !ready) || (ready && code > best_b);

  always #250 clk = ~clk;

  task automatic check(input string what, input logic condition);
    if (!condition) begin
      failures++;
      $display("FAIL %s (code %0d, done %b, strobe %b)", what, code, done, strobe_en);
    end else $display("ok   %s", what);
  endtask

  task automatic enable_and_wait(output int periods);
    periods = 0;
    en = 1;
    while (!done && periods < 60) begin
      @(posedge clk);
      periods++;
    end
  endtask

  int periods;
  int preset_periods[2] = '{2, 8};

  initial begin
    // Check the outputs after two clocks in reset
    repeat (2) @(posedge clk);
    #1 check("outputs known in reset", (^{code, strobe_en, done}) !== 1'bx);
    rst_n = 1;

    // End the preset on both decisions
    best_a = 20;
    best_b = 20;
    @(posedge clk);
    #1 en = 1;
    @(posedge clk);
    #1 check("pump runs from the first edge, preset holds", run_a && !ready && !strobe_en);
    @(negedge clk);
    #1 check("section B follows half a period later", run_b);
    @(posedge clk);
    #1 check("preset holds for two periods", !ready);
    @(posedge clk);
    #1 check("preset ends two periods after the first edge", ready);
    en = 0;
    repeat (2) @(posedge clk);
    #1 check("EN low stops the pump", !run_a && !ready);
    repeat (2) @(posedge clk);

    // End the preset at its limit when TOP stays above VOUT
    @(posedge clk);
    top_high = 1;
    #1 en = 1;
    repeat (8) @(posedge clk);
    check("preset holds while TOP is above VOUT", run_a && !ready);
    @(posedge clk);
    #1 check("preset ends at its limit", ready);
    top_high = 0;
    en = 0;
    repeat (3) @(posedge clk);

    // Search for several best codes, after the shortest and the longest preset
    foreach (preset_periods[i]) begin
      top_high = (preset_periods[i] == 8);
      for (int target = 0; target < 64; target += 7) begin
        best_a = target;
        best_b = target;
        enable_and_wait(periods);
        check($sformatf("search reaches %0d within 1 LSB", target), done && (int'(code) >= target - 1) && (int'(code) <= target + 1));
        $display("     search for %0d after a preset of %0d periods took %0d periods", target, preset_periods[i], periods);
        check($sformatf("search for %0d ends within 40 periods", target), periods <= 40);
        check("strobe off after done", !strobe_en);
        en = 0;
        repeat (3) @(posedge clk);
      end
    end
    top_high = 0;

    // Clear the bit when the sections disagree
    best_a = 40;
    best_b = 30;
    enable_and_wait(periods);
    check("disagreement ends between the two", done && code >= 29 && code <= 41);
    en = 0;
    repeat (3) @(posedge clk);

    // Reuse the code with HOLD
    best_a = 25;
    best_b = 25;
    enable_and_wait(periods);
    en = 0;
    repeat (3) @(posedge clk);
    hold = 1;
    best_a = 50;
    best_b = 50;
    enable_and_wait(periods);
    check("hold skips the search", done && periods < 8 && code >= 24 && code <= 26);
    en = 0;
    repeat (3) @(posedge clk);

    // Search again when SEL changed while off
    sel = 0;
    enable_and_wait(periods);
    check("hold with another target searches", done && periods > 30 && code >= 49 && code <= 51);

    // Restart on a SEL change while enabled
    best_a = 10;
    best_b = 10;
    sel = 1;
    repeat (4) @(posedge clk);
    check("sel change restarts", !done && strobe_en);
    repeat (45) @(posedge clk);
    check("restarted search ends", done && code >= 9 && code <= 11);

    // Hold the search in reset while PCEN is low
    pcen = 0;
    repeat (4) @(posedge clk);
    check("pcen low stops the strobe", !done && !strobe_en && code >= 9 && code <= 11);
    pcen = 1;
    en = 0;
    repeat (3) @(posedge clk);

    // Load a code while disabled
    hold = 1;
    code_in = 6'd33;
    load = 1;
    repeat (4) @(posedge clk);
    load = 0;
    check("load sets the code", code == 33);
    enable_and_wait(periods);
    check("loaded code is held at enable", done && code == 33 && periods < 8);

    $display("%0d failures", failures);
    $finish;
  end

endmodule
