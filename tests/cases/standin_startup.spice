* behavioural stand-in of the channel for the start-up bench's measurement test: VREF settles as
* 1 V (1 - exp(-t/50 ns)) after ENABLE, and three kit PMOS sources (the bias outputs the bench probes)
* follow ENABLE through 5 ns; on a supply ramp VREF follows AVDD / 3.3 V through the same 50 ns. The core's
* gates pcin, pgate and pcasc settle 1 V below AVDD through standin_pmos_tau, and nsink and ncasc 1.5 V
* above AVSS through standin_nmos_tau.
.param standin_pmos_tau=20n standin_nmos_tau=20n
.subckt arbpulse IN OUT AVDD AVSS DVDD ENABLE PRECHARGE RESET HOLD MODE GAIN
xchannel AVDD AVSS DVDD ENABLE startup_channel
rin IN AVSS 1meg
rout OUT AVSS 1meg
.ends arbpulse

.subckt startup_channel AVDD AVSS DVDD ENABLE
benable awake 0 v = v(ENABLE)/v(DVDD)*v(AVDD)/3.3
gvref 0 vref_drive awake 0 1m
rvref_drive vref_drive 0 1k
gslow 0 vref vref_drive vref 20u
cslow vref 0 1p
xbias AVDD AVSS awake startup_bias
xcore AVDD AVSS awake startup_core
.ends startup_channel

.subckt startup_core AVDD AVSS awake
gpmos 0 pmos_level awake pmos_level {1p/standin_pmos_tau}
cpmos pmos_level 0 1p
gnmos 0 nmos_level awake nmos_level {1p/standin_nmos_tau}
cnmos nmos_level 0 1p
bpcin pcin 0 v = v(AVDD) - v(pmos_level)
bpgate pgate 0 v = v(AVDD) - v(pmos_level)
bpcasc pcasc 0 v = v(AVDD) - v(pmos_level)
bnsink nsink 0 v = 1.5*v(nmos_level)
bncasc ncasc 0 v = 1.5*v(nmos_level)
.ends startup_core

.subckt startup_bias AVDD AVSS awake
bgate_drive gate_drive 0 v = v(AVDD) - 1.2*v(awake)
rgate gate_drive gate 5k
cgate gate 0 1p
xmccore core_out gate AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmcshaper shaper_out gate AVDD AVDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcbuffer buffer_out gate AVDD AVDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
rcore core_out AVSS 10k
rshaper shaper_out AVSS 10k
rbuffer buffer_out AVSS 10k
.ends startup_bias
