// COSQEF adjacent-channel record

`timescale 1ps / 1ps

module cosqef_blocker;

  localparam real WANTED_DBM = -60.0;
  localparam real BLOCKER_DBM = -30.0;
  localparam real BLOCKER_HZ = 100.0e6;

  `include "cosqef_record.svh"

  integer index, side;
  real peak, amplitude, alone, blocked, unused;
  real offsets[4];

  initial begin
    read_plusargs("cosqef_blocker");
    offsets[0] = 20.0e6;
    offsets[1] = 50.0e6;
    offsets[2] = 100.0e6;
    offsets[3] = 200.0e6;

    // small-signal rejection either side of the peak
    first_v = SMALL_V;
    first_hz = peak_hz;
    measure(first_hz, first_hz, peak, unused);
    for (side = 1; side >= -1; side = side - 2) begin
      for (index = 0; index < 4; index = index + 1) begin
        first_hz = peak_hz + side * offsets[index];
        measure(first_hz, first_hz, amplitude, unused);
        $display("rejection_%s_%0d_db = %.3f", side > 0 ? "above" : "below", $rtoi(offsets[index] / 1.0e6),
                 20.0 * $log10(peak / amplitude));
      end
    end

    // wanted tone at the peak, alone and beside a blocker 100 MHz above, then below
    first_hz = peak_hz;
    first_v = emf_volts(WANTED_DBM) * dut.source_to_gates;
    measure(first_hz, first_hz, alone, unused);
    for (side = 1; side >= -1; side = side - 2) begin
      second_hz = peak_hz + side * BLOCKER_HZ;
      second_v = emf_volts(BLOCKER_DBM) * dut.source_to_gates;
      measure(first_hz, first_hz, blocked, unused);
      $display("blocker_loss_%s_db = %.4f", side > 0 ? "above" : "below", 20.0 * $log10(alone / blocked));
    end
    $finish;
  end

endmodule
