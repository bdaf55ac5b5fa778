// ---------------------------------------------------------------------------
// hysteresis_tb.sv    rising and falling trips of the model
// ---------------------------------------------------------------------------
// INP is walked up and then down in 0.1 mV steps about INN, for each HYST
// setting with TEST low, and for HYST 11 with TEST high. The input at which
// OUT changes is printed for each direction.

`timescale 1ns / 1ps

module hysteresis_tb;

  localparam real Common = 0.55;
  localparam real Reach  = 15.0e-3;
  localparam real Step   = 0.1e-3;
  localparam real Dwell  = 200.0;   // ns at each step

  real        inp = 0.55, inn = 0.55, ref_v = 0.55, vdd = 1.2, temp = 27.0;
  logic       test = 1'b0;
  logic [5:0] trim = 6'd32;
  logic [1:0] hyst = 2'b00;
  logic       en   = 1'b1;
  logic       out;

  riobulkcomp_model model (.*);

  // Walk the input from start towards stop until OUT reaches level, and
  // return the input there, relative to INN.
  task automatic walk(input real start, input real stop, input logic level, output real trip);
    real direction;
    direction = (stop > start) ? 1.0 : -1.0;
    trip = 1.0;
    for (real value = start; direction * (stop - value) >= 0.0; value += direction * Step) begin
      inp = Common + value;
      #(Dwell);
      if (out === level) begin
        trip = value;
        return;
      end
    end
  endtask

  task automatic trips(input string name);
    real rise, fall;
    inp = Common - Reach;
    #(Dwell);
    walk(-Reach, Reach, 1'b1, rise);
    walk(Reach, -Reach, 1'b0, fall);
    $display("%s_rise_v = %.6e", name, rise);
    $display("%s_fall_v = %.6e", name, fall);
  endtask

  initial begin
    #1;
    for (int setting = 0; setting < 4; setting++) begin
      hyst = setting[1:0];
      $display("width_%0d_v = %.6e", setting, model.hysteresis_v(hyst, 1'b0, 1.2, 27.0));
      trips($sformatf("setting%0d", setting));
    end
    test = 1'b1;
    $display("width_test_v = %.6e", model.hysteresis_v(hyst, 1'b1, 1.2, 27.0));
    trips("test");
    $finish;
  end

endmodule
