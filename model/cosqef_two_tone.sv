// COSQEF two-tone record

`timescale 1ps / 1ps

module cosqef_two_tone;

  localparam int STEP_PS = 2;
  localparam real STEP = STEP_PS * 1.0e-12;
  localparam real TWO_PI = 6.283185307179586;
  localparam real SPACING_HZ = 5.0e6;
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

  // output amplitudes at two frequencies over a window of whole beat periods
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

  function automatic real dbm_of(input real emf);
    return 10.0 * $log10(emf * emf / (8.0 * 50.0 * 1.0e-3));
  endfunction

  integer q_code, f_code, side, level;
  real peak_hz, tone_dbm, gain_im3, unused, fundamental, im3, im3_emf, iip3;

  initial begin
    step_count = 0;
    first_v = 0.0;
    second_v = 0.0;
    if (!$value$plusargs("q=%d", q_code) || !$value$plusargs("f=%d", f_code)
        || !$value$plusargs("peak_hz=%f", peak_hz)) begin
      $fatal(1, "cosqef_two_tone: give +q=, +f= and +peak_hz= (model f0 less the carrier)");
    end
    q = q_code[4:0];
    f = f_code[3:0];

    // small-signal gain from the gates at the third-order product's frequency
    first_hz = peak_hz;
    first_v = SMALL_V;
    measure(peak_hz, peak_hz, gain_im3, unused);
    gain_im3 = gain_im3 / SMALL_V;

    // tones 5 and 10 MHz above, then below, the peak, so the product 2 f1 - f2 lands on it
    for (side = 1; side >= -1; side = side - 2) begin
      for (level = 0; level < 2; level = level + 1) begin
        tone_dbm = -45.0 + 5.0 * level;
        first_hz = peak_hz + side * SPACING_HZ;
        second_hz = peak_hz + side * 2.0 * SPACING_HZ;
        first_v = emf_volts(tone_dbm) * dut.source_to_gates;
        second_v = first_v;
        measure(first_hz, peak_hz, fundamental, im3);
        im3_emf = im3 / gain_im3 / dut.source_to_gates;
        iip3 = tone_dbm + (tone_dbm - dbm_of(im3_emf)) / 2.0;
        $display("two_tone %s %.1f dBm: fundamental %.4e V, im3 %.4e V, iip3 %.3f dBm",
                 side > 0 ? "above" : "below", tone_dbm, fundamental, im3, iip3);
        $display("iip3_%s_%0d_dbm = %.3f", side > 0 ? "above" : "below", level, iip3);
      end
    end
    $finish;
  end

endmodule
