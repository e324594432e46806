// COSQEF trim register reset test

`timescale 1ps / 1ps

module cosqef_ctrl_reset_tb;

  `include "cosqef_ctrl_checks.svh"

  bit armed;

  // flag an unknown output at any time after the first reset
  // $isunknown is called on each bus alone because Icarus 13 misreads it on a concatenation.
  always @(q or f) begin
    if (armed && ($isunknown(q) || $isunknown(f))) begin
      fail($sformatf("unknown output q %b, f %b", q, f));
    end
  end

  task shift_bits(input logic [8:0] word, input int first, input int last);
    for (int index = first; index >= last; index--) begin
      sdi = word[index];
      #(HALF_PS) sck = 1;
      #(HALF_PS) sck = 0;
    end
    sdi = 0;
  endtask

  task strobe;
    #(HALF_PS / 2) sle = 1;
    #(HALF_PS) sle = 0;
    #(HALF_PS / 2);
  endtask

  initial begin
    failures = 0;
    armed = 0;
    sck = 0;
    sdi = 0;
    sle = 0;

    // start high and pulse low, so that Verilator sees an edge
    rst_n = 1;
    #20000 rst_n = 0;
    armed = 1;
    #1000 check_codes(5'd0, 4'd8, "1 ns into the first reset");
    #39000 rst_n = 1;
    #20000 check_codes(5'd0, 4'd8, "after the first reset");

    // an ordinary load
    shift_bits(9'b10110_0111, 8, 0);
    strobe;
    check_codes(5'd22, 4'd7, "after loading 10110_0111");

    // reset in the middle of shifting a word
    shift_bits(9'b01101_0010, 8, 4);
    rst_n = 0;
    #1000 check_codes(5'd0, 4'd8, "reset while shifting");
    shift_bits(9'b01101_0010, 3, 0);
    check_codes(5'd0, 4'd8, "shifting under reset");

    // sle rising while rst_n is low must not load
    #(HALF_PS / 2) sle = 1;
    #1000 check_codes(5'd0, 4'd8, "sle rising under reset");
    #(HALF_PS - 1000) sle = 0;
    #(HALF_PS) rst_n = 1;
    #(HALF_PS) check_codes(5'd0, 4'd8, "after reset released");

    // a fresh word loads again
    shift_bits(9'b11001_0100, 8, 0);
    strobe;
    check_codes(5'd25, 4'd4, "after loading 11001_0100");

    // reset while sle is high clears the codes at once, and its release loads nothing
    shift_bits(9'b00111_1011, 8, 0);
    #(HALF_PS / 2) sle = 1;
    #1000 check_codes(5'd7, 4'd11, "after loading 00111_1011");
    rst_n = 0;
    #1000 check_codes(5'd0, 4'd8, "reset with sle high");
    #2000 rst_n = 1;
    #1000 check_codes(5'd0, 4'd8, "reset released with sle high");
    #(HALF_PS) sle = 0;
    #(HALF_PS) check_codes(5'd0, 4'd8, "sle fallen after the reset");

    // reset asserted exactly as sle rises
    shift_bits(9'b10010_1110, 8, 0);
    #(HALF_PS / 2);
    rst_n = 0;
    sle = 1;
    #1000 check_codes(5'd0, 4'd8, "reset and sle together");
    #(HALF_PS) sle = 0;
    #(HALF_PS) rst_n = 1;
    #(HALF_PS) check_codes(5'd0, 4'd8, "after reset and sle together");

    $display("failures = %0d", failures);
    $finish;
  end

  // stop a hung bench before it prints a failure count
  initial begin
    #10_000_000;
    $fatal(1, "the bench did not finish within 10 us");
  end

endmodule
