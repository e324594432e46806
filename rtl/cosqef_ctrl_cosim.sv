// COSQEF trim register for d_cosim

`timescale 1ns / 1ps

// Pass one vector each way, because Verilator reorders separate ports.
module cosqef_ctrl_cosim (
    input  logic [3:0] serial,
    output logic [8:0] codes
);

  cosqef_ctrl ctrl (
      .sck  (serial[3]),
      .sdi  (serial[2]),
      .sle  (serial[1]),
      .rst_n(serial[0]),
      .q    (codes[8:4]),
      .f    (codes[3:0])
  );

endmodule
