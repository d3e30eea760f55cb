* behavioural stand-in of the channel, for measurement tests only
* IN is held 0.7 V below AVDD, into which the pad's current returns. Charge on 1 pF, less the pad's 10 nA, is shaped by a noiseless ideal CR-RC of 40 ns. OUT = 1.2 V + offset * exp(-t/standin_baseline_tau)
* + gain(t) * y * (1 - standin_bend * y), y = standin_scale * 0.364 * (shaped charge + standin_tail * charge differentiated
* with 250 ns), times 20 in test mode and 2 at high gain,
* gain(t) = 1 - 0.5 * exp(-t/standin_gain_tau), t counted from ENABLE rising. OUT moves with AVDD by standin_supply
* times its offset from vdd and standin_supply_fast times AVDD differentiated with 1 us. AVDD draws 5 mA awake and
* standin_sleep asleep, 10 % more at high gain and 20 % more in test mode. FC, in the core, lies 0.1 V per pC of
* the charge below IN (standin_fc_gain), and standin_return on IN returns to a node at standin_return_gain times
* AVDD.
.param standin_scale=1 standin_loop=1 standin_bend=0 standin_tail=0 standin_baseline_tau=0.6u standin_gain_tau=0.2u
.param standin_devices=1 standin_supply=0 standin_supply_fast=0 standin_sleep=2u
.param standin_return=1a standin_return_gain=0 standin_fc_gain=0.1
.subckt arbpulse IN OUT AVDD AVSS DVDD ENABLE PRECHARGE RESET HOLD MODE GAIN
vsense IN ground 0
bground ground AVDD v = -0.7
creturn IN return {standin_return}
ereturn return 0 AVDD 0 {standin_return_gain}
bcharge 0 charge i=i(vsense) - 10n
ccharge charge 0 1p
gcharge charge 0 charge 0 1e-15
edifferentiator front 0 charge 0 1
cdifferentiator front shaped 1p
gdifferentiator shaped 0 shaped 0 25u
gintegrator_input 0 smooth shaped 0 25u
gintegrator smooth 0 smooth 0 25u
cintegrator smooth 0 1p
etail tail_front 0 charge 0 1
ctail tail_front tail 1p
gtail tail 0 tail 0 4u
esupply supply_front 0 AVDD 0 1
csupply supply_front supply_fast 1p
gsupply supply_fast 0 supply_fast 0 1u
benable awake 0 v = v(ENABLE)/v(DVDD)
gbaseline 0 baseline_state awake baseline_state {1p/standin_baseline_tau}
cbaseline baseline_state 0 1p
ggain 0 gain_state awake gain_state {1p/standin_gain_tau}
cgain gain_state 0 1p
bscale scaled 0 v = standin_scale*(v(smooth) + standin_tail*v(tail))*0.364*(v(MODE) > v(DVDD)/2 ? 1 : 20)*(v(GAIN) > v(DVDD)/2 ? 2 : 1)
bout OUT 0 v = 1.2 + 0.1*(1 - v(baseline_state)) + (1 - 0.5*(1 - v(gain_state)))*v(scaled)*(1 - standin_bend*v(scaled))
+ + standin_supply*(v(AVDD) - vdd) + standin_supply_fast*v(supply_fast)
bsupply AVDD AVSS i = (standin_sleep + (5m - standin_sleep)*(v(ENABLE) > v(DVDD)/2 ? 1 : 0))*(1 + 0.1*v(GAIN)/v(DVDD) + 0.2*(1 - v(MODE)/v(DVDD)))
.if (standin_devices > 0)
xchannel AVSS IN charge standin_channel
.endif
.ends arbpulse

* idle pole-zero devices under the core's names, at zero bias, where the r3_cmc resistor is exactly rsh l / w
* standin_devices = 1: Rf and Rpz units of 25 kOhm, Cf of 1 pF in its first unit and 0.5 pF in the others, Cpz
* units of 0.5 pF, so Rf Cf over Rpz Cpz is 2 in test mode and 1.05 in physics mode; 2: the last Cpz unit is missing
.model standin_rppd r3_cmc rsh=1000
.subckt standin_resistor a b bulk
nr1 a bulk b thermal standin_rppd l=25u w=1u
.ends standin_resistor
.subckt standin_capacitor a b value=0.5p
c1 a b {value}
.ends standin_capacitor
.subckt standin_channel AVSS IN CHARGE
xcore AVSS IN CHARGE standin_core
.ends standin_channel
.subckt standin_core AVSS IN CHARGE
bfc fc 0 v = v(IN) - standin_fc_gain*v(CHARGE)
rplate plate AVSS 1k
xrpz AVSS AVSS AVSS standin_resistor
xrf1 AVSS rf1 AVSS standin_resistor
xrf2 rf1 rf2 AVSS standin_resistor
xrf3 rf2 rf3 AVSS standin_resistor
xrf4 rf3 rf4 AVSS standin_resistor
xrf5 rf4 rf5 AVSS standin_resistor
xrf6 rf5 rf6 AVSS standin_resistor
xrf7 rf6 rf7 AVSS standin_resistor
xrf8 rf7 rf8 AVSS standin_resistor
xrf9 rf8 rf9 AVSS standin_resistor
xrf10 rf9 rf10 AVSS standin_resistor
xrf11 rf10 rf11 AVSS standin_resistor
xrf12 rf11 rf12 AVSS standin_resistor
xrf13 rf12 rf13 AVSS standin_resistor
xrf14 rf13 rf14 AVSS standin_resistor
xrf15 rf14 rf15 AVSS standin_resistor
xrf16 rf15 rf16 AVSS standin_resistor
xrf17 rf16 rf17 AVSS standin_resistor
xrf18 rf17 rf18 AVSS standin_resistor
xrf19 rf18 rf19 AVSS standin_resistor
xrf20 rf19 AVSS AVSS standin_resistor
xcf1 plate AVSS standin_capacitor value=1p
xcf2 plate AVSS standin_capacitor
xcf3 plate AVSS standin_capacitor
xcf4 plate AVSS standin_capacitor
xcf5 plate AVSS standin_capacitor
xcf6 plate AVSS standin_capacitor
xcf7 plate AVSS standin_capacitor
xcf8 plate AVSS standin_capacitor
xcf9 plate AVSS standin_capacitor
xcf10 plate AVSS standin_capacitor
xcf11 plate AVSS standin_capacitor
xcf12 plate AVSS standin_capacitor
xcf13 plate AVSS standin_capacitor
xcf14 plate AVSS standin_capacitor
xcf15 plate AVSS standin_capacitor
xcf16 plate AVSS standin_capacitor
xcf17 plate AVSS standin_capacitor
xcf18 plate AVSS standin_capacitor
xcf19 plate AVSS standin_capacitor
xcf20 plate AVSS standin_capacitor
xcpz1 plate AVSS standin_capacitor
xcpz2 plate AVSS standin_capacitor
xcpz3 plate AVSS standin_capacitor
xcpz4 plate AVSS standin_capacitor
xcpz5 plate AVSS standin_capacitor
xcpz6 plate AVSS standin_capacitor
xcpz7 plate AVSS standin_capacitor
xcpz8 plate AVSS standin_capacitor
xcpz9 plate AVSS standin_capacitor
xcpz10 plate AVSS standin_capacitor
xcpz11 plate AVSS standin_capacitor
xcpz12 plate AVSS standin_capacitor
xcpz13 plate AVSS standin_capacitor
xcpz14 plate AVSS standin_capacitor
xcpz15 plate AVSS standin_capacitor
xcpz16 plate AVSS standin_capacitor
xcpz17 plate AVSS standin_capacitor
xcpz18 plate AVSS standin_capacitor
xcpz19 plate AVSS standin_capacitor
.if (standin_devices < 2)
xcpz20 plate AVSS standin_capacitor
.endif
.ends standin_core

* three ideal loops with two poles each, broken at the port pairs; standin_loop scales the preamplifier's gain
* preamplifier: gain 1000 in physics mode and 10000 in test mode, poles 10 kHz and 1 MHz, into 1k / (1k + 9k) with 50 ohm at IN
* shaper: gain 300 at low gain and 600 at high gain, poles 100 kHz and 20 MHz, into 1k / (1k + 4k) with 1k at VG
* buffer: gain 100, poles 1 MHz and 300 MHz, through 100 ohm into OUT with 10k at FBK
.subckt arbpulse_open IN FB VG SUM OUT FBK AVDD AVSS DVDD ENABLE PRECHARGE RESET HOLD MODE GAIN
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
* closing RESET raises the shaper's loop gain 2.5 times, so a case that leaves RESET open reads other margins
bshaper_first 0 shaper_first i = v(VG)*(v(GAIN) > v(DVDD)/2 ? 2m : 1m)*(v(RESET) > v(DVDD)/2 ? 2.5 : 1)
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
