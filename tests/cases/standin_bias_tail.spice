* behavioural stand-in of the bias with a slow share, for the model fit's tests only
* With EN high, 90 % of every output current rises as one pole of 15 ns and 10 % as one pole of 60 ns, to 50,
* 20 and 20 uA, and VREF is 1.5 V.
.subckt bias EN EN_B RST RST_B VREF IBCORE IBSHAPER IBBUFFER AVDD AVSS
benable target AVSS v = v(EN) > v(AVDD)/2 ? 1 : 0
rrise target level 15k
crise level AVSS 1p
rslow target slow 60k
cslow slow AVSS 1p
bmix mix AVSS v = 0.9*v(level) + 0.1*v(slow)
gcore AVDD IBCORE mix AVSS 50u
gshaper AVDD IBSHAPER mix AVSS 20u
gbuffer AVDD IBBUFFER mix AVSS 20u
vvref VREF AVSS 1.5
.ends bias
