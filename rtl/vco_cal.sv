// VCO band calibration

`timescale 1ns / 1ps

module vco_cal (
  input  logic       clk_ref,
  input  logic       en,
  input  logic       fout,
  output logic [4:0] band,
  output logic       hold,
  output logic       done
);

  localparam logic [6:0] TARGET = 7'd60;

  typedef enum logic [2:0] {SETTLE, WAIT, COUNT, READ, RESOLVE, FINISHED} phase_t;

  logic [1:0] arm;
  logic       rst_n;
  phase_t     phase;
  logic [3:0] timer;
  logic [4:0] probe;
  logic       recount;
  logic       divide;
  logic       window;
  logic [6:0] kept_distance;
  logic [6:0] rejected_distance;

  logic       half;
  logic [1:0] window_sync;
  logic [2:0] low;
  logic [3:0] high;
  logic       wrap;
  logic       full;
  logic       run;
  logic [6:0] count;

  logic       keep;
  logic [6:0] distance;

  // Synchronise reset release
  always_ff @(posedge clk_ref or negedge en)
    if (!en) arm <= 2'b00;
    else     arm <= {arm[0], 1'b1};

  assign rst_n = arm[1];

  // Divide fout by two
  // The flop is cleared while divide is low, so no gate sits on fout itself.
  always_ff @(posedge fout or negedge divide)
    if (!divide) half <= 1'b0;
    else         half <= ~half;

  // Count fout/2 edges inside the window
  // Divide rises three reference periods before the window opens, so a recovery
  // violation at its release only shifts the phase of fout/2 while nothing is counted.
  // The carry into the high bits and the stop at 127 are registered one edge
  // ahead, which keeps every path of this 1.5 ns domain to a few gates.
  assign run   = window_sync[1] && !full;
  assign count = {high, low};

  always_ff @(posedge half or negedge divide)
    if (!divide) begin
      window_sync <= 2'b00;
      low         <= '0;
      high        <= '0;
      wrap        <= 1'b0;
      full        <= 1'b0;
    end else begin
      window_sync <= {window_sync[0], window};
      if (run) low <= low + 3'd1;
      wrap <= run && low == 3'd7;
      if (wrap) high <= high + 4'd1;
      if (run && high == 4'd15 && low == 3'd6) full <= 1'b1;
    end

  // Judge the count
  // The count is read two reference periods after the window closes. The counter
  // has settled by then for any fout above about 320 MHz. A slower fout counts
  // under 26, and no value caught mid-change reaches 60, so the bit is kept either way.
  assign keep     = count <= TARGET;
  assign distance = keep ? TARGET - count : count - TARGET;

  // Sequence the search
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      phase             <= SETTLE;
      timer             <= 4'd14;
      band              <= 5'b10000;
      probe             <= 5'b10000;
      recount           <= 1'b0;
      divide            <= 1'b0;
      window            <= 1'b0;
      kept_distance     <= '0;
      rejected_distance <= '0;
      done              <= 1'b0;
    end else begin
      if (phase != FINISHED) timer <= timer - 4'd1;

      case (phase)
        SETTLE:
          if (timer == 4'd0) begin
            phase <= WAIT;
            timer <= 4'd3;
          end

        WAIT: begin
          divide <= 1'b1;
          if (timer == 4'd0) begin
            phase  <= COUNT;
            timer  <= 4'd15;
            window <= 1'b1;
          end
        end

        COUNT:
          if (timer == 4'd0) begin
            phase  <= READ;
            timer  <= 4'd1;
            window <= 1'b0;
          end

        READ:
          if (timer == 4'd0) begin
            divide <= 1'b0;

            // Store the distance of a kept or a rejected trial
            // The sixth window has no probe bit and always measures the result.
            if (keep || probe == 5'b00000) kept_distance <= distance;
            else                           rejected_distance <= distance;

            // Step to the next trial code
            if (probe[4:1] != 4'b0000) begin
              phase <= WAIT;
              timer <= 4'd3;
              band  <= (keep ? band : band & ~probe) | (probe >> 1);
            end else begin
              phase <= RESOLVE;
              if (!keep) band <= band & ~probe;
            end
            probe <= probe >> 1;
          end

        RESOLVE:
          // Count code 0 when no bit was kept, else pick the code nearer 60
          // A tie goes to the lower code, which the search already kept.
          if (band == 5'd0 && !recount) begin
            phase   <= WAIT;
            timer   <= 4'd3;
            recount <= 1'b1;
          end else begin
            phase <= FINISHED;
            done  <= 1'b1;
            if (band != 5'd31 && rejected_distance < kept_distance) band <= band + 5'd1;
          end

        default: ;
      endcase
    end

  assign hold = ~done;

endmodule
