* Test buffer whose pin A draws more charge rising than falling
* cpin loads A with 1 fF on both edges. bedge adds 0.5 fF only while A rises,
* as a current of 0.5 fF times the slope of A wherever that slope is positive.
* Y copies A through 1 kohm from an ideal source, which draws nothing from A.
.subckt SIMEDGE VSS VDD A Y
cpin A VSS 1f
bedge A VSS i=0.5f*ddt(v(A))*u(ddt(v(A)))
ecopy copy VSS A VSS 1
rout copy Y 1k
rsupply VDD VSS 1meg
.ends
