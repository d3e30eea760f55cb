.subckt buffer SOUT FBK OUT AVDD AVSS IBIAS EN EN_B

* reference and bias
* 5 um fingers at l = 2 um keep the node 0.8 v up at ff_hot
xref_diode IBIAS IBIAS AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* copies the reference
xref_mirror pbias IBIAS AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* 10 ua a finger, 1 ua/um for a low vdsat
xbias_diode pbias pbias AVDD AVDD sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* input pair
* 200 ua at 0.2 v vdsat, the top of the input range
xtail tail pbias AVDD AVDD sg13_hv_pmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
* 1 ua/um, near weak inversion for a small vsg
xinput_fb first FBK tail tail sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
* matches xinput_fb
xinput_ref second SOUT tail tail sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
* 5 ua/um, the density of the output sink
xload_diode first first AVSS AVSS sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* matches xload_diode
xload second first AVSS AVSS sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* output stage
* gm for a second pole above twice the bandwidth with 2 pf
xsink OUT second AVSS AVSS sg13_hv_nmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
* 500 ua, 0.1 ma into 2 pf on a full-scale edge and the rest for gm
xsource OUT pbias AVDD AVDD sg13_hv_pmos w=500u l=0.5u ng=50 as=98p ad=95p ps=539.6u pd=519u
* places the compensation zero near the second pole
xcomp_r second comp AVSS rppd w=1u l=4u
* 0.6 pf, 64 degrees at ff_hot with 2 pf on OUT
xcomp_c comp OUT cap_cmim w=19.95u l=19.95u

* sleep
* small, only leakage to hold
xsleep_ref IBIAS EN_B AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsleep_pbias pbias EN AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsleep_second second EN_B AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4 um, holds OUT and the sampling capacitor at AVSS
xsleep_out OUT EN_B AVSS AVSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
* rough estimates at about 0.2 fF/um of route; no layout is drawn yet
xwire_out OUT AVSS cparasitic c=50f
xwire_pbias pbias AVSS cparasitic c=30f

.ends buffer
