`timescale 1ns / 1ps

module elerin_window_model (
  input  logic clk,
  input  logic test_en,
  input  logic tinj,
  input  logic tpol,
  output logic win_hi,
  output logic win_lo
);

  // residue change left by a positive and a negative step, and the thresholds (mV)
  real residue_positive = 0.0;
  real residue_negative = 0.0;
  real threshold_high = 20.0;
  real threshold_low = -20.0;

  // tinj and tpol may move only this long after a rising edge (ns)
  real settle = 1.0;

  int injections = 0;
  int outside = 0;
  int unzeroed = 0;
  int late_moves = 0;

  realtime last_rise = 0;
  logic enabled = 1'b0;
  logic zeroed = 1'b0;
  logic injected = 1'b0;
  logic polarity = 1'b0;
  real change;

  initial begin
    win_hi = 1'b0;
    win_lo = 1'b0;
  end

  function automatic void clear();
    injections = 0;
    outside = 0;
    unzeroed = 0;
    late_moves = 0;
  endfunction

  always @(tinj or tpol)
    if ($realtime - last_rise > settle && $realtime > 0)
      late_moves++;

  // Ct samples a rail in phase 1, latches reset in phase 2
  always @(negedge clk) begin
    injected = test_en && tinj === 1'b1;
    polarity = tpol === 1'b1;
    #0.3 {win_hi, win_lo} = 2'b00;
  end

  // compare just after the rising edge, hold through the next phase 1
  always @(posedge clk) begin
    last_rise = $realtime;
    if (!enabled || !test_en) begin
      zeroed = 1'b0;
    end else if (!injected) begin
      zeroed = 1'b1;
    end else begin
      injections++;
      change = polarity ? residue_positive : residue_negative;
      if (!zeroed) begin
        // an unzeroed window judges the trip-point mismatch of the sides
        unzeroed++;
        change = threshold_high + 10.0;
      end
      if (change > threshold_high || change < threshold_low)
        outside++;
      #0.4 begin
        win_hi = change > threshold_high;
        win_lo = change < threshold_low;
      end
    end
    enabled = test_en;
  end

endmodule
