// one inverter between two ports, for the slew limit case
module one_inverter (in, out);
  input in;
  output out;
  INVx1_ASAP7_75t_R stage (.A(in), .Y(out));
endmodule
