* stand-in of the channel for the noise summary's measurement tests
* IN is held 1.2 V below AVDD and OUT reads the current that leaves IN at 1 V/uA, so every noise current into IN
* reaches OUT with the same gain. Each block is a subcircuit under the channel's instance name. Its resistor is an
* r3_cmc device of exactly rsh l / w between IN and a node held at IN's level, with its body there too, so it
* carries no DC current and gives 4kT/R. Each block's share is then its conductance over the sum with the pad
* leakage's 2qI.
* standin_input = 0: core 1 MOhm, bias 0.5 MOhm, shaper 2 MOhm, level shifter 4 MOhm, buffer 0.8 MOhm at high
* gain only, and a PMOS with every terminal on IN in the core, whose noise stays inside it
* standin_input = 1: no resistors, and two PMOS sources into IN in the core at the same bias, xm0 with its gate on
* IN and xin1 of three times its m with its gate on the held node, behind two noiseless poles at 1 MHz that keep
* their gate noise out
.param standin_input=0
.model standin_noise_rppd r3_cmc rsh=1000

.subckt arbpulse IN OUT AVDD AVSS DVDD ENABLE PRECHARGE RESET HOLD MODE GAIN
xchannel IN OUT AVDD AVSS DVDD GAIN arbpulse_open
.ends arbpulse

.subckt arbpulse_open IN OUT AVDD AVSS DVDD GAIN
vsense IN held 0
bheld held AVDD v=-1.2
vquiet quiet held 0
.if (standin_input == 0)
hout OUT AVSS vsense 1meg
.else
hout raw AVSS vsense 1meg
gfirst 0 first raw 0 1m
gfirst_load first 0 first 0 1m
cfirst first 0 159.155p
gout 0 OUT first 0 1m
gout_load OUT 0 OUT 0 1m
cout OUT 0 159.155p
.endif
xcore IN quiet AVDD AVSS DVDD GAIN core
xbias IN quiet AVDD AVSS DVDD GAIN bias
xshaper IN quiet AVDD AVSS DVDD GAIN shaper
xbuffer IN quiet AVDD AVSS DVDD GAIN buffer
xshift_reset IN quiet AVDD AVSS DVDD GAIN levelshift
.ends arbpulse_open

.subckt core IN QUIET AVDD AVSS DVDD GAIN
.if (standin_input == 0)
nr1 IN QUIET QUIET thermal standin_noise_rppd l=1000u w=1u
xm0 IN IN IN IN sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.else
xm0 IN IN AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin1 IN QUIET AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.endif
.ends core

.subckt bias IN QUIET AVDD AVSS DVDD GAIN
.if (standin_input == 0)
nr1 IN QUIET QUIET thermal standin_noise_rppd l=500u w=1u
.endif
.ends bias

.subckt shaper IN QUIET AVDD AVSS DVDD GAIN
.if (standin_input == 0)
nr1 IN QUIET QUIET thermal standin_noise_rppd l=2000u w=1u
.endif
.ends shaper

* the resistor's noise current is copied into IN in proportion to GAIN
.subckt buffer IN QUIET AVDD AVSS DVDD GAIN
.if (standin_input == 0)
nr1 far QUIET QUIET thermal standin_noise_rppd l=800u w=1u
vfar far QUIET 0
bcopy QUIET IN i=i(vfar)*v(GAIN)/v(DVDD)
.endif
.ends buffer

.subckt levelshift IN QUIET AVDD AVSS DVDD GAIN
.if (standin_input == 0)
nr1 IN QUIET QUIET thermal standin_noise_rppd l=4000u w=1u
.endif
.ends levelshift
