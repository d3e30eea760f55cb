* behavioural stand-in of the shaper, for measurement tests only: 0.8 mA from AVDD at low gain, 0.9 mA at high gain
.subckt shaper PZ VG SUM SOUT VREF AVDD AVSS IBIAS EN EN_B RST RST_B GAIN GAIN_B HOLD HOLD_B
bsupply AVDD AVSS i = v(GAIN, AVSS) > v(AVDD, AVSS)/2 ? 0.9m : 0.8m
routput SOUT AVSS 1meg
rsum SUM AVSS 1meg
.ends shaper
