// VCO real-number model

`timescale 1ns / 1fs

module vco_model (
  input  real        vctrl,
  input  real        vmid,
  input  logic       hold,
  input  logic       en,
  input  logic       pd,
  input  logic [4:0] band,
  output logic       fout
);

  localparam int CONTROL_POINTS = 25;
  localparam int BAND_POINTS = 5;
  localparam int LAW_POINTS = 8;

  // Fitted parameters of one corner
  // The converter current G is a table over control voltage and band current, because the
  // converter nears triode at the slow corners as the band current lifts vbp.
  real i_base;
  real i_bit [0:4];
  real control_grid [0:CONTROL_POINTS-1];
  real band_grid [0:BAND_POINTS-1];
  real converter [0:BAND_POINTS-1][0:CONTROL_POINTS-1];
  real law_current [0:LAW_POINTS-1];
  real law_frequency [0:LAW_POINTS-1];
  bit  loaded = 1'b0;

  // Mirror current and frequency
  // I = I_b + bit currents + G(control, band current), and ln f piecewise linear in ln I
  // through the fitted ring points, extended beyond them along the end segments.
  function automatic real band_current(input logic [4:0] code);
    real total = i_base;
    for (int k = 0; k < 5; k++)
      if (code[k]) total += i_bit[k];
    return total;
  endfunction

  function automatic real interpolate(input real x, input real x0, input real x1, input real y0, input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real converter_at(input int row, input real control);
    int k;
    if (control <= control_grid[0]) return converter[row][0];
    if (control >= control_grid[CONTROL_POINTS-1]) return converter[row][CONTROL_POINTS-1];
    k = 0;
    while (control > control_grid[k+1]) k++;
    return interpolate(control, control_grid[k], control_grid[k+1], converter[row][k], converter[row][k+1]);
  endfunction

  function automatic real converter_current(input real control, input real current);
    int row;
    if (current <= band_grid[0]) return converter_at(0, control);
    if (current >= band_grid[BAND_POINTS-1]) return converter_at(BAND_POINTS - 1, control);
    row = 0;
    while (current > band_grid[row+1]) row++;
    return interpolate(current, band_grid[row], band_grid[row+1],
                       converter_at(row, control), converter_at(row + 1, control));
  endfunction

  function automatic real mirror_current(input logic [4:0] code, input real control);
    real current = band_current(code);
    return current + converter_current(control, current);
  endfunction

  function automatic real frequency_of(input real current);
    int k = 0;
    while (k < LAW_POINTS - 2 && current > law_current[k+1]) k++;
    return $exp(interpolate($ln(current), $ln(law_current[k]), $ln(law_current[k+1]),
                            $ln(law_frequency[k]), $ln(law_frequency[k+1])));
  endfunction

  function automatic real frequency(input logic [4:0] code, input real control);
    return frequency_of(mirror_current(code, control));
  endfunction

  // Output at the present inputs
  // Each half period is timed from the inputs at its start, so a band or control change
  // moves the frequency within half a period and keeps the phase.
  real control;
  real half_period;

  // fout is low while pd is high or en is not high, as the divider's q is held there, and
  // unknown for an unknown pd, band or parameters.
  always begin
    if (pd === 1'b1 || en !== 1'b1) begin
      fout = 1'b0;
      @(en or pd);
    end else if (pd !== 1'b0 || !loaded || (^band) === 1'bx) begin
      fout = 1'bx;
      @(en or pd or band);
    end else begin
      control = hold === 1'b0 ? vctrl : vmid;
      half_period = 0.5e9 / frequency(band, control);
      #(half_period);
      if (en === 1'b1 && pd === 1'b0) fout = ~fout;
    end
  end

  // Parameter file
  // Each line is a name and its values; a corner's lines sit between "corner NAME" and "end".
  real values [0:CONTROL_POINTS-1];

  task automatic read_values(input int file, input logic [8*24-1:0] name, input int count);
    for (int k = 0; k < count; k++)
      if ($fscanf(file, "%f", values[k]) != 1)
        $fatal(1, "vco_model: %s needs %0d values", name, count);
  endtask

  task automatic load(input logic [8*1024-1:0] path, input logic [8*24-1:0] corner);
    int                file;
    logic [8*24-1:0]   word;
    logic [8*1024-1:0]  line;
    bit    found = 1'b0;
    int    converter_rows = 0;
    int    seen = 0;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "vco_model: cannot open %s", path);

    // Skip to the corner
    while (!found && $fscanf(file, "%s", word) == 1) begin
      if (word == "#") void'($fgets(line, file));
      else if (word == "corner" && $fscanf(file, "%s", word) == 1 && word == corner) found = 1'b1;
    end
    if (!found) $fatal(1, "vco_model: no corner %s in %s", corner, path);

    // Read its parameters
    forever begin
      if ($fscanf(file, "%s", word) != 1) $fatal(1, "vco_model: corner %s in %s has no end", corner, path);
      if (word == "end") break;
      case (word)
        "i_base": begin read_values(file, word, 1); i_base = values[0]; seen |= 1; end
        "i_bit": begin
          read_values(file, word, 5);
          for (int k = 0; k < 5; k++) i_bit[k] = values[k];
          seen |= 2;
        end
        "law_current": begin
          read_values(file, word, LAW_POINTS);
          for (int k = 0; k < LAW_POINTS; k++) law_current[k] = values[k];
          seen |= 4;
        end
        "law_frequency": begin
          read_values(file, word, LAW_POINTS);
          for (int k = 0; k < LAW_POINTS; k++) law_frequency[k] = values[k];
          seen |= 8;
        end
        "control_grid": begin
          read_values(file, word, CONTROL_POINTS);
          for (int k = 0; k < CONTROL_POINTS; k++) control_grid[k] = values[k];
          seen |= 16;
        end
        "band_grid": begin
          read_values(file, word, BAND_POINTS);
          for (int k = 0; k < BAND_POINTS; k++) band_grid[k] = values[k];
          seen |= 32;
        end
        "converter": begin
          if (converter_rows == BAND_POINTS) $fatal(1, "vco_model: more than %0d converter rows", BAND_POINTS);
          read_values(file, word, CONTROL_POINTS);
          for (int k = 0; k < CONTROL_POINTS; k++) converter[converter_rows][k] = values[k];
          converter_rows++;
        end
        default: $fatal(1, "vco_model: unknown parameter %s in %s", word, path);
      endcase
    end
    $fclose(file);

    if (seen != 63 || converter_rows != BAND_POINTS)
      $fatal(1, "vco_model: corner %s in %s lacks parameters", corner, path);
    loaded = 1'b1;
  endtask

  // Load from the command line where it names a file
  logic [8*1024-1:0] parameter_path;
  logic [8*24-1:0]  parameter_corner;

  initial
    if ($value$plusargs("vco_parameters=%s", parameter_path)) begin
      if (!$value$plusargs("vco_corner=%s", parameter_corner)) parameter_corner = "tt";
      load(parameter_path, parameter_corner);
    end

endmodule
