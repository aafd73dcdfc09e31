// Calibration logic reset test

`timescale 1ns / 1ps

module tb_reset;

  logic       clk_ref;
  logic       en;
  logic       fout;
  logic [4:0] band;
  logic       hold;
  logic       done;

  vco_cal dut (.clk_ref, .en, .fout, .band, .hold, .done);

  int  unknown_outputs = 0;
  int  wrong_reset_values = 0;
  bit  clock_running = 1'b0;
  bit  fout_running = 1'b0;

  always #5 if (clock_running) clk_ref = ~clk_ref;
  always #0.667 if (fout_running) fout = ~fout;

  // Reduction XOR is used because $isunknown on a concatenation misreads in Icarus 13.
  task automatic check_known(input string label);
    if ((^{band, hold, done}) === 1'bx) begin
      $display("  %s at %0.1f ns: band %b hold %b done %b", label, $realtime, band, hold, done);
      unknown_outputs++;
    end
  endtask

  task automatic check_reset_values(input string label);
    check_known(label);
    if (band !== 5'd16 || hold !== 1'b1 || done !== 1'b0) begin
      $display("  %s at %0.1f ns: reset values band %b hold %b done %b", label, $realtime, band, hold, done);
      wrong_reset_values++;
    end
  endtask

  initial begin
    $display("tb_reset: starting");

    // Assert en with no clock and fout floating
    $display("en low, clk_ref and fout unknown");
    fout = 1'bz;
    #1 en = 1'b0;
    #1 check_reset_values("no clock");

    // Start the clock and keep en low
    $display("en low, clk_ref running");
    clk_ref = 1'b0;
    clock_running = 1'b1;
    repeat (20) begin
      @(negedge clk_ref);
      check_reset_values("held low");
    end

    // Release and calibrate
    $display("en high, fout running");
    fout = 1'b0;
    fout_running = 1'b1;
    en = 1'b1;
    repeat (160) begin
      @(negedge clk_ref);
      check_known("running");
    end
    if (!done) $display("  note: done still low after 1.6 us");

    // Drop en after done, then in mid-search
    $display("en dropped after done");
    en = 1'b0;
    #0.1 check_reset_values("after done");
    #50 en = 1'b1;
    #500 en = 1'b0;
    $display("en dropped in mid-search");
    #0.1 check_reset_values("mid-search");

    // Assert en while fout goes unknown
    $display("en low, fout unknown");
    fout_running = 1'b0;
    fout = 1'bx;
    repeat (10) begin
      @(negedge clk_ref);
      check_reset_values("fout unknown");
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("wrong_reset_values = %0d", wrong_reset_values);
    if (unknown_outputs != 0 || wrong_reset_values != 0) $fatal(1, "tb_reset failed");
    $finish;
  end

endmodule
