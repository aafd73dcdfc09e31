// VCO model at listed points

`timescale 1ns / 1fs

module model_points;

  real        vctrl = 0.6;
  real        vmid = 0.6;
  logic       hold = 1'b0;
  logic       en = 1'b0;
  logic [4:0] band = 5'd0;
  logic       fout;

  vco_model model (.vctrl, .vmid, .hold, .en, .pd(1'b0), .band, .fout);

  localparam int PERIODS = 50;

  logic [8*1024-1:0] point_path;
  int               file;
  int               code;
  real              control;
  realtime          first;

  // Measure each listed point over whole periods of fout
  initial begin
    if (!$value$plusargs("points=%s", point_path)) $fatal(1, "model_points: no +points file");
    file = $fopen(point_path, "r");
    if (file == 0) $fatal(1, "model_points: cannot open the points file");
    #1;
    if (!model.loaded) $fatal(1, "model_points: the model has no parameters (+vco_parameters)");

    while ($fscanf(file, "%d %f", code, control) == 2) begin
      en = 1'b0;
      band = code[4:0];
      vctrl = control;
      #1 en = 1'b1;
      @(posedge fout) first = $realtime;
      repeat (PERIODS) @(posedge fout);
      $display("point %0d %0.2f %0.9e", code, control, PERIODS / (($realtime - first) * 1.0e-9));
    end
    $fclose(file);
    $finish;
  end

endmodule
