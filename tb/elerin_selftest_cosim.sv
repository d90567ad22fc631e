`timescale 1ps / 1ps

// ngspice's d_cosim maps the first node of each bracket to the vector's top bit, and
// Icarus takes its time unit from this file, which must be compiled first
module elerin_selftest_cosim (
  input  logic [4:0] in,
  output logic [9:0] out
);

  logic       clk, rst_n, test_en, win_hi, win_lo;
  logic       tinj, tpol, test_done, test_pass;
  logic [5:0] fail_count;

  assign {clk, rst_n, test_en, win_hi, win_lo} = in;
  assign out = {tinj, tpol, test_done, test_pass, fail_count};

  elerin_selftest selftest (.*);

endmodule
