* behavioural stand-in of the bias, for the model fit's tests only
* With EN high, every output current rises as one pole of 15 ns to 50, 20 and 20 uA, and VREF is 1.5 V.
.subckt bias EN EN_B RST RST_B VREF IBCORE IBSHAPER IBBUFFER AVDD AVSS
benable target AVSS v = v(EN) > v(AVDD)/2 ? 1 : 0
rrise target level 15k
crise level AVSS 1p
gcore AVDD IBCORE level AVSS 50u
gshaper AVDD IBSHAPER level AVSS 20u
gbuffer AVDD IBBUFFER level AVSS 20u
vvref VREF AVSS 1.5
.ends bias
