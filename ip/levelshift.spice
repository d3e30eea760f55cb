.subckt levelshift A Y YB DVDD AVDD AVSS

* input inverter at dvdd
* hv devices still switch at dvdd = 1.08 V at ss_cold (6 uA/um in the pmos), so no lv device is needed.
* 2/0.45 um: weak hv pmos at dvdd
xmpin a_bar A DVDD DVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1/0.45 um: drives only the latch gate
xmnin a_bar A AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cross-coupled latch
* 8/0.45 um: beats mpset at 1.08 V gate drive
xmnset q_bar A AVSS AVSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 8/0.45 um: matches mnset
xmnreset q a_bar AVSS AVSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 1/2 um: an eighth of the nmos drive at ss_cold
* At 1/1 um the latch was so close to balanced at ss_cold that the operating point of the channel failed to
* converge after small changes elsewhere.
xmpset q_bar q AVDD AVDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1/2 um: matches mpset
xmpreset q q_bar AVDD AVDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output drivers
* 4/0.45 um: 1 pF in about 2 ns
xmpy Y q_bar AVDD AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2/0.45 um: 1 pF in about 2 ns
xmny Y q_bar AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4/0.45 um: as mpy
xmpyb YB q AVDD AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2/0.45 um: as mny
xmnyb YB q AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends levelshift
