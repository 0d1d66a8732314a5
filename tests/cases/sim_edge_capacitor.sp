* Test buffer whose pin A draws more charge rising than falling
* cpin loads A with 1 fF on both edges. cedge adds 0.5 fF while A rises, when the clamp holds its far end at VSS;
* while A falls the clamp is off and that end falls with A. The clamp's emission coefficient of 0.01 keeps its
* forward drop within a millivolt over the edge, so the charge stays that of the capacitor.
* Y copies A through 1 kohm from an ideal source, which draws nothing from A.
.subckt SIMEDGE VSS VDD A Y
cpin A VSS 1f
cedge A far 0.5f
dclamp far VSS clamp
rfar far VSS 1g
.model clamp d is=1e-12 n=0.01
ecopy copy VSS A VSS 1
rout copy Y 1k
rsupply VDD VSS 1meg
.ends
