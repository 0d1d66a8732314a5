* Test NAND2 whose output switches at half the supply while its input moves a few millivolts
* cpin loads A with 0.5 fF and cpinb loads B with 0.3 fF. ccouple ties A to Y with 0.2 fF, the coupling whose
* Miller part is measured. Y is an ideal source: the inverse of A through a steep tanh while B is high, and
* VDD while B is low, so it draws nothing from A but through ccouple.
.subckt SIMMILLER VSS VDD A B Y
cpin A VSS 0.5f
cpinb B VSS 0.3f
ccouple A Y 0.2f
by Y VSS v = v(VDD,VSS) * (1 - 0.25 * (1 + tanh(200 * (v(A,VSS) - 0.5 * v(VDD,VSS)))) * (1 + tanh(200 * (v(B,VSS) - 0.5 * v(VDD,VSS)))))
.ends
