// COSQEF model response at fixed codes

`timescale 1ps / 1ps

module cosqef_response;

  localparam int STEP_PS = 2;
  localparam real SMALL_V = 1.0e-4;
  localparam int SETTLE_STEPS = 20000;
  localparam int COARSE_POINTS = 21;
  localparam real COARSE_HZ = 6.0e6;
  localparam int FINE_POINTS = 13;
  localparam real FINE_HZ = 1.0e6;
  localparam int LEVELS = 61;
  localparam real FIRST_DBM = -40.0;
  localparam real LEVEL_DB = 0.5;
  localparam int LEVEL_STEPS = 20000;

  logic [4:0] q;
  logic [3:0] f;

  `include "cosqef_tone.svh"

  integer q_code, f_code;
  real gains[COARSE_POINTS];
  real fine_gains[FINE_POINTS];
  real best_hz, peak_hz, peak_gain, left, middle, right, shift;
  real carrier_hz, small_gain, gain, level_dbm, emf, last_dbm, last_db, level_db, ip1db_dbm;
  int best, point, level;

  initial begin
    if (!$value$plusargs("q=%d", q_code) || !$value$plusargs("f=%d", f_code)) begin
      $fatal(1, "cosqef_response: give +q= and +f=");
    end
    q = q_code[4:0];
    f = f_code[3:0];
    #(STEP_PS);
    carrier_hz = dut.carrier_hz;

    // sweep coarsely around the carrier
    best = 0;
    for (point = 0; point < COARSE_POINTS; point++) begin
      settled_gain((point - (COARSE_POINTS - 1) / 2) * COARSE_HZ, SMALL_V, SETTLE_STEPS, gain);
      gains[point] = gain;
      if (gains[point] > gains[best]) best = point;
    end
    if (best == 0 || best == COARSE_POINTS - 1) begin
      $fatal(1, "cosqef_response: the peak lies at the sweep's edge");
    end
    best_hz = (best - (COARSE_POINTS - 1) / 2) * COARSE_HZ;

    // sweep finely around the best point, then fit a parabola to the peak
    best = 0;
    for (point = 0; point < FINE_POINTS; point++) begin
      settled_gain(best_hz + (point - (FINE_POINTS - 1) / 2) * FINE_HZ, SMALL_V, SETTLE_STEPS, gain);
      fine_gains[point] = gain;
      if (fine_gains[point] > fine_gains[best]) best = point;
    end
    if (best == 0 || best == FINE_POINTS - 1) begin
      $fatal(1, "cosqef_response: the fine sweep's peak lies at its edge");
    end
    left = fine_gains[best-1];
    middle = fine_gains[best];
    right = fine_gains[best+1];
    shift = 0.5 * (left - right) / (left - 2.0 * middle + right);
    peak_hz = best_hz + (best - (FINE_POINTS - 1) / 2 + shift) * FINE_HZ;
    peak_gain = middle - 0.25 * (left - right) * shift;
    $display("model_f0_mhz = %.3f", (carrier_hz + peak_hz) / 1.0e6);
    $display("model_gain_db = %.4f", 20.0 * $log10(peak_gain));

    // step the available source power at the peak until the gain falls by 1 dB
    settled_gain(peak_hz, SMALL_V, SETTLE_STEPS, small_gain);
    ip1db_dbm = 0.0;
    last_dbm = FIRST_DBM;
    last_db = 0.0;
    for (level = 0; level < LEVELS; level++) begin
      level_dbm = FIRST_DBM + level * LEVEL_DB;
      emf = $sqrt(8.0 * 50.0 * 1.0e-3 * 10.0 ** (level_dbm / 10.0));
      settled_gain(peak_hz, emf * dut.source_to_gates, LEVEL_STEPS, gain);
      level_db = 20.0 * $log10(gain / small_gain);
      if (level_db <= -1.0) begin
        ip1db_dbm = last_dbm + (-1.0 - last_db) / (level_db - last_db) * (level_dbm - last_dbm);
        break;
      end
      last_dbm = level_dbm;
      last_db = level_db;
    end
    if (ip1db_dbm == 0.0) begin
      $fatal(1, "cosqef_response: no 1 dB compression up to %.1f dBm", level_dbm);
    end
    $display("model_ip1db_dbm = %.3f", ip1db_dbm);
    $finish;
  end

endmodule
