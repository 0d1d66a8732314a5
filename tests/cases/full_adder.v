// One-bit full adder, in gates that a library of ci cells covers
module full_adder (a, b, carry_in, sum, carry_out);
  input a, b, carry_in;
  output sum, carry_out;
  wire half;

  assign half = a ^ b;
  assign sum = half ^ carry_in;
  assign carry_out = (a & b) | (half & carry_in);
endmodule
