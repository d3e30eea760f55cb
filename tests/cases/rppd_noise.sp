* the kit's rppd makes the thermal noise of its resistance in .noise, so ENC figures can rest on it: a 25 kOhm
* unit with no DC current (its flicker noise needs one), its noise current against 4kT/R at 27 C
* expect rppd_noise_ratio 1 0.01
vbias top 0 dc 0 ac 1
xunit top bottom 0 rppd w=0.5u l=48.96u b=0
vsense bottom 0 0
hsense sensed 0 vsense 1
.control
ac lin 1 100k 100k
let ohms = 1/mag(i(vbias))
set ohms = $&ohms
noise v(sensed) vbias lin 1 100k 100k
setplot noise1
let rppd_noise_ratio = onoise_spectrum^2*$ohms/(4*1.380649e-23*300.15)
print rppd_noise_ratio
.endc
