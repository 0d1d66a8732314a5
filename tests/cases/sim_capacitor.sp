* Test cell of the capacitance deck: a plain 1 fF capacitor on pin A
* Y is tied low through 1 Mohm, so A's only side state holds it at 0 V.
.subckt SIMCAP VSS VDD A Y
cpin A VSS 1f
rtie Y VSS 1meg
rsupply VDD VSS 1meg
.ends
