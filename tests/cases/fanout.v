// Fan-out path with sixteen pins on one net
module fanout (in, first_a, third_a, fourth_b, fourth_c, load4_b, load5_b, load6_a, load7_a, load8_b, load9_a,
    load10_b, load11_b, load12_a, load13_a, load13_b, load14_a2, load14_b, load14_c, out, load1_y, load2_y, load3_y,
    load4_y, load5_y, load6_y, load7_y, load8_y, load9_y, load10_y, load11_y, load12_y, load13_y, load14_y, load15_y);
  input in, first_a, third_a, fourth_b, fourth_c, load4_b, load5_b, load6_a, load7_a, load8_b, load9_a, load10_b,
    load11_b, load12_a, load13_a, load13_b, load14_a2, load14_b, load14_c;
  output out, load1_y, load2_y, load3_y, load4_y, load5_y, load6_y, load7_y, load8_y, load9_y, load10_y, load11_y,
    load12_y, load13_y, load14_y, load15_y;
  wire first_y, second_y, third_y, fourth_y;

  NAND2xp5_ASAP7_75t_R first (.A(first_a), .B(in), .Y(first_y));
  INVx1_ASAP7_75t_R second (.A(first_y), .Y(second_y));
  XNOR2xp5_ASAP7_75t_L third (.A(third_a), .B(second_y), .Y(third_y));
  NOR3xp33_ASAP7_75t_R fourth (.A(third_y), .B(fourth_b), .C(fourth_c), .Y(fourth_y));
  BUFx8_ASAP7_75t_R fifth (.A(fourth_y), .Y(out));

  // load cells on second_y
  INVx1_ASAP7_75t_R load1 (.A(second_y), .Y(load1_y));
  INVx1_ASAP7_75t_L load2 (.A(second_y), .Y(load2_y));
  INVx1_ASAP7_75t_SL load3 (.A(second_y), .Y(load3_y));
  NAND2xp5_ASAP7_75t_R load4 (.A(second_y), .B(load4_b), .Y(load4_y));
  NAND2xp5_ASAP7_75t_L load5 (.A(second_y), .B(load5_b), .Y(load5_y));
  NAND2xp5_ASAP7_75t_L load6 (.A(load6_a), .B(second_y), .Y(load6_y));
  NAND2xp5_ASAP7_75t_SL load7 (.A(load7_a), .B(second_y), .Y(load7_y));
  XNOR2xp5_ASAP7_75t_R load8 (.A(second_y), .B(load8_b), .Y(load8_y));
  XNOR2xp5_ASAP7_75t_R load9 (.A(load9_a), .B(second_y), .Y(load9_y));
  XNOR2xp5_ASAP7_75t_L load10 (.A(second_y), .B(load10_b), .Y(load10_y));
  XNOR2xp5_ASAP7_75t_SL load11 (.A(second_y), .B(load11_b), .Y(load11_y));
  XNOR2xp5_ASAP7_75t_SL load12 (.A(load12_a), .B(second_y), .Y(load12_y));
  NOR3xp33_ASAP7_75t_R load13 (.A(load13_a), .B(load13_b), .C(second_y), .Y(load13_y));
  OAI211xp5_ASAP7_75t_R load14 (.A1(second_y), .A2(load14_a2), .B(load14_b), .C(load14_c), .Y(load14_y));
  BUFx8_ASAP7_75t_R load15 (.A(second_y), .Y(load15_y));
endmodule
