// COSQEF serial trim register

`timescale 1ns / 1ps

module cosqef_ctrl (
    input  logic       sck,
    input  logic       sdi,
    input  logic       sle,
    input  logic       rst_n,
    output logic [4:0] q,
    output logic [3:0] f
);

  logic [8:0] shift;

  // shift the word in, q4 first and f0 last
  always_ff @(posedge sck) begin
    shift <= {shift[7:0], sdi};
  end

  // load both codes at once, so the filter never sees half a word
  always_ff @(posedge sle or negedge rst_n) begin
    if (!rst_n) begin
      q <= 5'd0;
      f <= 4'd8;
    end else begin
      q <= shift[8:4];
      f <= shift[3:0];
    end
  end

endmodule
