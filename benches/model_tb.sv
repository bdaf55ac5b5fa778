// ---------------------------------------------------------------------------
// model_tb.sv    delay and trim yield runs of the comparator model
// ---------------------------------------------------------------------------
// +mode=delay runs the steps of model_delay.sp around +trip (V, source above
// the common mode). +mode=yield draws +parts offsets with +seed, as a pair
// share and a load share, trims each with the controller at 27 C and 1.2 V,
// and carries it over the supply and temperature grid. +vdd and +temp set
// the corner for the delay run.

`timescale 1ns / 1ps

module model_tb;

  localparam real Common    = 0.55;
  localparam real Far       = 0.1;
  localparam real Start     = 50.0;    // ns before the first edge
  localparam real Window    = 150.0;   // ns at each overdrive
  localparam real Hold      = 100.0;   // ns at 100 mV from the trip
  localparam real Edge      = 1.0;     // ns
  localparam real Limit     = 6.0e-3;  // V, trimmed offset
  localparam real HalfClock = 250.0;   // ns, 2 MHz

  real        inp, inn, ref_v, vdd, temp;
  logic       test;
  logic [5:0] trim;
  logic       out;

  logic       clk, rst_n, done;
  logic [5:0] code, search_trim;
  logic       use_controller;

  riobulkcomp_model model (
    .inp(inp), .inn(inn), .ref_v(ref_v), .vdd(vdd), .temp(temp),
    .test(test), .trim(trim), .hyst(2'b00), .en(1'b1), .out(out)
  );

  trim_controller controller (
    .clk(clk), .rst_n(rst_n), .test(test), .en(1'b1), .comp_out(out), .fuse(code),
    .trim(search_trim), .code(), .done(done)
  );

  assign trim = use_controller ? search_trim : 6'd32;
  assign code = controller.code;

  initial clk = 1'b0;
  always #(HalfClock) clk = ~clk;

  // -------------------------------------------------------------------------
  // Delay
  // -------------------------------------------------------------------------

  real  trip, cross_at;
  real  out_changed_at;
  always @(out) out_changed_at = $realtime;

  // Ramp the source from its value to target in ten steps over 1 ns, and
  // note when it crosses the trip.
  task automatic ramp(input real target);
    real start;
    start = inp;
    cross_at = $realtime + Edge * (Common + trip - start) / (target - start);
    for (int k = 1; k <= 10; k++) begin
      #(Edge / 10.0);
      inp = start + (target - start) * k / 10.0;
    end
  endtask

  task automatic step_edge(input real target, input logic rising, input int millivolts);
    logic previous;
    real  started;
    previous = out;
    ramp(target);
    started = cross_at;
    #(Window - Edge);
    if (previous == rising || out != rising || out_changed_at < started) begin
      $display("model: no %s edge at %0d mV", rising ? "rising" : "falling", millivolts);
    end else begin
      $display("model_%s_%0dmv_ns = %.4f", rising ? "rise" : "fall", millivolts,
               out_changed_at - started);
    end
  endtask

  task automatic run_delay();
    int overdrives [5];
    overdrives[0] = 2;
    overdrives[1] = 5;
    overdrives[2] = 10;
    overdrives[3] = 20;
    overdrives[4] = 50;
    use_controller = 1'b0;
    test = 1'b0;
    inp  = Common + trip - Far;
    #(Start);
    foreach (overdrives[k]) begin
      step_edge(Common + trip + overdrives[k] * 1.0e-3, 1'b1, overdrives[k]);
      ramp(Common + trip + Far);
      #(Hold - Edge);
      step_edge(Common + trip - overdrives[k] * 1.0e-3, 1'b0, overdrives[k]);
      ramp(Common + trip - Far);
      #(Hold - Edge);
    end
  endtask

  // -------------------------------------------------------------------------
  // Trim yield
  // -------------------------------------------------------------------------

  task automatic run_yield(input int parts, input int seed);
    real supplies [3];
    real celsius [3];
    real pair_sigma, load_sigma, pair, load, offset, trimmed, worst, part_worst;
    real sum, square, spread;
    int  passed;
    supplies[0] = 1.0;
    supplies[1] = 1.2;
    supplies[2] = 1.32;
    celsius[0]  = -40.0;
    celsius[1]  = 27.0;
    celsius[2]  = 105.0;

    use_controller = 1'b1;
    pair_sigma = model.pair_sigma_v();
    load_sigma = model.load_sigma_v();
    passed = 0;
    worst  = 0.0;
    sum    = 0.0;
    square = 0.0;
    $display("pair_sigma_mv = %.4f", pair_sigma * 1.0e3);
    $display("load_sigma_mv = %.4f", load_sigma * 1.0e3);
    $display("offset_sigma_mv = %.4f", model.offset_sigma_v() * 1.0e3);
    foreach (supplies[i]) begin
      foreach (celsius[j]) begin
        $display("grid %.2f V %.0f C weight_scale %.4f load_scale %.4f", supplies[i], celsius[j],
                 model.grid_lookup(model.WeightScale, supplies[i], celsius[j]),
                 model.grid_lookup(model.LoadScale, supplies[i], celsius[j]));
      end
    end

    for (int part = 0; part < parts; part++) begin
      pair = $dist_normal(seed, 0, $rtoi(pair_sigma * 1.0e7)) * 1.0e-7;
      load = $dist_normal(seed, 0, $rtoi(load_sigma * 1.0e7)) * 1.0e-7;
      offset = pair + load;
      sum    += offset;
      square += offset * offset;
      model.offset_pair_v = pair;
      model.offset_load_v = load;

      // search at 27 C and 1.2 V
      test  = 1'b0;
      rst_n = 1'b0;
      #(3.3 * HalfClock);
      rst_n = 1'b1;
      #(4.0 * HalfClock);
      test = 1'b1;
      fork : search
        wait (done);
        #(60_000.0) $display("model: search of part %0d did not finish", part);
      join_any
      disable search;
      if (!done) $fatal(1, "model: search of part %0d did not finish", part);
      test = 1'b0;
      #(2.0 * HalfClock);

      // trimmed trip over the grid
      part_worst = 0.0;
      foreach (supplies[i]) begin
        foreach (celsius[j]) begin
          trimmed = model.trip_v(code, 1'b0, supplies[i], celsius[j]);
          if (trimmed < 0.0) trimmed = -trimmed;
          if (trimmed > part_worst) part_worst = trimmed;
        end
      end
      if (part_worst <= Limit) passed++;
      if (part_worst > worst) worst = part_worst;
      $display("part %0d pair_mv %.4f load_mv %.4f code %0d trimmed_mv %.4f", part, pair * 1.0e3,
               load * 1.0e3, code, part_worst * 1.0e3);
    end

    // spread of the drawn offsets about their mean
    spread = (parts > 1) ? (square - sum * sum / parts) / (parts - 1) : 0.0;
    $display("untrimmed_sigma_mv = %.4f", $sqrt((spread > 0.0) ? spread : 0.0) * 1.0e3);
    $display("trim_worst_mv = %.4f", worst * 1.0e3);
    $display("trim_yield_pct = %.2f", 100.0 * passed / parts);
  endtask

  // -------------------------------------------------------------------------
  // Start
  // -------------------------------------------------------------------------

  initial begin
    string mode;
    int    parts, seed;
    real   corner_vdd, corner_temp;

    inn   = Common;
    ref_v = Common;
    inp   = Common;
    rst_n = 1'b0;
    test  = 1'b0;
    use_controller = 1'b0;
    if (!$value$plusargs("vdd=%f", corner_vdd)) corner_vdd = 1.2;
    if (!$value$plusargs("temp=%f", corner_temp)) corner_temp = 27.0;
    if (!$value$plusargs("mode=%s", mode)) mode = "delay";

    if (mode == "delay") begin
      if (!$value$plusargs("trip=%f", trip)) $fatal(1, "model: no +trip");
      vdd  = corner_vdd;
      temp = corner_temp;
      run_delay();
    end else if (mode == "yield") begin
      if (!$value$plusargs("parts=%d", parts)) parts = 200;
      if (!$value$plusargs("seed=%d", seed)) seed = 1;
      vdd  = 1.2;
      temp = 27.0;
      trip = 0.0;
      run_yield(parts, seed);
    end else begin
      $fatal(1, "model: unknown mode %s", mode);
    end
    $finish;
  end

endmodule
