// Two ci cells in series, with their side inputs on ports
module two_stage (in, side_first, side_second, out);
  input in, side_first, side_second;
  output out;
  wire mid;

  XNOR2xp5_ASAP7_75t_R first (.A(in), .B(side_first), .Y(mid));
  NAND2xp5_ASAP7_75t_R second (.A(mid), .B(side_second), .Y(out));
endmodule
