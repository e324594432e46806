// COSQEF two-tone record

`timescale 1ps / 1ps

module cosqef_two_tone;

  localparam real SPACING_HZ = 5.0e6;

  `include "cosqef_record.svh"

  function automatic real dbm_of(input real emf);
    return 10.0 * $log10(emf * emf / (8.0 * 50.0 * 1.0e-3));
  endfunction

  integer side, level;
  real tone_dbm, gain_im3, unused, fundamental, im3, im3_emf, iip3;

  initial begin
    read_plusargs("cosqef_two_tone");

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
