`timescale 1ns / 1ps

module elerin_selftest_reset_tb;

  localparam real PERIOD = 10.0;

  logic clk = 1'b0;
  logic run_clock = 1'b0;
  logic rst_n = 1'b1;
  logic test_en = 1'b0;
  logic win_hi = 1'bx;
  logic win_lo = 1'bx;
  logic tinj, tpol, test_done, test_pass;
  logic [5:0] fail_count;

  int checks = 0;
  int failed = 0;
  int seed = 17;

  always #(PERIOD / 2) if (run_clock) clk = ~clk;

  elerin_selftest dut (.*);

  // Icarus misreads $isunknown of a concatenation, so unknown bits are found by reduction
  task automatic check_known(string when);
    checks++;
    if ((^{tinj, tpol, test_done, test_pass, fail_count}) === 1'bx) begin
      failed++;
      $display("reset test: unknown output %s at %0t: tinj=%b tpol=%b test_done=%b test_pass=%b fail_count=%b",
               when, $time, tinj, tpol, test_done, test_pass, fail_count);
    end
  endtask

  task automatic check_idle(string when);
    checks++;
    if ({tinj, tpol, test_done, test_pass, fail_count} !== 10'b0) begin
      failed++;
      $display("reset test: outputs not idle %s at %0t", when, $time);
    end
  endtask

  bit checking = 1'b0;

  // every output is checked half a phase after each clock edge
  always @(clk) if (run_clock && rst_n === 1'b0 || checking) #2.5 check_known("after a clock edge");

  initial begin
    // reset with the clock stopped, then with it running
    #3 rst_n = 1'b0;
    #1 check_known("in reset, clock stopped");
    check_idle("in reset, clock stopped");
    run_clock = 1'b1;
    repeat (3) @(posedge clk);
    #1 check_idle("in reset, clock running");

    // idle with the window's outputs unknown, as they are while it is off
    #2 rst_n = 1'b1;
    checking = 1'b1;
    repeat (5) @(posedge clk);
    #1 check_idle("idle after reset");

    // a whole run with random decisions, then idle again
    win_hi = 1'b0;
    win_lo = 1'b0;
    #1 test_en = 1'b1;
    repeat (80) begin
      @(negedge clk);
      #4 {win_hi, win_lo} = 2'($urandom(seed)) & 2'($urandom(seed));
      @(posedge clk);
      #0.5 {win_hi, win_lo} = 2'b00;
    end
    checks++;
    if (test_done !== 1'b1) begin
      failed++;
      $display("reset test: no test_done after 80 cycles");
    end
    #1 test_en = 1'b0;
    {win_hi, win_lo} = 2'bxx;
    repeat (3) @(posedge clk);
    #1 check_idle("after test_en low");

    // reset again in the middle of a run
    {win_hi, win_lo} = 2'b01;
    test_en = 1'b1;
    repeat (20) @(posedge clk);
    #3 rst_n = 1'b0;
    #1 check_idle("reset in a run");
    test_en = 1'b0;
    #3 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1 check_idle("idle after the second reset");

    checking = 1'b0;
    $display("reset test: checks = %0d, failed = %0d", checks, failed);
    $finish;
  end

endmodule
