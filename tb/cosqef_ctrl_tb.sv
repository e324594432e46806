// COSQEF trim register testbench

`timescale 1ps / 1ps

module cosqef_ctrl_tb;

  // The model steps at 4 ps, twice its default, to halve the run time. Against 2 ps
  // the printed gains agree to 0.01 dB and the peaks to 0.1 MHz.
  localparam int STEP_PS = 4;
  localparam real TONE_V = 1.0e-4;
  localparam int SWEEP_POINTS = 21;
  localparam real SWEEP_HZ = 20.0e6;

  `include "cosqef_ctrl_checks.svh"

  `include "cosqef_tone.svh"

  logic [4:0] held_q;
  logic [3:0] held_f;

  task settled_gain_db(input real at_hz, input int settle_ns, output real gain_db);
    real gain;
    settled_gain(at_hz, TONE_V, settle_ns * 1000 / STEP_PS, gain);
    gain_db = 20.0 * $log10(gain);
  endtask

  // sweep the tone and fit a parabola in dB to the best three points
  task peak_offset(input int settle_ns, output real peak_hz);
    real gains[SWEEP_POINTS];
    real left, middle, right;
    int best;
    best = 0;
    for (int point = 0; point < SWEEP_POINTS; point++) begin
      settled_gain_db((point - (SWEEP_POINTS - 1) / 2) * SWEEP_HZ, settle_ns, gains[point]);
      if (gains[point] > gains[best]) best = point;
    end
    if (best == 0 || best == SWEEP_POINTS - 1) begin
      fail($sformatf("q %0d, f %0d: the peak lies at the sweep's edge", q, f));
      peak_hz = (best - (SWEEP_POINTS - 1) / 2) * SWEEP_HZ;
    end else begin
      left = gains[best-1];
      middle = gains[best];
      right = gains[best+1];
      peak_hz = (best - (SWEEP_POINTS - 1) / 2 + 0.5 * (left - right) / (left - 2.0 * middle + right))
              * SWEEP_HZ;
    end
    offset_hz = 0.0;
  endtask

  // shift a word in MSB first at 50 MHz, then strobe sle with sck low
  // The codes loaded last must hold at every sck edge and until sle rises.
  task load_word(input logic [8:0] word, input int bits = 9);
    for (int index = bits - 1; index >= 0; index--) begin
      sdi = index < 9 ? word[index] : ~word[8];
      #(HALF_PS) sck = 1;
      #1000 check_codes(held_q, held_f, $sformatf("holding while bit %0d is shifted", index));
      #(HALF_PS - 1000) sck = 0;
    end
    sdi = 0;
    #(HALF_PS / 2) check_codes(held_q, held_f, "before sle");
    sle = 1;
    #1000 check_codes(word[8:4], word[3:0], $sformatf("after loading %b_%b", word[8:4], word[3:0]));
    #(HALF_PS - 1000) sle = 0;
    #(HALF_PS) check_codes(word[8:4], word[3:0], "after sle falls");
    held_q = word[8:4];
    held_f = word[3:0];
  endtask

  real gain_q11, gain_q24, peak_f5, peak_f15;

  initial begin
    failures = 0;
    offset_hz = 0.0;
    amplitude = TONE_V;
    sck = 0;
    sdi = 0;
    sle = 0;

    // start with rst_n high, then pulse it
    rst_n = 1;
    #20000 rst_n = 0;
    #1000 check_codes(5'd0, 4'd8, "during reset");
    #40000 rst_n = 1;
    #20000 check_codes(5'd0, 4'd8, "after reset");
    held_q = 5'd0;
    held_f = 4'd8;

    // q = 11, f = 8 and its gain at the carrier
    load_word(9'b01011_1000);
    settled_gain_db(0.0, 100, gain_q11);
    $display("gain at the carrier after loading q 11, f 8: %.2f dB", gain_q11);

    // q = 24 at the same f, a higher gain at the carrier
    load_word(9'b11000_1000);
    settled_gain_db(0.0, 250, gain_q24);
    $display("gain at the carrier after loading q 24, f 8: %.2f dB", gain_q24);
    if (!(gain_q24 > gain_q11 + 3.0)) begin
      fail($sformatf("gain at the carrier rose by %.2f dB from q 11 to 24, expected over 3 dB",
                     gain_q24 - gain_q11));
    end

    // q = 24, f = 5 and its peak
    load_word(9'b11000_0101);
    peak_offset(80, peak_f5);
    $display("peak after loading q 24, f 5: %.1f MHz from the carrier", peak_f5 / 1.0e6);

    // q = 0, f = 15, a peak at least five codes lower
    load_word(9'b00000_1111);
    peak_offset(20, peak_f15);
    $display("peak after loading q 0, f 15: %.1f MHz from the carrier", peak_f15 / 1.0e6);
    if (!(peak_f5 - peak_f15 > 100.0e6)) begin
      fail($sformatf("the peak moved by %.1f MHz from f 5 to 15, expected over 100 MHz",
                     (peak_f5 - peak_f15) / 1.0e6));
    end

    // a word of twelve bits, whose first three fall out of the register
    load_word(9'b10110_0011, 12);

    $display("failures = %0d", failures);
    $finish;
  end

  // stop a hung bench before it prints a failure count
  initial begin
    #20_000_000;
    $fatal(1, "the bench did not finish within 20 us");
  end

endmodule
