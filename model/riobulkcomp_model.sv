// ---------------------------------------------------------------------------
// riobulkcomp_model.sv    real-number model of the comparator
// ---------------------------------------------------------------------------
// The parameters are read at time 0 from the "name value" file named by the
// plusarg +model_params=PATH, or else by PARAMS. With neither, the typical
// values below are used. A file must hold every parameter, and an unknown
// name or a line that does not parse stops the simulation.
//
// inp and inn are taken as sources that drive the wells through
// source_resistance_ohm (10 kOhm, as in the benches). A file that sets it to
// 0 drives the wells directly. The offset of the part may be written by a
// testbench at any time, as the pair's share (offset_pair_v) and the share
// of the loads and mirrors (offset_load_v), or as a total (offset_v), which
// is split between them in proportion to their variances. Each is taken at
// 27 C and 1.2 V. trip_v() may be called to read the trimmed trip at another
// supply and temperature, and hysteresis_v() the width about it.
//
// A part whose EN is already high when the operating point is set at time 0
// starts awake. Every later rise of EN holds OUT low for enable_wake_s.

`timescale 1ns / 1ps

module riobulkcomp_model #(parameter string PARAMS = "") (
  input  real        inp,    // V, well of M1
  input  real        inn,    // V, well of M2
  input  real        ref_v,  // V, test reference
  input  real        vdd,    // V
  input  real        temp,   // C
  input  logic       test,   // 1 isolates the pins, shorts the wells to ref_v and adds the test unit
  input  logic [5:0] trim,   // trim code from the controller
  input  logic [1:0] hyst,   // hysteresis setting, 00 none
  input  logic       en,     // 0 holds OUT low
  output logic       out     // comparator output
);

  // -------------------------------------------------------------------------
  // Parameters
  // -------------------------------------------------------------------------
  // The defaults are typical figures of the model bench (tt, 1.2 V, 27 C).

  localparam int TableSize = 64;

  // Input. The well charges through the source and the series switch. The
  // switch resistance and the pair's bulk capacitance both move with the
  // input, so the capacitance that gives the measured time constant with
  // source_resistance_ohm is tabulated against the well difference.
  real source_resistance_ohm  = 10.0e3;
  real well_table_first_v     = -0.15;
  real well_table_step_v      = 0.025;
  int  well_table_points      = 13;
  real well_capacitance_f [TableSize];

  // preamp
  real preamp_gain_s          = 56.6e-6;
  real preamp_source_limit_a  = 25.5e-6;
  real preamp_sink_limit_a    = 29.4e-6;
  real preamp_zero_s          = 7.68e-9;
  real preamp_pole_s          = 3.28e-9;
  real preamp_lag_s           = 3.28e-9;

  // outa current against outa - g78, input at the trip
  real outa_table_first_v     = -0.5;
  real outa_table_step_v      = 0.025;
  int  outa_table_points      = 41;
  real outa_current_a [TableSize];

  // stage 2 current into out2 against outa - g78 and out2
  real stage2_table_first_v   = -0.5;
  real stage2_table_step_v    = 0.025;
  int  stage2_table_points    = 41;
  real stage2_out_first_v     = 0.0;
  real stage2_out_step_v      = 0.05;
  int  stage2_out_points      = 25;
  real stage2_current_a [TableSize][TableSize];

  // Capacitances of outa and out2 against out2, on the out2 grid of stage 2.
  // M9 couples the two nodes unequally. Its drain charge follows outa
  // (forward), but outa sees out2 only once M9 leaves saturation (reverse).
  real outa_capacitance_f    [TableSize];
  real forward_capacitance_f [TableSize];
  real reverse_capacitance_f [TableSize];
  real out2_capacitance_f    [TableSize];

  // buffer input node x: current into x against x (outer) and out2 (inner),
  // capacitance against x, and the delay from x through mid-rail to OUT
  real buffer_node_step_v     = 0.05;
  int  buffer_node_points     = 25;
  real buffer_out2_step_v     = 0.025;
  int  buffer_out2_points     = 49;
  real buffer_current_a [TableSize][TableSize];
  real buffer_capacitance_f [TableSize];
  real buffer_rise_s          = 1.9e-9;
  real buffer_fall_s          = 1.2e-9;

  // out2 levels at which the buffer flips in a slow sweep, rising and falling
  real buffer_up_v            = 0.6;
  real buffer_down_v          = 0.6;

  // share of the pins' difference left between the wells in test mode
  real test_feedthrough       = 0.0;

  // trip at code 32, test low, 27 C and 1.2 V, and the trim weights
  real trip_mid_v             = -2.43e-3;
  real weight_v [6];
  real weight_test_v          = 1.08e-3;

  // trip shift at code 32 and weight scale over supply and temperature
  real grid_vdd [3];
  real grid_temp [3];
  real trip_shift_v [3][3];
  real weight_scale [3][3];

  // width between the rising and the falling trip at HYST 01, 10 and 11,
  // at 27 C and 1.2 V. The model bench writes the nominal widths scaled by
  // the corner's trim step until block runs measure them.
  real hyst_width_v [1:3];

  // OUT held low after EN rises
  real enable_wake_s          = 3.0e-6;

  // supply edge, input referred
  real ripple_step_v_per_v    = 41.0e-3;
  real ripple_decay_s         = 2.75e-9;

  // mismatch referral, and the well transconductance and mirror gm over
  // supply and temperature
  real pair_gm_over_gmb       = 5.34;
  real well_gain_s [3][3];
  real nmos_gm_s [3][3];
  real pmos_gm_s [3][3];

  // integration
  real time_step_s            = 0.05e-9;

  // part offset at 27 C and 1.2 V, written by a testbench
  real offset_pair_v          = 0.0;
  real offset_load_v          = 0.0;
  real offset_v               = 0.0;

  // -------------------------------------------------------------------------
  // Device areas and mismatch coefficients
  // -------------------------------------------------------------------------

  localparam real PmosMismatchVum = 2.2e-3;
  localparam real NmosMismatchVum = 3.9e-3;
  localparam real PairAreaUm2     = 12.8;   // M1, M2
  localparam real LoadAreaUm2     = 4.0;    // M3, M4
  localparam real NmosMirrorUm2   = 8.0;    // M5, M6
  localparam real PmosMirrorUm2   = 8.0;    // M7, M8

  // Input-referred sigmas of the untrimmed offset. The pair's threshold
  // difference reaches the input through gm/gmb, as the trim correction
  // does, so its share drifts with the trim weight. The loads and mirrors
  // change the current into outa by gm times their threshold difference,
  // which reaches the input divided by the well transconductance, so their
  // share drifts with gm/gmb of those devices at each grid point.
  function real pair_sigma_v();
    return pair_gm_over_gmb * PmosMismatchVum / $sqrt(PairAreaUm2) * $sqrt(2.0);
  endfunction

  function real load_sigma_at(input int i, input int j);
    real load, mirror_n, mirror_p, current;
    load     = NmosMismatchVum / $sqrt(LoadAreaUm2);
    mirror_n = NmosMismatchVum / $sqrt(NmosMirrorUm2);
    mirror_p = PmosMismatchVum / $sqrt(PmosMirrorUm2);
    current  = nmos_gm_s[i][j] ** 2 * 2.0 * (load ** 2 + mirror_n ** 2)
             + pmos_gm_s[i][j] ** 2 * 2.0 * mirror_p ** 2;
    return $sqrt(current) / well_gain_s[i][j];
  endfunction

  // at 27 C and 1.2 V
  function real load_sigma_v();
    return load_sigma_at(1, 1);
  endfunction

  function real offset_sigma_v();
    return $sqrt(pair_sigma_v() ** 2 + load_sigma_v() ** 2);
  endfunction

  // -------------------------------------------------------------------------
  // Trip point
  // -------------------------------------------------------------------------

  // Grids: the trip shift at code 32 (0), the weight scale (1) and the
  // scale of the loads' share (2).
  localparam int TripShift   = 0;
  localparam int WeightScale = 1;
  localparam int LoadScale   = 2;

  function real grid_value(input int which, input int i, input int j);
    case (which)
      TripShift:   return trip_shift_v[i][j];
      WeightScale: return weight_scale[i][j];
      default:     return load_sigma_at(i, j) / load_sigma_at(1, 1);
    endcase
  endfunction

  // bilinear in supply and temperature
  function real grid_lookup(input int which, input real supply, input real celsius);
    int  i, j;
    real a, b;
    i = (supply < grid_vdd[1]) ? 0 : 1;
    j = (celsius < grid_temp[1]) ? 0 : 1;
    a = (supply - grid_vdd[i]) / (grid_vdd[i + 1] - grid_vdd[i]);
    b = (celsius - grid_temp[j]) / (grid_temp[j + 1] - grid_temp[j]);
    return grid_value(which, i, j) * (1.0 - a) * (1.0 - b)
         + grid_value(which, i + 1, j) * a * (1.0 - b)
         + grid_value(which, i, j + 1) * (1.0 - a) * b
         + grid_value(which, i + 1, j + 1) * a * b;
  endfunction

  // input-referred trip (INP - INN) at a code, test level, supply and temperature
  function real trip_v(input logic [5:0] code, input logic unit,
                       input real supply, input real celsius);
    real correction, pair, load, pair_part;
    correction = unit ? weight_test_v : 0.0;
    for (int k = 0; k < 6; k++) begin
      if (code[k]) correction += weight_v[k];
    end
    correction -= weight_v[5];
    pair_part = pair_sigma_v() ** 2 / offset_sigma_v() ** 2;
    pair = offset_pair_v + pair_part * offset_v;
    load = offset_load_v + (1.0 - pair_part) * offset_v;
    return trip_mid_v + grid_lookup(TripShift, supply, celsius)
         + grid_lookup(WeightScale, supply, celsius) * (correction + pair)
         + grid_lookup(LoadScale, supply, celsius) * load;
  endfunction

  // Width between the rising and the falling trip. The hysteresis units are
  // of the trim DAC's kind, so the width follows the weight scale over
  // supply and temperature. TEST high removes it.
  function real hysteresis_v(input logic [1:0] setting, input logic unit,
                             input real supply, input real celsius);
    if (unit !== 1'b0 || setting == 2'b00 || ^setting === 1'bx) return 0.0;
    return hyst_width_v[setting] * grid_lookup(WeightScale, supply, celsius);
  endfunction

  // -------------------------------------------------------------------------
  // Tables
  // -------------------------------------------------------------------------

  // grid index of a table lookup, held beyond both ends
  function real held_index(input real index, input int points);
    return (index < 0.0) ? 0.0 : (index > points - 1.001) ? points - 1.001 : index;
  endfunction

  // held beyond both ends
  function real well_capacitance(input real difference);
    real a;
    int  k;
    a = (difference - well_table_first_v) / well_table_step_v;
    a = held_index(a, well_table_points);
    k = $rtoi(a);
    a = a - k;
    return well_capacitance_f[k] * (1.0 - a) + well_capacitance_f[k + 1] * a;
  endfunction

  // Linear between points and beyond both ends, where the clamps conduct.
  function real outa_current(input real swing);
    real position, share;
    int  k;
    position = (swing - outa_table_first_v) / outa_table_step_v;
    k = (position < 0.0) ? 0 : (position > outa_table_points - 2) ? outa_table_points - 2
                                                                    : $rtoi(position);
    share = position - k;
    return outa_current_a[k] * (1.0 - share) + outa_current_a[k + 1] * share;
  endfunction

  function real stage2_current(input real swing, input real level);
    real a, b;
    int  i, j;
    a = (swing - stage2_table_first_v) / stage2_table_step_v;
    b = (level - stage2_out_first_v) / stage2_out_step_v;
    a = held_index(a, stage2_table_points);
    b = held_index(b, stage2_out_points);
    i = $rtoi(a);
    j = $rtoi(b);
    a = a - i;
    b = b - j;
    return stage2_current_a[j][i] * (1.0 - a) * (1.0 - b)
         + stage2_current_a[j][i + 1] * a * (1.0 - b)
         + stage2_current_a[j + 1][i] * (1.0 - a) * b
         + stage2_current_a[j + 1][i + 1] * a * b;
  endfunction

  // Capacitances on the out2 grid, held beyond both ends: outa (0), forward
  // (1), reverse (2) and out2 (3).
  localparam int OutaCap    = 0;
  localparam int ForwardCap = 1;
  localparam int ReverseCap = 2;
  localparam int Out2Cap    = 3;

  function real capacitance_entry(input int which, input int j);
    case (which)
      OutaCap:    return outa_capacitance_f[j];
      ForwardCap: return forward_capacitance_f[j];
      ReverseCap: return reverse_capacitance_f[j];
      default:    return out2_capacitance_f[j];
    endcase
  endfunction

  function real capacitance(input int which, input real level);
    real b;
    int  j;
    b = (level - stage2_out_first_v) / stage2_out_step_v;
    b = held_index(b, stage2_out_points);
    j = $rtoi(b);
    b = b - j;
    return capacitance_entry(which, j) * (1.0 - b) + capacitance_entry(which, j + 1) * b;
  endfunction

  function real buffer_current(input real out2, input real x);
    real a, b;
    int  i, j;
    a = out2 / buffer_out2_step_v;
    b = x / buffer_node_step_v;
    a = held_index(a, buffer_out2_points);
    b = held_index(b, buffer_node_points);
    i = $rtoi(a);
    j = $rtoi(b);
    a = a - i;
    b = b - j;
    return buffer_current_a[j][i] * (1.0 - a) * (1.0 - b)
         + buffer_current_a[j][i + 1] * a * (1.0 - b)
         + buffer_current_a[j + 1][i] * (1.0 - a) * b
         + buffer_current_a[j + 1][i + 1] * a * b;
  endfunction

  function real buffer_capacitance(input real x);
    real b;
    int  j;
    b = x / buffer_node_step_v;
    b = held_index(b, buffer_node_points);
    j = $rtoi(b);
    b = b - j;
    return buffer_capacitance_f[j] * (1.0 - b) + buffer_capacitance_f[j + 1] * b;
  endfunction

  // Typical tables for a run without a file: a 137 kOhm output resistance
  // with NMOS clamps beyond 0.2 V, stage 2 as a 32 uS device into a 3.5 uA
  // sink with 1.1 uS of output conductance, and a buffer whose 1 uA pull-up
  // on x meets a pull-down that doubles every 40 mV of out2 and is 1 uA at
  // 0.6 V.
  task typical_tables();
    real swing, level, drive, x;
    for (int k = 0; k < well_table_points; k++) well_capacitance_f[k] = 127.0e-15;
    for (int k = 0; k < outa_table_points; k++) begin
      swing = outa_table_first_v + k * outa_table_step_v + 0.0106;
      outa_current_a[k] = -swing / 137.0e3
                        - 1.0e-6 * ($exp((swing - 0.2) / 0.03) - $exp((-swing - 0.2) / 0.03));
    end
    for (int j = 0; j < stage2_out_points; j++) begin
      level = stage2_out_first_v + j * stage2_out_step_v;
      for (int k = 0; k < stage2_table_points; k++) begin
        swing = stage2_table_first_v + k * stage2_table_step_v + 0.0106;
        drive = 3.5e-6 * $exp(-swing / 0.11) * (1.0 - $exp(-(1.2 - level) / 0.05));
        stage2_current_a[j][k] = drive - 3.5e-6 * (1.0 - $exp(-level / 0.05))
                               - 1.1e-6 * (level - 0.6);
      end
      outa_capacitance_f[j]    = 79.0e-15;
      forward_capacitance_f[j] = 5.4e-15;
      reverse_capacitance_f[j] = 0.8e-15;
      out2_capacitance_f[j]    = 14.0e-15;
    end
    for (int j = 0; j < buffer_node_points; j++) begin
      x = j * buffer_node_step_v;
      buffer_capacitance_f[j] = 4.0e-15;
      for (int k = 0; k < buffer_out2_points; k++) begin
        level = k * buffer_out2_step_v;
        buffer_current_a[j][k] = 1.0e-6 * (1.0 - $exp(-(1.2 - x) / 0.05))
                               - 1.0e-6 * $pow(2.0, (level - 0.6) / 0.04) * (1.0 - $exp(-x / 0.05));
      end
    end
  endtask

  // Typical weights and hysteresis widths, and a trip and offset shares that
  // do not move with supply or temperature.
  task typical_grids();
    weight_v[0] = -2.21e-3;
    weight_v[1] = -4.42e-3;
    weight_v[2] = -8.84e-3;
    weight_v[3] = -17.64e-3;
    weight_v[4] = -35.15e-3;
    weight_v[5] = -69.77e-3;
    hyst_width_v[1] = 5.0e-3;
    hyst_width_v[2] = 10.0e-3;
    hyst_width_v[3] = 20.0e-3;
    grid_vdd[0]  = 1.0;
    grid_vdd[1]  = 1.2;
    grid_vdd[2]  = 1.32;
    grid_temp[0] = -40.0;
    grid_temp[1] = 27.0;
    grid_temp[2] = 105.0;
    for (int i = 0; i < 3; i++) begin
      for (int j = 0; j < 3; j++) begin
        trip_shift_v[i][j] = 0.0;
        weight_scale[i][j] = 1.0;
        well_gain_s[i][j]  = 56.6e-6;
        nmos_gm_s[i][j]    = 214.0e-6;
        pmos_gm_s[i][j]    = 124.0e-6;
      end
    end
  endtask

  // -------------------------------------------------------------------------
  // Parameter file
  // -------------------------------------------------------------------------

  // Grid entries such as weight_scale_1v0_m40c or nmos_gm_1v32_105c_s are
  // matched piece by piece, because Icarus fails on names built by
  // concatenation and on arrays of strings.
  function automatic int supply_index(input string text);
    if (text == "1v0") return 0;
    if (text == "1v2") return 1;
    if (text == "1v32") return 2;
    return -1;
  endfunction

  function automatic int temp_index(input string text);
    if (text == "m40c") return 0;
    if (text == "27c") return 1;
    if (text == "105c") return 2;
    return -1;
  endfunction

  task automatic grid_point(input string name, input string prefix, input string suffix,
                            output bit found, output int i, output int j);
    string point;
    int    length, split;
    found  = 1'b0;
    i      = -1;
    j      = -1;
    length = name.len() - prefix.len() - suffix.len();
    if (length < 3 || name.substr(0, prefix.len() - 1) != prefix) return;
    if (suffix.len() > 0 && name.substr(name.len() - suffix.len(), name.len() - 1) != suffix) return;
    point = name.substr(prefix.len(), prefix.len() + length - 1);
    split = -1;
    for (int k = 0; k < point.len(); k++) begin
      if (split < 0 && point[k] == "_") split = k;
    end
    if (split < 1 || split > point.len() - 2) return;
    i = supply_index(point.substr(0, split - 1));
    j = temp_index(point.substr(split + 1, point.len() - 1));
    found = i >= 0 && j >= 0;
  endtask

  task automatic grid_entry(input string name, input real value, output bit hit);
    bit found;
    int i, j;
    hit = 1'b1;
    grid_point(name, "trip_shift_", "_v", found, i, j);
    if (found) begin trip_shift_v[i][j] = value; return; end
    grid_point(name, "weight_scale_", "", found, i, j);
    if (found) begin weight_scale[i][j] = value; return; end
    grid_point(name, "well_gain_", "_s", found, i, j);
    if (found) begin well_gain_s[i][j] = value; return; end
    grid_point(name, "nmos_gm_", "_s", found, i, j);
    if (found) begin nmos_gm_s[i][j] = value; return; end
    grid_point(name, "pmos_gm_", "_s", found, i, j);
    if (found) begin pmos_gm_s[i][j] = value; return; end
    hit = 1'b0;
  endtask

  // Indices of a table entry such as stage2_current_a_3_12. Icarus reads
  // underscores as digit separators in %d, so the digits are taken by hand.
  task automatic table_index(input string name, input string prefix, input int count,
                             output bit found, output int first, output int second);
    int    digits [2];
    int    field;
    byte   letter;
    found  = 1'b0;
    first  = 0;
    second = 0;
    if (name.len() <= prefix.len() || name.substr(0, prefix.len() - 1) != prefix) return;
    digits[0] = -1;
    digits[1] = -1;
    field     = 0;
    for (int k = prefix.len(); k < name.len(); k++) begin
      letter = name[k];
      if (letter == "_" && field == 0 && count == 2 && digits[0] >= 0) begin
        field = 1;
      end else if (letter >= "0" && letter <= "9") begin
        digits[field] = ((digits[field] < 0) ? 0 : 10 * digits[field]) + (letter - "0");
      end else begin
        return;
      end
    end
    if (digits[count - 1] < 0 || digits[0] >= TableSize || digits[count - 1] >= TableSize) return;
    found  = 1'b1;
    first  = (count == 2) ? digits[0] : 0;
    second = digits[count - 1];
  endtask

  task automatic table_entry(input string name, input real value, output bit hit);
    int i, j;
    table_index(name, "well_capacitance_f_", 1, hit, j, i);
    if (hit) begin well_capacitance_f[i] = value; return; end
    table_index(name, "outa_current_a_", 1, hit, j, i);
    if (hit) begin outa_current_a[i] = value; return; end
    table_index(name, "stage2_current_a_", 2, hit, j, i);
    if (hit) begin stage2_current_a[j][i] = value; return; end
    table_index(name, "outa_capacitance_f_", 1, hit, j, i);
    if (hit) begin outa_capacitance_f[i] = value; return; end
    table_index(name, "forward_capacitance_f_", 1, hit, j, i);
    if (hit) begin forward_capacitance_f[i] = value; return; end
    table_index(name, "reverse_capacitance_f_", 1, hit, j, i);
    if (hit) begin reverse_capacitance_f[i] = value; return; end
    table_index(name, "out2_capacitance_f_", 1, hit, j, i);
    if (hit) begin out2_capacitance_f[i] = value; return; end
    table_index(name, "buffer_current_a_", 2, hit, j, i);
    if (hit) begin buffer_current_a[j][i] = value; return; end
    table_index(name, "buffer_capacitance_f_", 1, hit, j, i);
    if (hit) begin buffer_capacitance_f[i] = value; return; end
  endtask

  task automatic read_parameters(input string path);
    int    file, count, found, i, j, line;
    bit    hit;
    string text, name, rest;
    real   value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "riobulkcomp_model: cannot open %s", path);
    found = 0;
    line  = 0;

    while (!$feof(file)) begin
      text = "";
      void'($fgets(text, file));
      line++;
      if (text.len() == 0 || text == "\n") continue;
      count = $sscanf(text, "%s %g %s", name, value, rest);
      if (count != 2) $fatal(1, "riobulkcomp_model: %s line %0d does not parse", path, line);
      found++;

      if (name == "source_resistance_ohm") source_resistance_ohm = value;
      else if (name == "well_table_first_v") well_table_first_v = value;
      else if (name == "well_table_step_v") well_table_step_v = value;
      else if (name == "well_table_points") well_table_points = $rtoi(value);
      else if (name == "preamp_gain_s") preamp_gain_s = value;
      else if (name == "preamp_source_limit_a") preamp_source_limit_a = value;
      else if (name == "preamp_sink_limit_a") preamp_sink_limit_a = value;
      else if (name == "preamp_zero_s") preamp_zero_s = value;
      else if (name == "preamp_pole_s") preamp_pole_s = value;
      else if (name == "preamp_lag_s") preamp_lag_s = value;
      else if (name == "outa_table_first_v") outa_table_first_v = value;
      else if (name == "outa_table_step_v") outa_table_step_v = value;
      else if (name == "outa_table_points") outa_table_points = $rtoi(value);
      else if (name == "stage2_table_first_v") stage2_table_first_v = value;
      else if (name == "stage2_table_step_v") stage2_table_step_v = value;
      else if (name == "stage2_table_points") stage2_table_points = $rtoi(value);
      else if (name == "stage2_out_first_v") stage2_out_first_v = value;
      else if (name == "stage2_out_step_v") stage2_out_step_v = value;
      else if (name == "stage2_out_points") stage2_out_points = $rtoi(value);
      else if (name == "buffer_node_step_v") buffer_node_step_v = value;
      else if (name == "buffer_node_points") buffer_node_points = $rtoi(value);
      else if (name == "buffer_out2_step_v") buffer_out2_step_v = value;
      else if (name == "buffer_out2_points") buffer_out2_points = $rtoi(value);
      else if (name == "buffer_rise_s") buffer_rise_s = value;
      else if (name == "buffer_fall_s") buffer_fall_s = value;
      else if (name == "buffer_up_v") buffer_up_v = value;
      else if (name == "buffer_down_v") buffer_down_v = value;
      else if (name == "test_feedthrough") test_feedthrough = value;
      else if (name == "trip_mid_v") trip_mid_v = value;
      else if (name == "weight_bit0_v") weight_v[0] = value;
      else if (name == "weight_bit1_v") weight_v[1] = value;
      else if (name == "weight_bit2_v") weight_v[2] = value;
      else if (name == "weight_bit3_v") weight_v[3] = value;
      else if (name == "weight_bit4_v") weight_v[4] = value;
      else if (name == "weight_bit5_v") weight_v[5] = value;
      else if (name == "weight_test_v") weight_test_v = value;
      else if (name == "hyst_width_01_v") hyst_width_v[1] = value;
      else if (name == "hyst_width_10_v") hyst_width_v[2] = value;
      else if (name == "hyst_width_11_v") hyst_width_v[3] = value;
      else if (name == "enable_wake_s") enable_wake_s = value;
      else if (name == "ripple_step_v_per_v") ripple_step_v_per_v = value;
      else if (name == "ripple_decay_s") ripple_decay_s = value;
      else if (name == "pair_gm_over_gmb") pair_gm_over_gmb = value;
      else if (name == "time_step_s") time_step_s = value;
      else begin
        table_entry(name, value, hit);
        if (!hit) grid_entry(name, value, hit);
        if (!hit) begin
          $fatal(1, "riobulkcomp_model: %s line %0d has the unknown name %s", path, line, name);
        end
      end
    end
    $fclose(file);

    // every scalar, the tables and the five grids
    count = 44 + well_table_points + outa_table_points + stage2_table_points * stage2_out_points
          + 4 * stage2_out_points + (buffer_out2_points + 1) * buffer_node_points + 45;
    if (found != count) begin
      $fatal(1, "riobulkcomp_model: %s holds %0d values, %0d expected", path, found, count);
    end
    if (outa_table_points < 2 || outa_table_points > TableSize
        || stage2_table_points < 2 || stage2_table_points > TableSize
        || stage2_out_points < 2 || stage2_out_points > TableSize
        || buffer_node_points < 2 || buffer_node_points > TableSize
        || buffer_out2_points < 2 || buffer_out2_points > TableSize
        || well_table_points < 2 || well_table_points > TableSize) begin
      $fatal(1, "riobulkcomp_model: table size out of range in %s", path);
    end
  endtask

  // -------------------------------------------------------------------------
  // State
  // -------------------------------------------------------------------------

  real well;        // differential well voltage, V
  real lead;        // lead-lag state of the preamp, V
  real drive;       // preamp drive after its lag, V
  real swing;       // outa - g78, V
  real level;       // out2, V
  real node;        // buffer input x, V
  real alignment = 0.0; // preamp drive that puts out2 on buffer_down_v, V
  real supply_lp;   // supply seen by the slow nodes, V
  logic decision;   // buffer side, 1 when x is above mid-rail
  logic pending;
  real  pending_at;

  function real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function real source_difference();
    return test ? test_feedthrough * (inp - inn) : inp - inn;
  endfunction

  // The trip and the hysteresis are kept until the code, test, setting,
  // supply, temperature or offset changes, because trip_v() is slow in an
  // event simulator.
  real        trip_now;
  real        width_now;
  logic [5:0] trip_code;
  logic       trip_unit;
  logic [1:0] trip_hyst;
  real        trip_vdd, trip_temp, trip_offset, trip_pair, trip_load;
  bit         trip_known = 1'b0;

  // OUT low raises the rising trip by half the width, OUT high lowers the
  // falling trip by as much.
  function real input_error();
    real hysteresis;
    if (!trip_known || trim !== trip_code || test !== trip_unit || hyst !== trip_hyst
        || vdd != trip_vdd || temp != trip_temp || offset_v != trip_offset
        || offset_pair_v != trip_pair || offset_load_v != trip_load) begin
      trip_code   = trim;
      trip_unit   = test;
      trip_hyst   = hyst;
      trip_vdd    = vdd;
      trip_temp   = temp;
      trip_offset = offset_v;
      trip_pair   = offset_pair_v;
      trip_load   = offset_load_v;
      trip_now    = trip_v(trim, test, vdd, temp);
      width_now   = hysteresis_v(hyst, test, vdd, temp);
      trip_known  = 1'b1;
    end
    hysteresis = (out === 1'b1) ? -0.5 * width_now : 0.5 * width_now;
    return well - (trip_now + hysteresis) + alignment - ripple_step_v_per_v * (vdd - supply_lp);
  endfunction

  // Enable
  logic enabled = 1'b0;
  real  wake_at = 0.0;

  task follow_enable();
    if (en === 1'b1 && !enabled) wake_at = $realtime + enable_wake_s * 1.0e9;
    enabled = (en === 1'b1);
  endtask

  function logic held();
    return !enabled || $realtime < wake_at;
  endfunction

  function logic shown();
    return held() ? 1'b0 : pending;
  endfunction

  function real preamp_current(input real volts);
    real current;
    current = preamp_gain_s * volts;
    if (current > preamp_source_limit_a) current = preamp_source_limit_a;
    if (current < -preamp_sink_limit_a) current = -preamp_sink_limit_a;
    return current;
  endfunction

  // Operating point for the present inputs, by bisection on each node.
  // outa - g78 and out2 where the preamp drives a given current into outa
  function real swing_at(input real drive_v);
    real low, high, middle;
    low  = outa_table_first_v - 1.0;
    high = outa_table_first_v + (outa_table_points - 1) * outa_table_step_v + 1.0;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (preamp_current(drive_v) + outa_current(middle) > 0.0) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  function real level_at(input real swing_v);
    real low, high, middle;
    low  = 0.0;
    high = vdd;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (stage2_current(swing_v, middle) > 0.0) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // The static trip is where out2 falls through buffer_down_v, but the
  // tables put out2 near, not on, that level at zero input error. The drive
  // is therefore offset by the error at which they put it there.
  task align();
    real low, high, middle;
    low  = -50.0e-3;
    high = 50.0e-3;
    repeat (40) begin
      middle = 0.5 * (low + high);
      if (level_at(swing_at(middle)) > buffer_down_v) low = middle;
      else high = middle;
    end
    alignment = 0.5 * (low + high);
  endtask

  // Rest of x on one side of the latch. The table is walked from that
  // side's rail to the first point where the current into x changes sign,
  // and the root is bisected there. With no root on that side, x rests on
  // the other.
  function real node_at(input real out2, input logic side);
    real low, high, middle, top, step_v;
    int  k, points;
    points = buffer_node_points;
    step_v = buffer_node_step_v;
    top    = (points - 1) * step_v;
    for (int pass = 0; pass < 2; pass++) begin
      for (k = 1; k < points; k++) begin
        low  = side ? top - k * step_v : (k - 1) * step_v;
        high = side ? top - (k - 1) * step_v : k * step_v;
        if (side ? buffer_current(out2, low) >= 0.0 : buffer_current(out2, high) <= 0.0) begin
          repeat (40) begin
            middle = 0.5 * (low + high);
            if (buffer_current(out2, middle) > 0.0) low = middle;
            else high = middle;
          end
          return 0.5 * (low + high);
        end
      end
      side = !side;
    end
    return side ? top : 0.0;
  endfunction

  task settle_nodes();
    real error;
    well      = source_difference();
    supply_lp = vdd;
    error     = input_error();
    lead      = error;
    drive     = error;
    swing     = swing_at(drive);
    level     = level_at(swing);
    node      = node_at(level, decision);
  endtask

  task settle();
    enabled  = (en === 1'b1);
    decision = 1'b0;
    settle_nodes();
    decision = level < 0.5 * (buffer_up_v + buffer_down_v);
    node     = node_at(level, decision);
    pending  = decision;
    out      = shown();
  endtask

  // One forward-Euler step. Returns 1 while any node moves faster than
  // 1 mV/ns, or the supply or the preamp drive is still settling.
  function bit step(input real dt);
    real tau, rate_well, rate_lead, error, target, current_a, current_2;
    real c_a, c_2, c_f, c_r, det, rate_swing, rate_level, rate_node, source;

    // The PMOS of the series switch carries most of the current and its
    // source is the higher end, so the constant is read at the higher of
    // the pin and the well.
    source    = source_difference();
    tau       = source_resistance_ohm * well_capacitance((source > well) ? source : well);
    rate_well = (tau > 0.0) ? (source_difference() - well) / tau : 0.0;
    well      = (tau > 0.0) ? well + rate_well * dt : source_difference();
    supply_lp = supply_lp + (vdd - supply_lp) * dt / ripple_decay_s;

    // lead-lag and lag of the preamp
    error     = input_error();
    rate_lead = (error - lead) / preamp_pole_s;
    target    = lead + preamp_zero_s * rate_lead;
    lead      = lead + rate_lead * dt;
    drive     = drive + (target - drive) * dt / preamp_lag_s;

    // outa and out2 through M9:
    //   c_a * d(outa) - c_r * d(out2) = current_a
    //   c_2 * d(out2) - c_f * d(outa) = current_2
    current_a  = preamp_current(drive) + outa_current(swing);
    current_2  = stage2_current(swing, level);
    c_a        = capacitance(OutaCap, level);
    c_f        = capacitance(ForwardCap, level);
    c_r        = capacitance(ReverseCap, level);
    c_2        = capacitance(Out2Cap, level);
    det        = c_a * c_2 - c_r * c_f;
    rate_swing = (c_2 * current_a + c_r * current_2) / det;
    rate_level = (c_f * current_a + c_a * current_2) / det;

    // buffer input
    rate_node  = buffer_current(level, node) / buffer_capacitance(node);

    swing      = swing + rate_swing * dt;
    level      = level + rate_level * dt;
    node       = node + rate_node * dt;
    if (level < 0.0) level = 0.0;
    if (level > vdd) level = vdd;
    if (node < 0.0) node = 0.0;
    if (node > vdd) node = vdd;

    return magnitude(rate_well) > 1.0e6 || magnitude(target - drive) > 1.0e-5
        || magnitude(rate_swing) > 1.0e6
        || (magnitude(rate_level) > 1.0e6 && level > 0.0 && level < vdd)
        || (magnitude(rate_node) > 1.0e6 && node > 0.0 && node < vdd)
        || magnitude(vdd - supply_lp) > 1.0e-5;
  endfunction

  // -------------------------------------------------------------------------
  // Integration
  // -------------------------------------------------------------------------
  // The nodes are stepped while any of them moves or the buffer has an edge
  // pending, and the loop sleeps until an input changes otherwise. Once the
  // nodes move slowly they are set to their operating point, because the
  // last part of the approach through outa and out2 takes hundreds of steps
  // and changes no decision. The delay from x to OUT is inertial, so an edge
  // that reverses before it is due is dropped. An edge of
  // OUT moves the trip when there is hysteresis, so the nodes are stepped
  // again. EN low pulls OUT low at once, and the wake releases it to the
  // buffer's side. The first pass runs without waiting, so inputs set at
  // time 0 after the operating point are still followed.

  task run_until_quiet();
    bit moving;
    moving = 1'b1;
    follow_enable();
    while (moving || shown() != out) begin
      #(time_step_s * 1.0e9);
      follow_enable();
      if (moving) begin
        moving = step(time_step_s);
        if (!moving) settle_nodes();
      end
      decision = node > 0.5 * vdd;
      if (decision != pending) begin
        pending    = decision;
        pending_at = $realtime + (decision ? buffer_rise_s : buffer_fall_s) * 1.0e9;
      end
      if (shown() != out && (held() || $realtime >= pending_at - 1.0e-6)) begin
        out    = shown();
        moving = moving || width_now != 0.0;
      end
    end
  endtask

  task wait_for_input();
    @(inp or inn or ref_v or vdd or temp or test or trim or hyst or en or offset_v
      or offset_pair_v or offset_load_v);
  endtask

  initial begin
    string path;
    typical_tables();
    typical_grids();
    if (!$value$plusargs("model_params=%s", path)) path = PARAMS;
    if (path != "") read_parameters(path);
    #0;
    align();
    settle();
    forever begin
      run_until_quiet();
      if (enabled && $realtime < wake_at) begin
        fork
          #(wake_at - $realtime);
          wait_for_input();
        join_any
        disable fork;
      end else begin
        wait_for_input();
      end
    end
  end

endmodule
