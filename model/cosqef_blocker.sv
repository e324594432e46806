// COSQEF adjacent-channel record

`timescale 1ps / 1ps

module cosqef_blocker;

  localparam int STEP_PS = 2;
  localparam real STEP = STEP_PS * 1.0e-12;
  localparam real TWO_PI = 6.283185307179586;
  localparam int SETTLE_STEPS = 75000;
  localparam int WINDOW_STEPS = 100000;
  localparam real SMALL_V = 1.0e-4;
  localparam real WANTED_DBM = -60.0;
  localparam real BLOCKER_DBM = -30.0;
  localparam real BLOCKER_HZ = 100.0e6;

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

  // wanted tone and blocker at offsets from the carrier, time counted in steps
  real wanted_hz, blocker_hz, wanted_v, blocker_v;
  longint step_count;
  real now;

  always #(STEP_PS) begin
    step_count = step_count + 1;
    now = step_count * STEP;
    vin_re = wanted_v * $cos(TWO_PI * wanted_hz * now) + blocker_v * $cos(TWO_PI * blocker_hz * now);
    vin_im = wanted_v * $sin(TWO_PI * wanted_hz * now) + blocker_v * $sin(TWO_PI * blocker_hz * now);
  end

  // output amplitude at one frequency over a window of whole periods of every offset used
  task measure(input real at_hz, output real amplitude);
    real sum_re, sum_im;
    sum_re = 0.0;
    sum_im = 0.0;
    repeat (SETTLE_STEPS) #(STEP_PS);
    repeat (WINDOW_STEPS) begin
      #(STEP_PS);
      sum_re = sum_re + vout_re * $cos(TWO_PI * at_hz * now) + vout_im * $sin(TWO_PI * at_hz * now);
      sum_im = sum_im + vout_im * $cos(TWO_PI * at_hz * now) - vout_re * $sin(TWO_PI * at_hz * now);
    end
    amplitude = $sqrt(sum_re * sum_re + sum_im * sum_im) / WINDOW_STEPS;
  endtask

  function automatic real emf_volts(input real dbm);
    return $sqrt(8.0 * 50.0 * 1.0e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  integer q_code, f_code, index, side;
  real peak_hz, peak, amplitude, alone, blocked, rejection;
  real offsets[4];

  initial begin
    step_count = 0;
    offsets[0] = 20.0e6;
    offsets[1] = 50.0e6;
    offsets[2] = 100.0e6;
    offsets[3] = 200.0e6;
    wanted_v = 0.0;
    blocker_v = 0.0;
    if (!$value$plusargs("q=%d", q_code) || !$value$plusargs("f=%d", f_code)
        || !$value$plusargs("peak_hz=%f", peak_hz)) begin
      $fatal(1, "cosqef_blocker: give +q=, +f= and +peak_hz= (model f0 less the carrier)");
    end
    q = q_code[4:0];
    f = f_code[3:0];

    // small-signal rejection either side of the peak
    wanted_v = SMALL_V;
    wanted_hz = peak_hz;
    measure(wanted_hz, peak);
    for (side = 1; side >= -1; side = side - 2) begin
      for (index = 0; index < 4; index = index + 1) begin
        wanted_hz = peak_hz + side * offsets[index];
        measure(wanted_hz, amplitude);
        rejection = 20.0 * $log10(peak / amplitude);
        $display("rejection_%s_%0d_db = %.3f", side > 0 ? "above" : "below", $rtoi(offsets[index] / 1.0e6),
                 rejection);
      end
    end

    // wanted tone at the peak, alone and beside a blocker 100 MHz above, then below
    wanted_hz = peak_hz;
    wanted_v = emf_volts(WANTED_DBM) * dut.source_to_gates;
    measure(wanted_hz, alone);
    for (side = 1; side >= -1; side = side - 2) begin
      blocker_hz = peak_hz + side * BLOCKER_HZ;
      blocker_v = emf_volts(BLOCKER_DBM) * dut.source_to_gates;
      measure(wanted_hz, blocked);
      $display("blocker_loss_%s_db = %.4f", side > 0 ? "above" : "below", 20.0 * $log10(alone / blocked));
    end
    $finish;
  end

endmodule
