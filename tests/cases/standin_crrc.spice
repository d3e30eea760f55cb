* behavioural stand-in of the channel, for measurement tests only
* Charge on 1 pF, less the pad's 10 nA, is shaped by a noiseless ideal CR-RC of 40 ns. OUT = 1.2 V + offset * exp(-t/standin_baseline_tau)
* + gain(t) * y * (1 - standin_bend * y), y = standin_scale * 0.364 * shaped charge, times 20 in test mode and 2 at high gain,
* gain(t) = 1 - 0.5 * exp(-t/standin_gain_tau), t counted from ENABLE rising. AVDD draws 5 mA awake and 2 uA asleep,
* 10 % more at high gain and 20 % more in test mode.
.param standin_scale=1 standin_loop=1 standin_bend=0 standin_baseline_tau=0.6u standin_gain_tau=0.2u
.subckt arbpulse IN OUT AVDD AVSS DVDD ENABLE PRECHARGE RESET MODE GAIN
vsense IN ground 0
vground ground 0 2.6
bcharge 0 charge i=i(vsense) - 10n
ccharge charge 0 1p
gcharge charge 0 charge 0 1e-15
edifferentiator front 0 charge 0 1
cdifferentiator front shaped 1p
gdifferentiator shaped 0 shaped 0 25u
gintegrator_input 0 smooth shaped 0 25u
gintegrator smooth 0 smooth 0 25u
cintegrator smooth 0 1p
benable awake 0 v = v(ENABLE)/v(DVDD)
gbaseline 0 baseline_state awake baseline_state {1p/standin_baseline_tau}
cbaseline baseline_state 0 1p
ggain 0 gain_state awake gain_state {1p/standin_gain_tau}
cgain gain_state 0 1p
bscale scaled 0 v = standin_scale*v(smooth)*0.364*(v(MODE) > v(DVDD)/2 ? 1 : 20)*(v(GAIN) > v(DVDD)/2 ? 2 : 1)
bout OUT 0 v = 1.2 + 0.1*(1 - v(baseline_state)) + (1 - 0.5*(1 - v(gain_state)))*v(scaled)*(1 - standin_bend*v(scaled))
bsupply AVDD AVSS i = (2u + (5m - 2u)*v(awake))*(1 + 0.1*v(GAIN)/v(DVDD) + 0.2*(1 - v(MODE)/v(DVDD)))
.ends arbpulse

* three ideal loops with two poles each, broken at the port pairs; standin_loop scales the preamplifier's gain
* preamplifier: gain 1000 in physics mode and 10000 in test mode, poles 10 kHz and 1 MHz, into 1k / (1k + 9k) with 50 ohm at IN
* shaper: gain 300 at low gain and 600 at high gain, poles 100 kHz and 20 MHz, into 1k / (1k + 4k) with 1k at VG
* buffer: gain 100, poles 1 MHz and 300 MHz, through 100 ohm into OUT with 10k at FBK
.subckt arbpulse_open IN FB VG SUM OUT FBK AVDD AVSS DVDD ENABLE PRECHARGE RESET MODE GAIN
rcore_input IN 0 50
bcore_first 0 core_first i = standin_loop*v(IN)*(v(MODE) > v(DVDD)/2 ? 1m : 10m)
rcore_first core_first 0 1meg
ccore_first core_first 0 15.915494p
gcore_second 0 core_second core_first 0 1m
rcore_second core_second 0 1k
ccore_second core_second 0 159.15494p
ecore_output core_drive 0 core_second 0 -1
rcore_output core_drive core_out 1k
rcore_upper core_out FB 9k
rcore_lower FB 0 1k

rshaper_input VG 0 1k
bshaper_first 0 shaper_first i = v(VG)*(v(GAIN) > v(DVDD)/2 ? 2m : 1m)
rshaper_first shaper_first 0 300k
cshaper_first shaper_first 0 5.3051648p
gshaper_second 0 shaper_second shaper_first 0 1m
rshaper_second shaper_second 0 1k
cshaper_second shaper_second 0 7.9577472p
eshaper_output shaper_drive 0 shaper_second 0 -1
rshaper_output shaper_drive shaper_out 1k
rshaper_upper shaper_out SUM 4k
rshaper_lower SUM 0 1k

rbuffer_input FBK 0 10k
gbuffer_first 0 buffer_first FBK 0 1m
rbuffer_first buffer_first 0 100k
cbuffer_first buffer_first 0 1.5915494p
gbuffer_second 0 buffer_second buffer_first 0 1m
rbuffer_second buffer_second 0 1k
cbuffer_second buffer_second 0 0.53051648p
ebuffer_output buffer_drive 0 buffer_second 0 -1
rbuffer_output buffer_drive OUT 100
.ends arbpulse_open
