module elerin_selftest (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_en,
  input  logic       win_hi,
  input  logic       win_lo,
  output logic       tinj,
  output logic       tpol,
  output logic       test_done,
  output logic       test_pass,
  output logic [5:0] fail_count
);

  // cycle 0 zeroes the window, cycles 1 to 64 alternate inject and read
  localparam int LAST = 64;

  logic       running;
  logic [6:0] cycle;
  logic       outside;
  logic [6:0] next;
  logic       judged;

  // the latches hold the inject cycle's decision through phase 1 of the next cycle and are
  // reset in its phase 2, so the window is read at the falling edge
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      outside <= 1'b0;
    else
      outside <= win_hi | win_lo;

  assign next   = cycle + 7'd1;
  assign judged = running && cycle != 7'd0 && !cycle[0] && outside;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running    <= 1'b0;
      cycle      <= '0;
      tinj       <= 1'b0;
      tpol       <= 1'b0;
      test_done  <= 1'b0;
      test_pass  <= 1'b0;
      fail_count <= '0;
    end else if (!test_en) begin
      running    <= 1'b0;
      cycle      <= '0;
      tinj       <= 1'b0;
      tpol       <= 1'b0;
      test_done  <= 1'b0;
      test_pass  <= 1'b0;
      fail_count <= '0;
    end else if (!running && !test_done) begin
      running <= 1'b1;
      cycle   <= '0;
    end else if (running) begin
      fail_count <= fail_count + 6'(judged);
      if (cycle == 7'(LAST)) begin
        running   <= 1'b0;
        tinj      <= 1'b0;
        test_done <= 1'b1;
        test_pass <= fail_count == '0 && !judged;
      end else begin
        cycle <= next;
        tinj  <= next[0];
        tpol  <= next[1];
      end
    end

endmodule
