// Calibration record case

`timescale 1ns / 1fs

module tb_calibration_record;

  localparam real TARGET_HZ = 750.0e6;
  localparam real NOMINAL_IREF_UA = 10.0;
  localparam int PERIODS = 200;

  logic       clk_ref = 1'b0;
  logic       en = 1'b0;
  logic       fout;
  logic [4:0] band;
  logic       hold;
  logic       done;
  real        vctrl = 0.6;
  real        vmid = 0.6;

  vco_cal dut (.clk_ref, .en, .fout, .band, .hold, .done);
  vco_model model (.vctrl, .vmid, .hold, .en, .pd(1'b0), .band, .fout);

  logic [8*1024-1:0] parameter_path;
  logic [8*24-1:0]   corner;
  real               iref_ua;
  real               clock_mhz;
  real               half_period = 5.0;
  real               enabled_at;
  real               done_at;
  real               first;
  real               measured_hz;
  int                nearest;

  // Reference clock
  initial begin
    wait (clock_mhz > 0.0);
    half_period = 500.0 / clock_mhz;
    forever #(half_period) clk_ref = ~clk_ref;
  end

  always @(posedge done) done_at = $realtime;

  function automatic real distance(input int code);
    real error = model.frequency(code[4:0], vmid) - TARGET_HZ;
    return error < 0.0 ? -error : error;
  endfunction

  initial begin
    if (!$value$plusargs("parameters=%s", parameter_path)) $fatal(1, "tb_calibration_record: no +parameters file");
    if (!$value$plusargs("corner=%s", corner)) $fatal(1, "tb_calibration_record: no +corner");
    if (!$value$plusargs("iref_ua=%f", iref_ua) || iref_ua <= 0.0) $fatal(1, "tb_calibration_record: no +iref_ua");
    if (!$value$plusargs("clock_mhz=%f", clock_mhz) || clock_mhz <= 0.0)
      $fatal(1, "tb_calibration_record: no +clock_mhz");
    model.load(parameter_path, corner);

    // Scale the DAC with iref
    // The base and bit currents are copies of iref, while the converter's G is not, so
    // the converter table keeps its own band-current grid.
    model.i_base = model.i_base * iref_ua / NOMINAL_IREF_UA;
    for (int k = 0; k < 5; k++) model.i_bit[k] = model.i_bit[k] * iref_ua / NOMINAL_IREF_UA;

    // Find the band nearest 750 MHz at vmid
    nearest = 0;
    for (int code = 1; code < 32; code++)
      if (distance(code) < distance(nearest)) nearest = code;

    // Enable off the reference edges and wait for done
    #(33.3);
    en = 1'b1;
    enabled_at = $realtime;
    for (int step = 0; step < 5000 && done !== 1'b1; step++) #1;
    if (done !== 1'b1) begin
      $display("error: done never rose");
      $finish;
    end
    $display("done_ns %0.3f", done_at - enabled_at);

    // Time fout at vctrl once hold has released the control
    #100;
    @(posedge fout) first = $realtime;
    repeat (PERIODS) @(posedge fout);
    measured_hz = PERIODS / (($realtime - first) * 1.0e-9);

    $display("band %0d", band);
    $display("measured_hz %0.9e", measured_hz);
    $display("model_hz %0.9e", model.frequency(band, vctrl));
    $display("nearest %0d", nearest);
    $display("nearest_hz %0.9e", model.frequency(nearest[4:0], vmid));
    $display("tb_calibration_record: done");
    $finish;
  end

endmodule
