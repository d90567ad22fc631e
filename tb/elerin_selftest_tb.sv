`timescale 1ns / 1ps

module elerin_selftest_tb;

  localparam real PERIOD = 10.0;
  // rising edges after the one that first sees test_en, up to the one that raises test_done
  localparam int RUN_CYCLES = 65;
  localparam int INJECTIONS = 32;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test_en = 1'b0;
  logic win_hi, win_lo;
  logic tinj_q, tpol_q, tinj, tpol;
  logic test_done, test_pass;
  logic [5:0] fail_count;

  int cases = 0;
  int failed_cases = 0;
  int errors;
  string notes;

  always #(PERIOD / 2) clk = ~clk;

  elerin_selftest dut (
    .clk, .rst_n, .test_en, .win_hi, .win_lo, .tinj(tinj_q), .tpol(tpol_q),
    .test_done, .test_pass, .fail_count
  );

  // clock-to-output delay of the pins
  assign #0.1 tinj = tinj_q;
  assign #0.1 tpol = tpol_q;

  elerin_window_model window (.clk, .test_en, .tinj, .tpol, .win_hi, .win_lo);

  // Icarus misreads $isunknown of a concatenation, so unknown bits are found by reduction
  function automatic bit known(logic [9:0] value);
    return (^value) !== 1'bx;
  endfunction

  function automatic void check(bit ok, string what);
    if (!ok) begin
      errors++;
      notes = {notes, " ", what};
    end
  endfunction

  task automatic start_case();
    errors = 0;
    notes = "";
    window.clear();
  endtask

  task automatic end_case(string name);
    cases++;
    if (errors == 0) begin
      $display("case %s: pass", name);
    end else begin
      failed_cases++;
      $display("case %s: FAIL (%0d errors:%s)", name, errors, notes);
    end
  endtask

  task automatic idle_outputs(string when);
    check(tinj_q === 1'b0, {"tinj_not_low_", when});
    check(test_done === 1'b0, {"test_done_not_low_", when});
    check(test_pass === 1'b0, {"test_pass_not_low_", when});
    check(fail_count === 6'd0, {"fail_count_not_zero_", when});
  endtask

  // raise test_en just after a rising edge, as a tester would
  task automatic enable();
    @(posedge clk);
    #1 test_en = 1'b1;
  endtask

  // one sequence from idle, its cycles, injections and result against the model's own count
  task automatic run(int expected, output int cycles);
    int injections, last_inject, last_polarity, pattern_errors;
    bit seen_done;
    injections = 0;
    last_inject = -1;
    last_polarity = -1;
    pattern_errors = 0;
    seen_done = 0;
    cycles = -1;
    enable();
    while (!seen_done && cycles < RUN_CYCLES + 10) begin
      @(posedge clk);
      #2;
      cycles++;
      check(known({tinj_q, tpol_q, test_done, test_pass, fail_count}), "unknown_output");
      if (test_done === 1'b1) begin
        seen_done = 1;
      end else if (tinj_q === 1'b1) begin
        injections++;
        if (cycles - last_inject != 2) pattern_errors++;
        if (last_polarity == int'(tpol_q)) pattern_errors++;
        last_inject = cycles;
        last_polarity = tpol_q;
      end
    end
    check(seen_done, "no_test_done");
    check(cycles == RUN_CYCLES, $sformatf("done_after_%0d_cycles", cycles));
    check(injections == INJECTIONS, $sformatf("%0d_injections", injections));
    check(window.injections == INJECTIONS, $sformatf("window_saw_%0d_injections", window.injections));
    check(pattern_errors == 0, "injections_not_alternate");
    check(window.late_moves == 0, "tinj_or_tpol_moved_late");
    check(window.unzeroed == 0, "injection_before_zero");
    check(window.outside == expected, $sformatf("model_counts_%0d", window.outside));
    check(fail_count == 6'(expected), $sformatf("fail_count_%0d", fail_count));
    check(test_pass === (expected == 0), "test_pass_wrong");

    // the result holds while test_en stays high
    repeat (3) @(posedge clk);
    #2;
    check(test_done === 1'b1 && tinj_q === 1'b0, "result_not_held");
    check(fail_count == 6'(expected), "fail_count_not_held");
  endtask

  task automatic disable_test();
    @(posedge clk);
    #1 test_en = 1'b0;
    @(posedge clk);
    #2 idle_outputs("after_test_en_low");
  endtask

  task automatic residues(real positive, real negative);
    window.residue_positive = positive;
    window.residue_negative = negative;
  endtask

  task automatic simple_case(string name, real positive, real negative, int expected);
    int cycles;
    start_case();
    residues(positive, negative);
    run(expected, cycles);
    disable_test();
    end_case(name);
  endtask

  // leave a run part way, by reset or by test_en, then run again on a healthy window
  task automatic broken_case(string name, bit by_reset);
    int cycles;
    start_case();
    residues(68.0, -68.0);
    enable();
    repeat (30) @(posedge clk);
    #3;
    check(fail_count != 6'd0, "no_failures_before_break");
    if (by_reset) begin
      rst_n = 1'b0;
      #0.5 idle_outputs("in_reset");
      repeat (2) @(posedge clk);
      #0.5 idle_outputs("in_reset");
      #1 rst_n = 1'b1;
      residues(3.0, -3.0);
      window.clear();
      // test_en stayed high, so the run starts again at once
      begin
        int injections, counted;
        injections = 0;
        counted = -1;
        while (test_done !== 1'b1 && counted < RUN_CYCLES + 10) begin
          @(posedge clk);
          #2;
          counted++;
          check(known({tinj_q, tpol_q, test_done, test_pass, fail_count}), "unknown_output");
          if (tinj_q === 1'b1) injections++;
        end
        check(counted == RUN_CYCLES, $sformatf("done_after_%0d_cycles", counted));
        check(injections == INJECTIONS, $sformatf("%0d_injections", injections));
        check(window.unzeroed == 0, "injection_before_zero");
        check(test_pass === 1'b1 && fail_count == 6'd0, "old_count_kept");
      end
      test_en = 1'b0;
      @(posedge clk);
      #2 idle_outputs("after_test_en_low");
    end else begin
      test_en = 1'b0;
      @(posedge clk);
      #2 idle_outputs("after_test_en_low");
      repeat (3) begin
        @(posedge clk);
        #2 idle_outputs("while_test_en_low");
      end
      residues(3.0, -3.0);
      window.clear();
      run(0, cycles);
      disable_test();
    end
    end_case(name);
  endtask

  initial begin
    residues(0.0, 0.0);
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (2) @(posedge clk);

    simple_case("healthy", 3.0, -4.0, 0);
    simple_case("stuck_side", 68.0, -68.0, INJECTIONS);
    simple_case("high_just_inside", 19.0, -5.0, 0);
    simple_case("high_just_outside", 21.0, -5.0, INJECTIONS / 2);
    simple_case("low_just_inside", 5.0, -19.0, 0);
    simple_case("low_just_outside", 5.0, -21.0, INJECTIONS / 2);
    broken_case("reset_mid_sequence", 1'b1);
    broken_case("test_en_dropped_mid_sequence", 1'b0);

    $display("selftest bench: cases = %0d, failed = %0d", cases, failed_cases);
    $finish;
  end

  initial begin
    #100us;
    $display("selftest bench: time-out");
    $fatal(1);
  end

endmodule
