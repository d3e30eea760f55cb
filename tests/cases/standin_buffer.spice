* behavioural stand-in of the buffer, for the model fit's tests only
* OUT follows SOUT with a gain of 0.998 and an offset of -10 mV through one pole of 1 ns, behind 5 ohm.
.subckt buffer SOUT FBK OUT AVDD AVSS IBIAS EN EN_B
efollow follow_in AVSS SOUT AVSS 0.998
vshift follow_in shifted 10m
rpole shifted pole 1k
cpole pole AVSS 1p
edrive drive AVSS pole AVSS 1
rout drive OUT 5
ribias IBIAS AVSS 10k
.ends buffer
