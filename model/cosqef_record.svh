// COSQEF model driven by two tones, for the records

  localparam int STEP_PS = 2;
  localparam real STEP = STEP_PS * 1.0e-12;
  localparam real TWO_PI = 6.283185307179586;
  localparam int SETTLE_STEPS = 75000;
  localparam int WINDOW_STEPS = 100000;
  localparam real SMALL_V = 1.0e-4;

  real vin_re, vin_im;
  real vout_re, vout_im;
  logic [4:0] q;
  logic [3:0] f;

  cosqef_model #(.STEP_PS(STEP_PS)) dut (
      .vin_re(vin_re),
      .vin_im(vin_im),
      .q(q),
      .f(f),
      .vout_re(vout_re),
      .vout_im(vout_im)
  );

  // two tones at offsets from the carrier, time counted in steps
  real first_hz, second_hz, first_v, second_v;
  longint step_count;
  real now;

  always #(STEP_PS) begin
    step_count = step_count + 1;
    now = step_count * STEP;
    vin_re = first_v * $cos(TWO_PI * first_hz * now) + second_v * $cos(TWO_PI * second_hz * now);
    vin_im = first_v * $sin(TWO_PI * first_hz * now) + second_v * $sin(TWO_PI * second_hz * now);
  end

  // output amplitudes at two frequencies over a 200 ns window, whole periods of every
  // offset used (5 MHz and its multiples)
  task measure(input real at_first_hz, input real at_second_hz, output real first_amplitude,
               output real second_amplitude);
    real first_re, first_im, second_re, second_im;
    first_re = 0.0;
    first_im = 0.0;
    second_re = 0.0;
    second_im = 0.0;
    repeat (SETTLE_STEPS) #(STEP_PS);
    repeat (WINDOW_STEPS) begin
      #(STEP_PS);
      first_re = first_re + vout_re * $cos(TWO_PI * at_first_hz * now) + vout_im * $sin(TWO_PI * at_first_hz * now);
      first_im = first_im + vout_im * $cos(TWO_PI * at_first_hz * now) - vout_re * $sin(TWO_PI * at_first_hz * now);
      second_re = second_re + vout_re * $cos(TWO_PI * at_second_hz * now) + vout_im * $sin(TWO_PI * at_second_hz * now);
      second_im = second_im + vout_im * $cos(TWO_PI * at_second_hz * now) - vout_re * $sin(TWO_PI * at_second_hz * now);
    end
    first_amplitude = $sqrt(first_re * first_re + first_im * first_im) / WINDOW_STEPS;
    second_amplitude = $sqrt(second_re * second_re + second_im * second_im) / WINDOW_STEPS;
  endtask

  function automatic real emf_volts(input real dbm);
    return $sqrt(8.0 * 50.0 * 1.0e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  // read the codes and the model's f0, less the carrier, from the plusargs
  integer q_code, f_code;
  real peak_hz;

  task read_plusargs(input string name);
    step_count = 0;
    first_v = 0.0;
    second_v = 0.0;
    if (!$value$plusargs("q=%d", q_code) || !$value$plusargs("f=%d", f_code)
        || !$value$plusargs("peak_hz=%f", peak_hz)) begin
      $fatal(1, "%s: give +q=, +f= and +peak_hz= (model f0 less the carrier)", name);
    end
    q = q_code[4:0];
    f = f_code[3:0];
  endtask
