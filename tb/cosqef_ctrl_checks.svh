// COSQEF trim register under test, with its checks

  localparam int HALF_PS = 10000;

  logic sck, sdi, sle, rst_n;
  logic [4:0] q;
  logic [3:0] f;

  cosqef_ctrl ctrl (
      .sck(sck),
      .sdi(sdi),
      .sle(sle),
      .rst_n(rst_n),
      .q(q),
      .f(f)
  );

  int failures;

  // Every task is static. vvp 13 crashed when an automatic task passed an element of
  // its own array as an output to another automatic task.
  task fail(input string message);
    failures++;
    $display("FAIL at %0t ps: %s", $time, message);
  endtask

  task check_codes(input logic [4:0] want_q, input logic [3:0] want_f, input string where);
    if ($isunknown(q) || $isunknown(f) || q !== want_q || f !== want_f) begin
      fail($sformatf("%s: read q %b, f %b, expected q %0d, f %0d", where, q, f, want_q, want_f));
    end
  endtask
