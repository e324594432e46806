// COSQEF complex-envelope model

`timescale 1ps / 1ps

module cosqef_model #(
    parameter int STEP_PS = 2
) (
    input  real        vin_re,
    input  real        vin_im,
    input  logic [4:0] q,
    input  logic [3:0] f,
    output real        vout_re,
    output real        vout_im
);

  localparam int COMPRESSION_POINTS = 13;
  localparam real STEP = STEP_PS * 1.0e-12;
  localparam real TWO_PI = 6.283185307179586;

  // one corner's parameters, differential, from the file named by +cosqef_params=
  // Lines that begin with # are notes.
  real carrier_hz;
  real gm_re, gm_im;
  real inductance;
  real conductance_slope;
  real tank_g[16];
  real tank_c[16];
  real gneg[32];
  real cneg[32];
  real compression_v[COMPRESSION_POINTS];
  real compression_g[COMPRESSION_POINTS];
  real buffer_re, buffer_im;
  real source_to_gates;

  // tank voltage envelope, V peak, differential
  // Nothing here is given a value in its declaration: Icarus may run such an
  // initialiser after the initial block below, which would clear loaded.
  real v_re;
  real v_im;
  bit  loaded;

  integer params_file;
  string params_name;

  // read the next "key value" line, passing over lines that begin with #
  task automatic read_value(input string name, output real value);
    string line, key;
    integer count;
    line = "#";
    while (line.len() == 0 || line[0] == "#" || line[0] == "\n") begin
      if ($feof(params_file) || $fgets(line, params_file) == 0) begin
        $fatal(1, "cosqef_model: %s: ends before %s", params_name, name);
      end
    end
    count = $sscanf(line, "%s %g", key, value);
    if (count != 2 || key != name) begin
      $fatal(1, "cosqef_model: %s: expected %s, read '%s' (%0d fields)", params_name, name, key,
             count);
    end
  endtask

  // read the parameters before the first step
  initial begin
    if (!$value$plusargs("cosqef_params=%s", params_name)) begin
      $fatal(1, "cosqef_model: no +cosqef_params= file given");
    end
    params_file = $fopen(params_name, "r");
    if (params_file == 0) begin
      $fatal(1, "cosqef_model: cannot open %s", params_name);
    end
    v_re = 0.0;
    v_im = 0.0;
    read_value("carrier_hz", carrier_hz);
    read_value("gm_re", gm_re);
    read_value("gm_im", gm_im);
    read_value("inductance", inductance);
    read_value("conductance_slope", conductance_slope);
    for (int code = 0; code < 16; code++) begin
      read_value($sformatf("tank_g_f%0d", code), tank_g[code]);
      read_value($sformatf("tank_c_f%0d", code), tank_c[code]);
    end
    for (int code = 0; code < 32; code++) begin
      read_value($sformatf("gneg_q%0d", code), gneg[code]);
      read_value($sformatf("cneg_q%0d", code), cneg[code]);
    end
    for (int point = 0; point < COMPRESSION_POINTS; point++) begin
      read_value($sformatf("compression_v%0d", point), compression_v[point]);
      read_value($sformatf("compression_g%0d", point), compression_g[point]);
    end
    read_value("buffer_re", buffer_re);
    read_value("buffer_im", buffer_im);
    read_value("source_to_gates", source_to_gates);
    $fclose(params_file);

    // refuse a table that interpolation cannot walk
    if (compression_v[0] != 0.0) begin
      $fatal(1, "cosqef_model: %s: the compression table must start at 0 V", params_name);
    end
    for (int point = 1; point < COMPRESSION_POINTS; point++) begin
      if (compression_v[point] <= compression_v[point-1]) begin
        $fatal(1, "cosqef_model: %s: compression amplitudes must rise", params_name);
      end
    end
    if (inductance <= 0.0 || carrier_hz <= 0.0) begin
      $fatal(1, "cosqef_model: %s: inductance and carrier must be positive", params_name);
    end
    loaded = 1;
  end

  // rise of the tank's conductance with amplitude, as the negative-gm pair compresses
  // The table is walked in the square of the amplitude, which follows a square-law
  // pair's loss of Gneg exactly at small amplitudes.
  function automatic real compression(input real amplitude_squared);
    real share;
    for (int point = 1; point < COMPRESSION_POINTS; point++) begin
      if (amplitude_squared < compression_v[point] * compression_v[point]) begin
        share = (amplitude_squared - compression_v[point-1] * compression_v[point-1])
              / (compression_v[point] * compression_v[point] - compression_v[point-1] * compression_v[point-1]);
        return compression_g[point-1] + share * (compression_g[point] - compression_g[point-1]);
      end
    end
    return compression_g[COMPRESSION_POINTS-1];
  endfunction

  // (2C - j dG/dw) dV/dt = Gm Vin - (Gp - Gneg(|V|)) V + j 2C (w0 - wc) V, forward Euler
  // The spiral's loss falls with frequency; dG/dw moves the peak about 5 MHz up from w0.
  real capacitance, conductance, w0, detune, slope;
  real drive_re, drive_im, current_re, current_im, divisor;

  always #(STEP_PS) begin
    if (!loaded || $isunknown(q) || $isunknown(f)) begin
      // An unknown code holds the tank at rest, as before the first reset.
      v_re = 0.0;
      v_im = 0.0;
    end else begin
      capacitance = tank_c[f] + cneg[q];
      conductance = tank_g[f] - gneg[q] + compression(v_re * v_re + v_im * v_im);
      w0 = 1.0 / $sqrt(inductance * capacitance);
      detune = w0 - TWO_PI * carrier_hz;
      slope = conductance_slope / TWO_PI;

      drive_re = gm_re * vin_re - gm_im * vin_im;
      drive_im = gm_re * vin_im + gm_im * vin_re;
      current_re = drive_re - conductance * v_re - 2.0 * capacitance * detune * v_im;
      current_im = drive_im - conductance * v_im + 2.0 * capacitance * detune * v_re;

      // divide by 2C - j dG/dw
      divisor = 4.0 * capacitance * capacitance + slope * slope;
      v_re = v_re + STEP * (2.0 * capacitance * current_re - slope * current_im) / divisor;
      v_im = v_im + STEP * (2.0 * capacitance * current_im + slope * current_re) / divisor;
    end
    vout_re = buffer_re * v_re - buffer_im * v_im;
    vout_im = buffer_re * v_im + buffer_im * v_re;
  end

endmodule
