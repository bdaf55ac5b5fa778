// ---------------------------------------------------------------------------
// step_tb.sv    model steps and trips for the model tests
// ---------------------------------------------------------------------------
// +step=V steps INP from 50 mV below the trip to V above it at 1 us and
// prints the delay. With +pulse=NS the input returns below the trip after
// NS, and the output edges are counted. The trips at codes 16, 32 and 48
// are printed first.

`timescale 1ns / 1ps

module step_tb;

  real        inp = 0.50, inn = 0.55, ref_v = 0.55, vdd = 1.2, temp = 27.0;
  logic       test = 1'b0;
  logic [5:0] trim = 6'd32;
  logic [1:0] hyst = 2'b00;
  logic       en   = 1'b1;
  logic       out;
  real        overdrive, trip, changed_at, pulse;
  int         edges = 0;

  riobulkcomp_model model (.*);

  always @(out) begin
    changed_at = $realtime;
    if ($realtime > 500.0) edges++;
  end

  initial begin
    if (!$value$plusargs("step=%f", overdrive)) $fatal(1, "no +step");
    #1;
    $display("trip_16_v = %g", model.trip_v(6'd16, 1'b0, 1.2, 27.0));
    $display("trip_32_v = %g", model.trip_v(6'd32, 1'b0, 1.2, 27.0));
    $display("trip_48_v = %g", model.trip_v(6'd48, 1'b0, 1.2, 27.0));
    trip = model.trip_v(6'd32, 1'b0, 1.2, 27.0);
    inp  = inn + trip - 0.05;
    #999;
    $display("out_before = %0d", out);
    inp = inn + trip + overdrive;
    if ($value$plusargs("pulse=%f", pulse)) begin
      #(pulse);
      inp = inn + trip - 0.05;
      #500;
      $display("edges = %0d", edges);
      $finish;
    end
    #500;
    $display("out_after = %0d", out);
    $display("delay_ns = %.4f", changed_at - 1000.0);
    $finish;
  end

endmodule
