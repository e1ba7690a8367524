// Exhaustive test of mul4x4_csa: all 256 operand pairs against a*b.
// Prints one line per mismatch and ends with `RESULT pairs=<n> errors=<n>`.
`timescale 1ns/1ps
module tb_mul4x4;
  reg  [3:0] a, b;
  wire [7:0] p;
  integer i, pairs, errors;
  mul4x4_csa dut (.a(a), .b(b), .p(p));
  initial begin
    pairs = 0; errors = 0;
    for (i = 0; i < 256; i = i + 1) begin
      a = i[7:4]; b = i[3:0];
      #20;
      pairs = pairs + 1;
      if (p !== a * b) begin
        errors = errors + 1;
        $display("MISMATCH a=%0d b=%0d p=%0d expected=%0d", a, b, p, a * b);
      end
    end
    $display("RESULT pairs=%0d errors=%0d", pairs, errors);
    $finish;
  end
endmodule
