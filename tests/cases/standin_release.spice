* stand-in of the channel for the bias release bench's measurement tests
* After ENABLE, VREF settles as 1 V (1 - exp(-t/50 ns)) and three kit PMOS sources follow ENABLE through 5 ns,
* as in the start-up stand-in. The filter drivers sit at 2 V and 0.9 V. pfiltered follows pdrive and steps up by
* 0.5 mV when RESET opens. nfiltered settles onto ndrive as -100 mV exp(-t/60 ns) after ENABLE and steps down
* by 0.2 mV when RESET opens. The buffer's source carries a forced 20 uA (1 - exp(-t/standin_buffer_tau)).
.param standin_buffer_tau=5n
.subckt arbpulse IN OUT AVDD AVSS DVDD ENABLE PRECHARGE RESET HOLD MODE GAIN
xchannel AVDD AVSS DVDD ENABLE RESET release_channel
rin IN AVSS 1meg
rout OUT AVSS 1meg
.ends arbpulse

.subckt release_channel AVDD AVSS DVDD ENABLE RESET
benable awake 0 v = v(ENABLE)/v(DVDD)
gvref 0 vref_drive awake 0 1m
rvref_drive vref_drive 0 1k
gslow 0 vref vref_drive vref 20u
cslow vref 0 1p
xbias AVDD AVSS DVDD RESET awake release_bias
.ends release_channel

.subckt release_bias AVDD AVSS DVDD RESET awake
bopen open 0 v = 1 - v(RESET)/v(DVDD)
vpdrive pdrive 0 2
bpfiltered pfiltered 0 v = v(pdrive) + 0.5m*v(open)
vndrive ndrive 0 0.9
gsettle_drive 0 settle_drive awake 0 1m
rsettle_drive settle_drive 0 1k
gsettle 0 settle settle_drive settle 1u
csettle settle 0 60f
bnfiltered nfiltered 0 v = v(ndrive) - 0.1*(1 - v(settle)) - 0.2m*v(open)
bgate_drive gate_drive 0 v = v(AVDD) - 1.2*v(awake)
rgate gate_drive gate 5k
cgate gate 0 1p
xmccore core_out gate AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmcshaper shaper_out gate AVDD AVDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcbuffer buffer_out gate AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
rcore core_out AVSS 10k
rshaper shaper_out AVSS 10k
gbuffer_drive 0 buffer_drive awake 0 1m
rbuffer_drive buffer_drive 0 1k
gbuffer_settle 0 buffer_settle buffer_drive buffer_settle 1u
cbuffer_settle buffer_settle 0 {standin_buffer_tau*1u}
bbuffer buffer_out AVSS i = 20u*v(buffer_settle)
.ends release_bias
