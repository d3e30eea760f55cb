.subckt shaper PZ VG SUM SOUT VREF AVDD AVSS IBIAS EN EN_B RST RST_B GAIN GAIN_B

* shaping network units
* Ri with Rpz and Cpz, and Rs with Cs, make 39.1 ns each, and Rs over Ri and the follower is 4.3 for
* 133 mV/pC at low gain
.param ri_length=17.2u rs_unit_length=19.03u cs_unit_side=12.75u

* reference and bias
* 5 um fingers at l = 2 um keep the node 0.8 v up at ff_hot
xref_diode IBIAS IBIAS AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* twice the reference
xref_mirror pbias IBIAS AVSS AVSS sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* 10 ua a finger, every pmos source copies it
xbias_diode pbias pbias AVDD AVDD sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* input pair
* 300 ua
xtail tail pbias AVDD AVDD sg13_hv_pmos w=300u l=0.5u ng=30 as=60p ad=57p ps=332u pd=311.4u
* gm sets the bandwidth with the miller cap
xinput_fb first VG tail tail sg13_hv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
* matches xinput_fb
xinput_ref second VREF tail tail sg13_hv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
* 5 ua/um, the density of the output sink
xload_diode first first AVSS AVSS sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
* matches xload_diode
xload second first AVSS AVSS sg13_hv_nmos w=30u l=0.45u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u

* output stage
* 400 ua at the density of the loads, no systematic offset
xsink SOUT second AVSS AVSS sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
* 400 ua, well above the 0.1 ma that cs takes on a full-scale edge
xsource SOUT pbias AVDD AVDD sg13_hv_pmos w=400u l=0.5u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
* about 3/gm of xsink, a left-half-plane zero near the second pole
xcomp_r second comp AVSS rppd w=1u l=3u
* 0.35 pf, 60 degrees at ff_hot with reset closed
xcomp_c comp SOUT cap_cmim w=15.22u l=15.22u

* input resistor
xri PZ SUM AVSS rppd w=1u l={ri_length}

* feedback resistor, second half shorted at low gain
xrs1 SOUT rs1 AVSS rppd w=1u l={rs_unit_length}
xrs2 rs1 rs2 AVSS rppd w=1u l={rs_unit_length}
xrs3 rs2 rs3 AVSS rppd w=1u l={rs_unit_length}
xrs4 rs3 rs_mid AVSS rppd w=1u l={rs_unit_length}
xrs5 rs_mid rs5 AVSS rppd w=1u l={rs_unit_length}
xrs6 rs5 rs6 AVSS rppd w=1u l={rs_unit_length}
xrs7 rs6 rs7 AVSS rppd w=1u l={rs_unit_length}
xrs8 rs7 SUM AVSS rppd w=1u l={rs_unit_length}
* under 100 ohm at ff_hot, against 23 kohm
xrs_short rs_mid GAIN_B SUM AVSS sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* feedback capacitor, second half switched out at high gain
xcs1 SUM SOUT cap_cmim w={cs_unit_side} l={cs_unit_side}
xcs2 SUM SOUT cap_cmim w={cs_unit_side} l={cs_unit_side}
xcs3 SUM SOUT cap_cmim w={cs_unit_side} l={cs_unit_side}
xcs4 SUM SOUT cap_cmim w={cs_unit_side} l={cs_unit_side}
xcs5 cs_low SOUT cap_cmim w={cs_unit_side} l={cs_unit_side}
xcs6 cs_low SOUT cap_cmim w={cs_unit_side} l={cs_unit_side}
xcs7 cs_low SOUT cap_cmim w={cs_unit_side} l={cs_unit_side}
xcs8 cs_low SOUT cap_cmim w={cs_unit_side} l={cs_unit_side}
* 0.1 ns with the 1 pf it carries, far above the loop crossover
xcs_on cs_low GAIN_B SUM AVSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* The idle half is tied to SOUT at high gain, so it carries no charge and loads nothing.
xcs_idle cs_low GAIN SOUT AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* baseline offset into SUM
* Each source lowers SOUT by about 0.18 v through 23 kohm. One is dropped at high gain, where rs doubles.
xoffset_a SUM pbias AVDD AVDD sg13_hv_pmos w=7u l=0.5u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xoffset_b offset_b pbias AVDD AVDD sg13_hv_pmos w=7u l=0.5u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
* small, in series with a current source
xoffset_switch SUM GAIN offset_b AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset
* 4 um for about 1 kohm and little charge
* The pmos half lets SUM follow SOUT all the way to AVDD in sleep.
xreset_n SUM RST SOUT AVSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreset_p SUM RST_B SOUT AVDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sleep
* small, only leakage to hold
xsleep_ref IBIAS EN_B AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsleep_pbias pbias EN AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsleep_second second EN_B AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* clamp of SOUT, and through the reset switch of SUM
xsleep_sout SOUT EN AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
* rough estimates at about 0.2 fF/um of route; no layout is drawn yet
xwire_sum SUM AVSS cparasitic c=20f
xwire_sout SOUT AVSS cparasitic c=30f
xwire_pbias pbias AVSS cparasitic c=30f

.ends shaper
