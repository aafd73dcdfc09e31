// Calibration logic testbench

`timescale 1ns / 1ps

module tb_vco_cal;

  localparam real TARGET_HZ = 750.0e6;
  localparam real COUNT_HZ = TARGET_HZ / 60.0;
  localparam int STUCK_LOW = 1;
  localparam int STUCK_HIGH = 2;
  localparam int RUNNING = 0;

  logic       clk_ref = 1'b0;
  logic       en;
  logic       fout;
  logic [4:0] band;
  logic       hold;
  logic       done;

  vco_cal dut (.clk_ref, .en, .fout, .band, .hold, .done);

  // Real-number VCO model
  // The model has its own enable, so a case can leave it dead while the logic runs.
  real  vctrl = 0.6;
  real  vmid = 0.6;
  bit   use_model = 1'b0;
  bit   model_enable = 1'b1;
  logic model_pd = 1'b0;
  logic model_en;
  logic model_fout;
  logic law_fout = 1'b0;

  assign model_en = en & model_enable;

  vco_model model (.vctrl, .vmid, .hold, .en(model_en), .pd(model_pd), .band, .fout(model_fout));

  assign fout = use_model ? model_fout : law_fout;

  int  seed = 7;
  int  failures = 0;
  int  cases = 0;
  real worst_distance = 0.0;
  real worst_excess = 0.0;

  // Frequency model
  // f = base (1 + code ratio)^alpha, the current-law form of the VCO model, or a table.
  real model_base = 500.0e6;
  real model_ratio = 0.05;
  real model_alpha = 0.7;
  bit  model_from_table;
  real model_table [0:31];
  int  fout_mode;

  function automatic real law_frequency(input logic [4:0] code);
    if ((^code) === 1'bx) return model_base;
    if (model_from_table) return model_table[code];
    return model_base * ((1.0 + code * model_ratio) ** model_alpha);
  endfunction

  // Frequency of a code during the search, where hold puts vmid on the model
  function automatic real frequency(input logic [4:0] code);
    if (use_model && (^code) !== 1'bx) return model.frequency(code, vmid);
    return law_frequency(code);
  endfunction

  function automatic bit running();
    return use_model ? model_enable : fout_mode == RUNNING;
  endfunction

  function automatic bit reachable();
    real lowest = frequency(0);
    real highest = lowest;
    for (int code = 1; code < 32; code++) begin
      if (frequency(code) < lowest) lowest = frequency(code);
      if (frequency(code) > highest) highest = frequency(code);
    end
    return lowest <= TARGET_HZ && TARGET_HZ <= highest;
  endfunction

  function automatic real distance_counts(input logic [4:0] code);
    return magnitude(frequency(code) / COUNT_HZ - 60.0);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic int nearest_code();
    int best = 0;
    for (int code = 1; code < 32; code++)
      if (magnitude(frequency(code) - TARGET_HZ) < magnitude(frequency(best) - TARGET_HZ))
        best = code;
    return best;
  endfunction

  // Reference clock
  always #5 clk_ref = ~clk_ref;

  // Stop a case that hangs
  real case_started_at = 0.0;
  always #1000
    if ($realtime - case_started_at > 6000.0) begin
      $display("  error: case %0d hung", cases);
      failures++;
      $display("failures = %0d", failures);
      $fatal(1, "tb_vco_cal hung");
    end

  // Behavioural fout
  // Edge times are accumulated in real time, so rounding to 1 ps never builds up.
  real next_edge = 0.0;
  always begin
    if (fout_mode == RUNNING) begin
      next_edge = next_edge + 0.5e9 / law_frequency(band);
      if (next_edge > $realtime) #(next_edge - $realtime);
      law_fout = ~law_fout;
    end else begin
      law_fout = (fout_mode == STUCK_HIGH);
      #1;
      next_edge = $realtime;
    end
  end

  // Check window timing
  real band_changed_at = 0.0;
  real window_opened_at = 0.0;
  real enabled_at = 0.0;
  real done_at = 0.0;

  always @(band) band_changed_at = $realtime;
  always @(posedge en) enabled_at = $realtime;
  always @(posedge done) done_at = $realtime;

  always @(posedge dut.window) begin
    window_opened_at = $realtime;
    if ($realtime - band_changed_at < 39.99) begin
      $display("  error: window opened %0.2f ns after the code changed", $realtime - band_changed_at);
      failures++;
    end
    if ($realtime - enabled_at < 189.99) begin
      $display("  error: first window opened %0.2f ns after enable", $realtime - enabled_at);
      failures++;
    end
  end

  always @(negedge dut.window)
    if (en && magnitude($realtime - window_opened_at - 160.0) > 0.01) begin
      $display("  error: window lasted %0.2f ns", $realtime - window_opened_at);
      failures++;
    end

  // Reference search
  // Each window's count is read from the counter when the logic reads it, and the
  // reference repeats the search on those counts to predict every code it applies.
  int         generation = 0;
  int         windows;
  logic [4:0] result;
  int         counted [0:31];

  always @(negedge en) generation++;

  task automatic clear_reference();
    windows = 0;
    result = 5'd0;
    for (int code = 0; code < 32; code++) counted[code] = -1;
  endtask

  always @(posedge dut.window) begin : reference
    int         started;
    logic [4:0] code;
    logic [4:0] trial;
    int         count;

    started = generation;
    code = band;
    @(negedge dut.window);
    @(posedge clk_ref);
    @(posedge clk_ref);
    if (started == generation && en) begin
      count = dut.count;
      counted[code] = count;
      check_count(code, count);
      if (windows < 5) begin
        trial = result | (5'd1 << (4 - windows));
        if (code !== trial) begin
          $display("  error: window %0d measured code %0d, expected trial %0d", windows + 1, code, trial);
          failures++;
        end
        if (count <= 60) result = trial;
      end else if (windows == 5 && (result != 5'd0 || code != 5'd0)) begin
        $display("  error: sixth window measured code %0d after result %0d", code, result);
        failures++;
      end else if (windows > 5) begin
        $display("  error: window %0d opened", windows + 1);
        failures++;
      end
      windows++;
    end
  end

  // Check a count against fout/2 over 160 ns
  // Below 320 MHz the counter may still be moving when it is read, so it is not checked.
  task automatic check_count(input logic [4:0] code, input int count);
    real expected;
    expected = running() ? frequency(code) / 2.0 * 160.0e-9 : 0.0;
    if (running() && frequency(code) < 320.0e6) return;
    if (expected >= 128.0 ? count != 127 : magnitude(count - expected) >= 1.0) begin
      $display("  error: code %0d counted %0d, expected %0.2f", code, count, expected);
      failures++;
    end
  endtask

  function automatic logic [4:0] reference_choice();
    int below;
    int above;
    if (result == 5'd31) return result;
    below = counted[result] - 60;
    above = counted[result + 1] - 60;
    if (below < 0) below = -below;
    if (above < 0) above = -above;
    return above < below ? result + 5'd1 : result;
  endfunction

  // Check outputs after done
  task automatic check_result(input string name, input int expected);
    int   best;
    real  distance;
    real  excess;
    string figures;
    logic [4:0] predicted;

    best = nearest_code();
    predicted = reference_choice();
    distance = distance_counts(band);
    excess = distance - distance_counts(best);

    // Collect the figures of a running fout
    // Only a reachable 750 MHz gives a distance figure, since outside the bands it measures the VCO.
    if (!running()) begin
      figures = "no fout";
    end else if (reachable()) begin
      figures = $sformatf("distance %0.3f, excess %0.3f", distance, excess);
      if (distance > worst_distance) worst_distance = distance;
      if (excess > worst_excess) worst_excess = excess;
    end else begin
      figures = $sformatf("unreachable, excess %0.3f", excess);
      if (excess > worst_excess) worst_excess = excess;
    end

    $display("  %s: band %0d, nearest %0d, %s, windows %0d, done %0.1f ns after enable",
             name, band, best, figures, windows, done_at - enabled_at);

    if ((^{band, hold, done}) === 1'bx || !done || hold) begin
      $display("  error: outputs band %b hold %b done %b", band, hold, done);
      failures++;
    end
    if (band !== predicted) begin
      $display("  error: band %0d differs from the reference search, %0d", band, predicted);
      failures++;
    end
    if (expected >= 0 && band != expected) begin
      $display("  error: band %0d, expected %0d", band, expected);
      failures++;
    end
    // Allow two counts, because each of the two compared counts can be one off
    if (running() && excess >= 2.0) begin
      $display("  error: %0.1f MHz is %0.2f counts further from 750 MHz than code %0d",
               frequency(band) / 1.0e6, excess, best);
      failures++;
    end
    if (done_at - enabled_at < 1200.0 || done_at - enabled_at > 1600.0) begin
      $display("  error: done rose %0.1f ns after enable", done_at - enabled_at);
      failures++;
    end
  endtask

  // Power-down of the model
  // fout stays low while pd is high, even with en high, and the model runs again once pd falls.
  task automatic power_down(input string name);
    int   edges;
    logic previous;

    cases++;
    en = 1'b0;
    model_pd = 1'b1;
    #20;
    clear_reference();
    en = 1'b1;
    edges = 0;
    for (int step = 0; step < 2000; step++) begin
      #0.1;
      if (model_fout !== 1'b0) edges++;
    end
    if (edges != 0) begin
      $display("  error: %s: fout left low for %0d of 2000 samples in power-down", name, edges);
      failures++;
    end
    model_pd = 1'b0;
    edges = 0;
    previous = model_fout;
    for (int step = 0; step < 2000; step++) begin
      #0.1;
      if (previous === 1'b0 && model_fout === 1'b1) edges++;
      previous = model_fout;
    end
    en = 1'b0;
    $display("  %s: %0d fout rises in 200 ns after pd fell", name, edges);
    if (edges < 50) begin
      $display("  error: %s: the model ran below 250 MHz after pd fell", name);
      failures++;
    end
  endtask

  // Run one calibration
  task automatic calibrate(input string name, input int expected);
    logic [4:0] final_band;

    cases++;
    case_started_at = $realtime;
    en = 1'b0;
    #(20.0 + ($urandom(seed) % 1000) / 100.0);
    clear_reference();
    en = 1'b1;
    for (int step = 0; step < 400 && !done; step++) #10;
    if (!done) begin
      $display("  error: %s never finished", name);
      failures++;
      return;
    end
    check_result(name, expected);

    // Check that the result holds
    final_band = band;
    #200;
    if (band !== final_band || !done || hold) begin
      $display("  error: outputs moved after done");
      failures++;
    end
    if (use_model && model_enable && model.control != vctrl) begin
      $display("  error: the model runs at %0.3f V after done, not at vctrl", model.control);
      failures++;
    end
  endtask

  task automatic set_law(input real base, input real ratio, input real alpha);
    model_from_table = 1'b0;
    model_base = base;
    model_ratio = ratio;
    model_alpha = alpha;
    fout_mode = RUNNING;
  endtask

  // Place frequency at code on the current law
  task automatic centre_law(input int code, input real frequency_hz, input real ratio, input real alpha);
    set_law(frequency_hz / ((1.0 + code * ratio) ** alpha), ratio, alpha);
  endtask

  // Check an enable drop mid-search
  // The drop comes a delay after enable, or after the opening or closing of the
  // window that follows the given number of closed windows.
  localparam int FROM_ENABLE = 0;
  localparam int FROM_OPEN = 1;
  localparam int FROM_CLOSE = 2;

  // Start a case that drops en
  task automatic start_drop_case();
    cases++;
    case_started_at = $realtime;
    en = 1'b0;
    #20;
    clear_reference();
    en = 1'b1;
  endtask

  // Drop en and check the reset values
  task automatic drop_en(input string name);
    $display("  %s: en dropped in %s, window %0d", name, dut.phase.name(), windows + 1);
    en = 1'b0;
    #0.1;
    if (band !== 5'd16 || hold !== 1'b1 || done !== 1'b0) begin
      $display("  error: %s: reset gave band %b hold %b done %b", name, band, hold, done);
      failures++;
    end
  endtask

  task automatic interrupt(input string name, input int closed, input int origin,
                           input real delay_ns, input real low_ns);
    start_drop_case();
    repeat (closed) @(negedge dut.window);
    if (origin == FROM_OPEN) @(posedge dut.window);
    if (origin == FROM_CLOSE) @(negedge dut.window);
    #(delay_ns);
    drop_en(name);
    #(low_ns);
  endtask

  // Model corners and parameter changes
  localparam int CORNERS = 5;
  localparam int SCATTERED = 12;

  string            corner_names [0:CORNERS-1] = '{"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"};
  logic [8*24-1:0]  corner_keys [0:CORNERS-1] = '{"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"};
  logic [8*256-1:0] parameter_path;
  int               scatter_seed = 11;

  task automatic use_corner(input int corner);
    use_model = 1'b1;
    model_enable = 1'b1;
    vctrl = 0.6;
    vmid = 0.6;
    model.load(parameter_path, corner_keys[corner]);
  endtask

  function automatic real spread(input real fraction);
    return 1.0 + fraction * ((int'($urandom(scatter_seed) % 20001) - 10000) / 10000.0);
  endfunction

  // Scale the frequency law, and tilt it about its middle point
  task automatic scale_law(input real factor, input real tilt);
    int  points = $size(model.law_frequency);
    real middle = model.law_current[points / 2];
    for (int k = 0; k < points; k++)
      model.law_frequency[k] = model.law_frequency[k] * factor * ((model.law_current[k] / middle) ** tilt);
  endtask

  // Scale every fitted parameter by a few per cent
  task automatic scatter();
    real gain;
    model.i_base = model.i_base * spread(0.05);
    for (int k = 0; k < 5; k++) model.i_bit[k] = model.i_bit[k] * spread(0.05);
    scale_law(spread(0.03), 0.03 * (spread(1.0) - 1.0));
    gain = spread(0.05);
    for (int row = 0; row < $size(model.converter, 1); row++)
      for (int k = 0; k < $size(model.converter, 2); k++)
        model.converter[row][k] = model.converter[row][k] * gain;
  endtask

  // Move the law so that code lands at frequency_hz
  task automatic place(input logic [4:0] code, input real frequency_hz);
    scale_law(frequency_hz / frequency(code), 0.0);
  endtask

  // Move the law so that 750 MHz lies halfway between code and code + 1
  task automatic place_between(input logic [4:0] code);
    scale_law(2.0 * TARGET_HZ / (frequency(code) + frequency(code + 5'd1)), 0.0);
  endtask

  // Check the count of one trial
  task automatic check_counted(input logic [4:0] code, input int count);
    if (counted[code] != count) begin
      $display("  error: code %0d counted %0d, where the case needs exactly %0d", code, counted[code], count);
      failures++;
    end
  endtask

  // Drop en in a named phase
  // The phase is entered after the given number of closed windows, and en falls a delay later.
  task automatic drop_in(input string name, input string target, input int closed, input real delay_ns);
    start_drop_case();
    repeat (closed) @(negedge dut.window);
    if (target == "FINISHED") @(posedge done);
    while (dut.phase.name() != target) begin
      @(posedge clk_ref);
      #1;
    end
    #(delay_ns);
    if (dut.phase.name() != target) begin
      $display("  error: %s: phase %s had passed before en fell", name, target);
      failures++;
    end
    drop_en(name);
    #(17.0 + closed * 3.0);
  endtask

  initial begin
    $display("tb_vco_cal: starting");
    set_law(500.0e6, 0.05, 0.7);
    en = 1'b0;
    #100;

    // Run the named cases
    $display("named cases");

    // Code 0 must be counted when f(0) lies just under 750 MHz
    set_law(748.0e6, 0.04957, 0.9);
    calibrate("code0_just_under", 0);

    centre_law(13, 750.0e6, 0.12, 0.7);
    calibrate("code13", 13);

    centre_law(31, 750.0e6, 0.12, 0.7);
    calibrate("code31", 31);

    centre_law(16, 750.0e6, 0.12, 0.7);
    calibrate("code16", 16);

    centre_law(15, 750.0e6, 0.12, 0.7);
    calibrate("code15", 15);

    set_law(300.0e6, 0.01, 0.7);
    calibrate("too_slow", 31);

    set_law(40.0e6, 0.05, 0.7);
    calibrate("far_too_slow", 31);

    set_law(1.1e9, 0.05, 0.7);
    calibrate("too_fast", 0);

    set_law(1.7e9, 0.05, 0.7);
    calibrate("saturated", 0);

    fout_mode = STUCK_LOW;
    calibrate("no_fout_low", 31);

    fout_mode = STUCK_HIGH;
    calibrate("no_fout_high", 31);

    // Use uneven steps, as from a DAC with a heavy top bit
    model_from_table = 1'b1;
    fout_mode = RUNNING;
    for (int code = 0; code < 32; code++)
      model_table[code] = 560.0e6 + code * 11.0e6 + (code >= 16 ? 40.0e6 : 0.0);
    calibrate("uneven_table", -1);

    // Drop en mid-search and change the VCO while disabled
    $display("enable toggling");
    centre_law(24, 750.0e6, 0.12, 0.7);
    interrupt("drop_in_settle", 0, FROM_ENABLE, 100.0, 50.0);
    interrupt("drop_in_window", 0, FROM_OPEN, 80.0, 3.0);
    interrupt("drop_in_read", 2, FROM_CLOSE, 12.0, 0.5);
    interrupt("drop_in_wait", 3, FROM_CLOSE, 35.0, 20.0);
    set_law(748.0e6, 0.04957, 0.9);
    interrupt("drop_in_sixth", 5, FROM_OPEN, 100.0, 200.0);
    centre_law(5, 750.0e6, 0.12, 0.7);
    calibrate("after_drops", 5);

    // Sweep the law
    $display("parameter sweep");
    for (int alpha_step = 0; alpha_step < 3; alpha_step++)
      for (int base_step = 0; base_step < 36; base_step++) begin
        set_law(400.0e6 + base_step * 10.0e6, 0.04 + 0.01 * alpha_step, 0.5 + 0.2 * alpha_step);
        calibrate($sformatf("sweep_a%0.1f_f%0.0f", model_alpha, model_base / 1.0e6), -1);
      end

    // Run the model at every fitted corner
    if (!$value$plusargs("vco_parameters=%s", parameter_path))
      $fatal(1, "tb_vco_cal: no parameter file, give +vco_parameters=PATH");

    for (int corner = 0; corner < CORNERS; corner++) begin : corners
      string      label;
      logic [4:0] fitted;
      logic [4:0] other;
      int         lowest;
      int         highest;

      label = corner_names[corner];
      $display("model at %s", label);

      // Fitted parameters, vctrl away from vmid the second time
      use_corner(corner);
      calibrate({label, "_fitted"}, -1);
      fitted = band;
      use_corner(corner);
      vctrl = 0.2;
      calibrate({label, "_hold_vmid"}, -1);

      // Scattered parameters
      lowest = 31;
      highest = 0;
      for (int sample = 0; sample < SCATTERED; sample++) begin
        use_corner(corner);
        scatter();
        calibrate($sformatf("%s_scatter%0d", label, sample), -1);
        if (band < lowest) lowest = band;
        if (band > highest) highest = band;
      end
      $display("  %s: scattered parameters chose codes %0d to %0d", label, lowest, highest);
      if (lowest == highest) begin
        $display("  error: the scatter at %s never moved the band", label);
        failures++;
      end

      // 750 MHz on a band and between two
      use_corner(corner);
      place(fitted, TARGET_HZ);
      calibrate($sformatf("%s_on_%0d", label, fitted), fitted);
      other = fitted == 5'd31 ? 5'd30 : fitted;
      use_corner(corner);
      place_between(other);
      calibrate($sformatf("%s_between_%0d_%0d", label, other, other + 5'd1), -1);
      if (band != other && band != other + 5'd1) begin
        $display("  error: band %0d is neither of the two equally near", band);
        failures++;
      end

      // Trials that count exactly 60 and exactly 61
      // A window of 160 ns holds a whole number of fout/2 periods here, so the count
      // does not depend on the phase of fout.
      other = corner % 2 == 0 ? 5'd8 : 5'd24;
      use_corner(corner);
      place(16, 60.0 * COUNT_HZ);
      calibrate({label, "_count60_at_16"}, 16);
      check_counted(16, 60);
      use_corner(corner);
      place(16, 61.0 * COUNT_HZ);
      calibrate({label, "_count61_at_16"}, -1);
      check_counted(16, 61);
      use_corner(corner);
      place(other, 60.0 * COUNT_HZ);
      calibrate($sformatf("%s_count60_at_%0d", label, other), -1);
      check_counted(other, 60);

      // Accept the next code only where it also counted 60, because a band step under one
      // count leaves the two codes equally near in counts.
      if (band != other && !(band == other + 5'd1 && counted[other + 5'd1] == 60)) begin
        $display("  error: band %0d, expected %0d", band, other);
        failures++;
      end
      use_corner(corner);
      place(other, 61.0 * COUNT_HZ);
      calibrate($sformatf("%s_count61_at_%0d", label, other), -1);
      check_counted(other, 61);

      // Every band too fast, then every band too slow
      use_corner(corner);
      place(0, 1.08 * TARGET_HZ);
      calibrate({label, "_all_fast"}, 0);
      use_corner(corner);
      place(31, 0.92 * TARGET_HZ);
      calibrate({label, "_all_slow"}, 31);

      // Dead model
      use_corner(corner);
      model_enable = 1'b0;
      calibrate({label, "_dead"}, 31);

      // Drop en in every phase, then calibrate
      use_corner(corner);
      drop_in({label, "_drop_settle"}, "SETTLE", 0, 40.0 + corner * 20.0);
      drop_in({label, "_drop_wait"}, "WAIT", corner, 5.0 + corner * 5.0);
      drop_in({label, "_drop_count"}, "COUNT", (corner + 2) % 5, 10.0 + corner * 30.0);
      drop_in({label, "_drop_read"}, "READ", (corner + 1) % 5 + 1, 2.0 + corner * 3.0);
      drop_in({label, "_drop_resolve"}, "RESOLVE", 5, 1.0 + corner * 1.5);
      drop_in({label, "_drop_finished"}, "FINISHED", 0, 10.0 + corner * 40.0);
      calibrate({label, "_after_drops"}, -1);
    end

    // A too-fast model recounts code 0, so drop en in that RESOLVE and in the sixth window
    use_corner(0);
    place(0, 1.08 * TARGET_HZ);
    drop_in("tt_drop_resolve_before_recount", "RESOLVE", 5, 4.0);
    drop_in("tt_drop_sixth_count", "COUNT", 5, 60.0);
    drop_in("tt_drop_resolve_after_recount", "RESOLVE", 6, 4.0);
    calibrate("tt_after_recount_drops", 0);

    // Power-down, then a calibration
    use_corner(0);
    case_started_at = $realtime;
    power_down("tt_power_down");
    calibrate("tt_after_power_down", -1);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("worst_distance_counts = %0.3f", worst_distance);
    $display("worst_excess_counts = %0.3f", worst_excess);
    if (failures != 0) $fatal(1, "tb_vco_cal failed");
    $finish;
  end

endmodule
