* behavioural stand-ins of the channel's blocks except the shaper, for measurement tests only
* Each block draws a constant current from its AVDD pin: bias 0.4 mA, core 4.9 mA in physics mode and 4.7 mA in
* test mode, buffer 0.6 mA, each level shifter 20 uA from AVDD and 2 uA from DVDD. A level shifter's outputs are
* its input and its complement at AVDD level.
.subckt levelshift A Y YB DVDD AVDD AVSS
by Y AVSS v = v(A, AVSS)/v(DVDD, AVSS)*v(AVDD, AVSS)
byb YB AVSS v = (1 - v(A, AVSS)/v(DVDD, AVSS))*v(AVDD, AVSS)
ihigh AVDD AVSS 20u
ilow DVDD AVSS 2u
.ends levelshift

.subckt bias EN EN_B VREF IBCORE IBSHAPER IBBUFFER AVDD AVSS
isupply AVDD AVSS 0.4m
rvref VREF AVSS 1meg
rcore IBCORE AVSS 1meg
rshaper IBSHAPER AVSS 1meg
rbuffer IBBUFFER AVSS 1meg
.ends bias

.subckt core IN FB PZ AVDD AVSS IBIAS EN EN_B PRE PRE_B RST RST_B MODE MODE_B
bsupply AVDD AVSS i = v(MODE, AVSS) > v(AVDD, AVSS)/2 ? 4.9m : 4.7m
rinput IN AVSS 1meg
rfeedback FB AVSS 1meg
routput PZ AVSS 1meg
.ends core

.subckt buffer SOUT FBK OUT AVDD AVSS IBIAS EN EN_B
isupply AVDD AVSS 0.6m
routput OUT AVSS 1meg
rinput SOUT AVSS 1meg
.ends buffer
