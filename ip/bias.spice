.subckt bias EN EN_B RST RST_B VREF IBCORE IBSHAPER IBBUFFER AVDD AVSS

* constant-gm core
* 4 x 2.5/2 um: 20 uA in moderate inversion
xmn1 nbias nbias AVSS AVSS sg13_hv_nmos w=2.5u l=2u ng=1 m=4 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* 16 x 2.5/2 um: four times mn1
xmn2 pcascode nbias nsource AVSS sg13_hv_nmos w=2.5u l=2u ng=1 m=16 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* 24.9 um: IBCORE of 50.0 uA at tt
xrsource nsource AVSS AVSS rppd w=1u l=24.9u
* 2 x 10/1 um: 20 uA, same unit as the outputs
xmp1 pmid1 pbias AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 2 x 10/0.5 um: cascode at low vdsat
xmpc1 nbias pcascode pmid1 AVDD sg13_hv_pmos w=10u l=0.5u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 2 x 10/1 um: matches mp1
xmp2 pmid2 pbias AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 2 x 10/0.5 um: matches mpc1
xmpc2 pbias pcascode pmid2 AVDD sg13_hv_pmos w=10u l=0.5u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 65 um: 0.35 V of cascode bias at 20 uA
xrcascode pbias pcascode AVSS rppd w=1u l=65u

* start-up
* The start node keeps a weak pull-up, so about 2 uA flows in it once the core runs.
* 1/1 um: injects into nbias until it rises
xms1 pbias start nbias AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5/20 um: weak pull-up, 2 uA standing
xms2 start EN_B AVDD AVDD sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 2/1 um: overrides ms2 once nbias is up
xms3 start nbias AVSS AVSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1/0.45 um: holds start low in sleep
xms4 start EN_B AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down
* 1/0.45 um: minimum switch
xmoffp pbias EN AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1/0.45 um: minimum switch
xmoffn nbias EN_B AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* filter drivers
* Each filter is charged from a copy of one branch of the constant-gm core, not from the core itself. With
* the filter capacitors on pbias and nbias the core's loop took over 1 us to settle at ss_cold.
* 8 x 10/1 um: the mp2 branch at four times its current, so pdrive sits at pbias
xmpdrive pdrive_mid pdrive AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 8 x 10/0.5 um: as mpc2
xmpcdrive pdrive pdrive_casc pdrive_mid AVDD sg13_hv_pmos w=10u l=0.5u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* a quarter of rcascode
xrpdrive pdrive pdrive_casc AVSS rppd w=4u l=65u
* 64 x 2.5/2 um: four times mn2
xmndrive pdrive_casc nbias ndrive_source AVSS sg13_hv_nmos w=2.5u l=2u ng=1 m=64 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* a quarter of rsource
xrndrive ndrive_source AVSS AVSS rppd w=4u l=24.9u
* 8 x 10/1 um: the mp1 branch at four times its current, so ndrive sits at nbias
xmpndrive ndrive_mid pbias AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 8 x 10/0.5 um: as mpc1
xmpcndrive ndrive pcascode ndrive_mid AVDD sg13_hv_pmos w=10u l=0.5u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 16 x 2.5/2 um: four times mn1
xmndiode ndrive ndrive AVSS AVSS sg13_hv_nmos w=2.5u l=2u ng=1 m=16 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* 1/0.45 um: minimum switch
xmoffpdrive pdrive EN AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1/0.45 um: minimum switch
xmoffndrive ndrive EN_B AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output filters
* 2.4 Mohm and 2 pF, 33 kHz at tt. Each is bypassed while RST is high, so it settles at wake-up with the
* bias, and its release must step the filtered node by well under 0.3 mV, because the mirrors and VREF
* sit outside every loop and the step decays with the filter's 5 us.
* 3 legs of 300 um
xrpfilter pdrive pfiltered AVDD rhigh w=0.5u l=300u b=2
* 36.5 um square: 2 pF
xcpfilter pfiltered AVDD cap_cmim w=36.5u l=36.5u
* 2/0.45 um: filter settled 0.25 us after EN at ss_cold
xbypfilter pdrive RST_B pfiltered AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* half size: RST falls after RST_B rises, so it takes back the switch's charge
xdypfilter pfiltered RST pfiltered AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 3 legs of 300 um
xrnfilter ndrive nfiltered AVSS rhigh w=0.5u l=300u b=2
* 36.5 um square: 2 pF
xcnfilter nfiltered AVSS cap_cmim w=36.5u l=36.5u
* 1/0.45 um: filter settled 0.25 us after EN at ss_cold
xbynfilter ndrive RST nfiltered AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* RST_B rises before RST falls, so the n-side dummy has its own late copy of RST_B. A half-size dummy on
* RST_B closed while the switch was still on and left 0.5 to 0.9 mV. The step crossed zero at a dummy of
* 0.55 to 0.6 um at ss_cold and ff_hot.
* 0.6/0.45 um: takes back the switch's charge
xdynfilter nfiltered rst_late nfiltered AVSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
* 1/2 um: weak, so rst_late rises only when RST is near 1 V, after the n-side switch has opened
xmplate rst_late RST AVDD AVDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 4/0.45 um: holds rst_late low against mplate until then
xmnlate rst_late RST AVSS AVSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output mirrors
* 5 x 10/1 um: 50 uA
xmpcore core_mid pfiltered AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 m=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 5 x 10/0.5 um: cascode of mpcore
xmccore IBCORE pcascode core_mid AVDD sg13_hv_pmos w=10u l=0.5u ng=1 m=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 2 x 10/1 um: 20 uA
xmpshaper shaper_mid pfiltered AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 2 x 10/0.5 um: cascode of mpshaper
xmcshaper IBSHAPER pcascode shaper_mid AVDD sg13_hv_pmos w=10u l=0.5u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 2 x 10/1 um: 20 uA
xmpbuffer buffer_mid pfiltered AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 2 x 10/0.5 um: cascode of mpbuffer
xmcbuffer IBBUFFER pcascode buffer_mid AVDD sg13_hv_pmos w=10u l=0.5u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* vref replica
* The replica input runs at 0.87 of the core density, so that its diode VSG equals the VSG of the core
* input with its drain at the folding node (VSD near AVDD).
* 7 x 10/0.45 um: core input fingers
xmpreplica replica replica AVDD AVDD sg13_hv_pmos w=10u l=0.45u ng=1 m=7 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 5 x 2.5/2 um: 26 uA with its drain high
xmnreplica replica nfiltered AVSS AVSS sg13_hv_nmos w=2.5u l=2u ng=1 m=5 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* 2 x 10/0.45 um: follower fingers, two for a lower offset
xmfollower AVDD replica VREF AVSS sg13_hv_nmos w=10u l=0.45u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 40 x 2.5/2 um: 200 uA, the follower density
xmnfollower VREF nfiltered AVSS AVSS sg13_hv_nmos w=2.5u l=2u ng=1 m=40 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* 36 x 36 um: 1.9 pF, VREF within 1 % in 0.15 us
xcvref VREF AVSS cap_cmim w=36u l=36u
* VREF is held at AVDD in sleep, as the shaper's clamped nodes are, so the follower copy is cut off.
* 1/0.45 um: minimum switch
xmoffreplica replica EN AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1/0.45 um: minimum switch
xmoffvref VREF EN AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias
