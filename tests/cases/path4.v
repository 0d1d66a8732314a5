// Four ci cells in series, with their side inputs on ports
module path4 (in, first_a, first_b, second_b, third_a1, third_a2, third_c, out);
  input in, first_a, first_b, second_b, third_a1, third_a2, third_c;
  output out;
  wire first_y, second_y, third_y;

  NOR3xp33_ASAP7_75t_R first (.A(first_a), .B(first_b), .C(in), .Y(first_y));
  XNOR2xp5_ASAP7_75t_R second (.A(first_y), .B(second_b), .Y(second_y));
  OAI211xp5_ASAP7_75t_R third (.A1(third_a1), .A2(third_a2), .B(second_y), .C(third_c), .Y(third_y));
  BUFx8_ASAP7_75t_R fourth (.A(third_y), .Y(out));
endmodule
