// COSQEF model driven by one tone at an offset from the carrier
// The including module sets STEP_PS and declares the codes q and f.

  localparam real STEP = STEP_PS * 1.0e-12;
  localparam real TWO_PI = 6.283185307179586;

  real vin_re, vin_im;
  real vout_re, vout_im;

  cosqef_model #(.STEP_PS(STEP_PS)) dut (
      .vin_re(vin_re),
      .vin_im(vin_im),
      .q(q),
      .f(f),
      .vout_re(vout_re),
      .vout_im(vout_im)
  );

  // tone, phase carried on from step to step
  real offset_hz;
  real amplitude;
  real phase;

  always #(STEP_PS) begin
    phase = phase + TWO_PI * offset_hz * STEP;
    if (phase > TWO_PI) phase = phase - TWO_PI;
    if (phase < -TWO_PI) phase = phase + TWO_PI;
    vin_re = amplitude * $cos(phase);
    vin_im = amplitude * $sin(phase);
  end

  // gain of the settled tone, output over input
  task settled_gain(input real at_hz, input real volts, input int steps, output real gain);
    offset_hz = at_hz;
    amplitude = volts;
    repeat (steps) #(STEP_PS);
    gain = $sqrt(vout_re * vout_re + vout_im * vout_im) / volts;
  endtask
