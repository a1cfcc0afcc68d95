// Real-number model of the Hilt-Ramp stage, evaluated once a conversion.
// The CDS charge sets the differential output at which xp crosses xn, the detector
// trips at its threshold for the applied code plus its delay, and each output has
// ramped from its precharge rail at I(v)/C until the sources stop. A pixel beyond the
// bright end is stopped once outp reaches the range limit. The SAR plates keep a share
// of the held result, which is referred back to the output as the benches do.
`timescale 1ns / 1ps

module hilt_ramp_model (
    input  logic       convert,
    input  real        vin,
    input  logic       cal,
    input  logic [3:0] off_a,
    input  logic [3:0] off_b,
    input  logic       half_a,
    input  logic       half_b,
    output real        held,
    output real        sar,
    output real        common_mode,
    output logic       cmp
);

  localparam int POINTS = 20;
  localparam int KEPT = 7;
  localparam int P = 0;
  localparam int N = 1;

  // charge transfer and detector
  real vdd, window, gain, cross_offset, cal_offset, x_ratio;
  real threshold, threshold_drift, delay, force_delay, zcd_offset, limit;
  real step_a[4], step_b[4], step_half_a, step_half_b;

  // ramp sources, P then N, tables by travel from each precharge rail
  real start[2], stop[2], scale_p, scale_n;
  real current[2][POINTS], load[2][POINTS];

  // output switch and SAR plates
  real held_pedestal, share, strongarm_offset;
  real kept_held[KEPT], kept[KEPT];

  // travel and time from the start of the ramp, node 0 at the start
  real travel[2][POINTS + 1], times[2][POINTS + 1];
  int nodes[2];
  real rate_end[2];

  string seen[$];

  task automatic fail(input string message);
    $display("hilt_ramp_model: %s", message);
    $fatal(1);
  endtask

  // if-else, not case: Icarus mis-compiles a case statement on strings
  task automatic store(input string name, input real value);
    int index;
    seen.push_back(name);
    if ($sscanf(name, "current_p_%d", index) == 1 && index >= 0 && index < POINTS) current[P][index] = value;
    else if ($sscanf(name, "current_n_%d", index) == 1 && index >= 0 && index < POINTS) current[N][index] = value;
    else if ($sscanf(name, "load_p_%d", index) == 1 && index >= 0 && index < POINTS) load[P][index] = value;
    else if ($sscanf(name, "load_n_%d", index) == 1 && index >= 0 && index < POINTS) load[N][index] = value;
    else if ($sscanf(name, "kept_held_%d", index) == 1 && index >= 0 && index < KEPT) kept_held[index] = value;
    else if ($sscanf(name, "kept_%d", index) == 1 && index >= 0 && index < KEPT) kept[index] = value;
    else if ($sscanf(name, "step_a_%d", index) == 1 && index >= 0 && index < 4) step_a[index] = value;
    else if ($sscanf(name, "step_b_%d", index) == 1 && index >= 0 && index < 4) step_b[index] = value;
    else if (name == "vdd") vdd = value;
    else if (name == "window") window = value;
    else if (name == "gain") gain = value;
    else if (name == "cross_offset") cross_offset = value;
    else if (name == "cal_offset") cal_offset = value;
    else if (name == "x_ratio") x_ratio = value;
    else if (name == "threshold") threshold = value;
    else if (name == "threshold_drift") threshold_drift = value;
    else if (name == "delay") delay = value;
    else if (name == "force_delay") force_delay = value;
    else if (name == "zcd_offset") zcd_offset = value;
    else if (name == "limit") limit = value;
    else if (name == "step_half_a") step_half_a = value;
    else if (name == "step_half_b") step_half_b = value;
    else if (name == "start_p") start[P] = value;
    else if (name == "start_n") start[N] = value;
    else if (name == "stop_p") stop[P] = value;
    else if (name == "stop_n") stop[N] = value;
    else if (name == "scale_p") scale_p = value;
    else if (name == "scale_n") scale_n = value;
    else if (name == "held_pedestal") held_pedestal = value;
    else if (name == "share") share = value;
    else if (name == "strongarm_offset") strongarm_offset = value;
    else fail({"unknown parameter ", name});
  endtask

  function automatic bit given(input string name);
    foreach (seen[k])
      if (seen[k] == name) return 1;
    return 0;
  endfunction

  task automatic require(input string name, inout int missing);
    if (!given(name)) begin
      $display("hilt_ramp_model: parameter %s is missing", name);
      missing++;
    end
  endtask

  task automatic check_all();
    int missing;
    string scalars[23];
    scalars = '{"vdd", "window", "gain", "cross_offset", "cal_offset", "x_ratio", "threshold", "threshold_drift", "delay",
                "force_delay", "zcd_offset", "limit", "step_half_a", "step_half_b", "start_p", "start_n", "stop_p",
                "stop_n", "scale_p", "scale_n", "held_pedestal", "share", "strongarm_offset"};
    missing = 0;
    foreach (scalars[k]) require(scalars[k], missing);
    for (int k = 0; k < POINTS; k++) begin
      require($sformatf("current_p_%0d", k), missing);
      require($sformatf("current_n_%0d", k), missing);
      require($sformatf("load_p_%0d", k), missing);
      require($sformatf("load_n_%0d", k), missing);
    end
    for (int k = 0; k < KEPT; k++) begin
      require($sformatf("kept_held_%0d", k), missing);
      require($sformatf("kept_%0d", k), missing);
    end
    for (int k = 0; k < 4; k++) begin
      require($sformatf("step_a_%0d", k), missing);
      require($sformatf("step_b_%0d", k), missing);
    end
    if (missing > 0) fail("parameters are missing");
  endtask

  task automatic read_parameters();
    string path, name, line;
    int file, count;
    real value;
    if (!$value$plusargs("params=%s", path)) fail("no +params=FILE given");
    file = $fopen(path, "r");
    if (file == 0) fail({"cannot open ", path});
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) fail({"garbled line in ", path, ": ", line});
      store(name, value);
    end
    $fclose(file);
  endtask

  // rate of one output at a travel from its rail, from the tables on a vdd/24 grid
  function automatic real rate_at(input int side, input real distance);
    real position, fraction, amps, farads;
    int low;
    position = distance / (vdd / 24.0) - 1.0;
    if (position <= 0) low = 0;
    else if (position >= POINTS - 1) low = POINTS - 2;
    else low = int'($floor(position));
    fraction = position - low;
    if (fraction < 0) fraction = 0;
    if (fraction > 1) fraction = 1;
    amps = current[side][low] + fraction * (current[side][low + 1] - current[side][low]);
    farads = load[side][low] + fraction * (load[side][low + 1] - load[side][low]);
    return (side == P ? scale_p : scale_n) * amps / farads;
  endfunction

  // time to each grid level by the trapezoid rule over the output voltage
  task automatic build_side(input int side, input real from);
    real level, previous_rate, rate;
    int count;
    travel[side][0] = from;
    times[side][0] = 0;
    previous_rate = rate_at(side, from);
    count = 1;
    for (int k = 0; k < POINTS; k++) begin
      level = vdd * (k + 1) / 24.0;
      if (level <= from) continue;
      rate = rate_at(side, level);
      if (rate <= 0 || previous_rate <= 0) fail("a ramp current is not positive");
      travel[side][count] = level;
      times[side][count] = times[side][count - 1]
          + 0.5 * (level - travel[side][count - 1]) * (1.0 / rate + 1.0 / previous_rate);
      previous_rate = rate;
      count++;
    end
    nodes[side] = count;
    rate_end[side] = previous_rate;
  endtask

  // Travel after a time. Past the last grid level the output closes on its far rail with
  // the current falling with the room left, which is how the cascoded source runs out.
  function automatic real travel_after(input int side, input real time_s);
    int last;
    real room;
    if (time_s <= 0) return travel[side][0];
    last = nodes[side] - 1;
    for (int k = 1; k <= last; k++)
      if (time_s <= times[side][k])
        return travel[side][k - 1] + (travel[side][k] - travel[side][k - 1])
            * (time_s - times[side][k - 1]) / (times[side][k] - times[side][k - 1]);
    room = vdd - travel[side][last];
    return vdd - room * $exp(-(time_s - times[side][last]) * rate_end[side] / room);
  endfunction

  function automatic real differential_at(input real time_s);
    return travel_after(P, time_s) + travel_after(N, time_s) - vdd;
  endfunction

  // The detector's threshold drifts with the time since the ramps started, because x's
  // common mode follows the outputs' and the tail's turn-on.
  function automatic real short_of(input real time_s, input real target);
    return differential_at(time_s) - target - x_ratio * threshold_drift * time_s;
  endfunction

  // time at which outp - outn first reaches the drifting target, or -1 if not within the window
  function automatic real crossing(input real target);
    real early, late, middle;
    early = 0;
    late = window;
    if (short_of(early, target) >= 0) return 0;
    if (short_of(late, target) < 0) return -1;
    repeat (40) begin
      middle = 0.5 * (early + late);
      if (short_of(middle, target) < 0) early = middle;
      else late = middle;
    end
    return late;
  endfunction

  // time at which outp reaches the range limit, or -1 if not within the window
  function automatic real limit_reached();
    real early, late, middle;
    early = 0;
    late = window;
    if (travel_after(P, late) < limit) return -1;
    repeat (40) begin
      middle = 0.5 * (early + late);
      if (travel_after(P, middle) < limit) early = middle;
      else late = middle;
    end
    return late;
  endfunction

  // Recomputes the ramp tables, which scale_p and scale_n enter. A testbench that sets
  // either one hierarchically must call this afterwards.
  task automatic rebuild();
    build_side(P, start[P]);
    build_side(N, vdd - start[N]);
  endtask

  function automatic real code_threshold(input logic [3:0] a, input logic [3:0] b, input logic ha, input logic hb);
    real sum;
    sum = threshold + zcd_offset;
    for (int k = 0; k < 4; k++) begin
      if (a[k]) sum += step_a[k];
      if (b[k]) sum += step_b[k];
    end
    if (ha) sum += step_half_a;
    if (hb) sum += step_half_b;
    return sum;
  endfunction

  function automatic real kept_of(input real value);
    int low;
    low = 0;
    for (int k = 1; k < KEPT - 1; k++)
      if (value > kept_held[k]) low = k;
    return kept[low] + (kept[low + 1] - kept[low]) * (value - kept_held[low]) / (kept_held[low + 1] - kept_held[low]);
  endfunction

  initial begin
    read_parameters();
    check_all();
    for (int k = 1; k < KEPT; k++)
      if (kept_held[k] <= kept_held[k - 1]) fail("kept_held is not rising");
    if (share <= 0 || x_ratio <= 0 || window <= 0) fail("share, x_ratio or window is not positive");
    rebuild();
    held = 0;
    sar = 0;
    common_mode = vdd / 2;
    cmp = 1'b0;
  end

  always @(posedge convert) begin : conversion
    real at_crossing, target, forced, trip, outp, outn, kept_raw;
    at_crossing = cal ? cal_offset : gain * vin + cross_offset;
    target = at_crossing + x_ratio * code_threshold(off_a, off_b, half_a, half_b);

    // The fall of the detector's ph_t forces a trip when the detector has not tripped by
    // then. It falls at the end of the window, or earlier once outp reaches the limit.
    forced = limit_reached();
    if (forced < 0) forced = window;
    trip = crossing(target);
    if (trip < 0 || trip + delay > forced + force_delay) trip = forced + force_delay;
    else trip = trip + delay;

    outp = travel_after(P, trip + stop[P]);
    outn = vdd - travel_after(N, trip + stop[N]);
    held = outp - outn + held_pedestal;
    common_mode = 0.5 * (outp + outn);
    kept_raw = kept_of(held);
    sar = kept_raw / share;
    if (cal) cmp = (-kept_raw > strongarm_offset);
  end

endmodule
