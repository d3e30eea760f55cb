* behavioural stand-in of the shaper, for the model fit's tests only
* SUM is held at VREF by an ideal amplifier with Ri = 7 kOhm from PZ and Rs = 21 kOhm (42 kOhm at high gain,
* 1 kOhm across it with RST high) back from its output. The output passes a 2 ns pole, then an RC of 30 ns,
* and SOUT is limited smoothly at AVDD - 0.3 V with a width of 20 mV.
.subckt shaper PZ VG SUM SOUT VREF AVDD AVSS IBIAS EN EN_B RST RST_B GAIN GAIN_B HOLD HOLD_B
rri PZ SUM 7k
eamplifier shaped 0 VREF SUM 1e6
brs shaped SUM i = v(shaped, SUM)/(21k*(1 + (v(GAIN) > v(AVDD)/2 ? 1 : 0))) + v(shaped, SUM)*(v(RST) > v(AVDD)/2 ? 1/1k : 0)
rdelay shaped delayed_in 2k
cdelay delayed_in 0 1p
edelay delayed 0 delayed_in 0 1
rrc delayed rc 30k
crc rc 0 1p
bsout SOUT 0 v = v(AVDD) - 0.3 - 0.02*ln(1 + exp((v(AVDD) - 0.3 - v(rc))/0.02))
ribias IBIAS AVSS 10k
.ends shaper

* ideal follower with no input capacitance
.subckt buffer SOUT FBK OUT AVDD AVSS IBIAS EN EN_B
efollower OUT AVSS SOUT AVSS 1
ribias IBIAS AVSS 10k
.ends buffer
