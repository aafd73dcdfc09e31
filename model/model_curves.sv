// VCO model curves

`timescale 1ns / 1fs

module model_curves;

  localparam int CODES = 32;
  localparam int STEPS = 24;
  localparam real STEP = 0.05;
  localparam int PERIODS = 100;
  int checked [0:2] = '{0, 16, 31};

  real        vctrl = 0.6;
  real        vmid = 0.6;
  logic       hold = 1'b0;
  logic       en = 1'b0;
  logic [4:0] band = 5'd0;
  logic       fout;

  vco_model model (.vctrl, .vmid, .hold, .en, .pd(1'b0), .band, .fout);

  logic [8*1024-1:0] parameter_path;
  logic [8*24-1:0]   corner;
  realtime           first;

  // Time whole periods of fout at one point
  task automatic measure(input int code, input real control);
    en = 1'b0;
    band = code[4:0];
    vctrl = control;
    #1 en = 1'b1;
    @(posedge fout) first = $realtime;
    repeat (PERIODS) @(posedge fout);
    $display("measured %0d %0.2f %0.9e", code, control, PERIODS / (($realtime - first) * 1.0e-9));
  endtask

  initial begin
    if (!$value$plusargs("parameters=%s", parameter_path)) $fatal(1, "model_curves: no +parameters file");
    if (!$value$plusargs("corner=%s", corner)) $fatal(1, "model_curves: no +corner");
    model.load(parameter_path, corner);

    // Print every band over the control range
    for (int code = 0; code < CODES; code++)
      for (int step = 0; step <= STEPS; step++)
        $display("curve %0d %0.2f %0.9e", code, step * STEP, model.frequency(code[4:0], step * STEP));

    // Check the function against fout at the band ends and the middle
    foreach (checked[k])
      for (int step = 4; step <= 20; step += 8)
        measure(checked[k], step * STEP);

    $display("model_curves: done");
    $finish;
  end

endmodule
