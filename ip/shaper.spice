.subckt shaper PZ VG SUM SOUT VREF AVDD AVSS IBIAS EN EN_B RST RST_B GAIN GAIN_B HOLD HOLD_B

* shaping network units
* The CR is Cpz with Rpz and Ri, 55 ns at tt. The RC sits after the amplifier, Rb into an hv mos gate
* capacitance of 3.5 pF, 27 ns at tt. Rb is rppd like Ri, because a resistor with a large temperature
* coefficient adds it to the sheet spread at one end of the temperature range. The RC moves by 1.11 and 0.89
* with the passives, and by 0.96 at ss and 1.04 at ff with the gate oxide. Rs over Ri gives 128 mV/pC at low
* gain. Cs only keeps the loop stable.
.param ri_length=27.1u rs_unit_length=21.4u cs_unit_side=3.2u

* reference and bias
* 5 um fingers at l = 2 um keep the node 0.8 v up at ff_hot
xref_diode IBIAS IBIAS AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* twice the reference
xref_mirror pbias IBIAS AVSS AVSS sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* 10 ua a finger, every pmos source copies it
xbias_diode pbias pbias AVDD AVDD sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* input pair
* 600 ua
xtail tail pbias AVDD AVDD sg13_hv_pmos w=600u l=0.5u ng=60 as=117p ad=114p ps=643.4u pd=622.8u
* gm sets the bandwidth with the miller cap. At half the tail current and width the high-gain pulse
* peaked 1 ns after the low-gain one on a 120 pF pad at ss_cold, which the peaking window can't spare.
xinput_fb first VG tail tail sg13_hv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u
* matches xinput_fb
xinput_ref second VREF tail tail sg13_hv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u
* 5 ua/um, the density of the output sink
xload_diode first first AVSS AVSS sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
* matches xload_diode
xload second first AVSS AVSS sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* output stage
* The amplifier output (shaped) carries the CR pulse, up to twice the height at SOUT.
* 400 ua at the density of the loads, no systematic offset
xsink shaped second AVSS AVSS sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
* 400 ua, well above the 0.2 ma that rb and rs take on a full-scale edge
xsource srcmid pbias AVDD AVDD sg13_hv_pmos w=400u l=0.5u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
* The source is cascoded, because its drain-gate capacitance coupled the output swing into pbias and the
* pmos sources then moved the AVDD current with the signal.
* 400 um, saturated up to 0.7 V below AVDD
xsource_casc shaped pcas srcmid AVDD sg13_hv_pmos w=400u l=0.45u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
* cascode gate about 1.4 V below AVDD from the reference current
xpcas_mirror pcas IBIAS AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xpcas_diode pcas pcas AVDD AVDD sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* about 3/gm of xsink, a left-half-plane zero near the second pole
xcomp_r second comp AVSS rppd w=1u l=3u
* 0.42 pf: with RESET open the loop's feedback factor is at most about 0.3, and the crossover 160 MHz at ff_hot
* with 86 degrees or more, fast enough that the pulse keeps its peaking
xcomp_c comp shaped cap_cmim w=16.7u l=16.7u
* With RESET closed the feedback is the reset switch and the factor nears 0.9, which put the crossover at 610 MHz
* near the second pole, 41.5 degrees at ff_hot at high gain with xcomp_c alone. A second miller capacitor is
* switched in with RESET, so the reset loop is compensated for its own factor and the pulse path keeps its speed.
* 0.3 pf: 61 degrees or more with RESET closed at both gains, at every corner and crossing
xcomp_reset_c comp comp_reset cap_cmim w=14.1u l=14.1u
* The switch sits on the output side, so its channel charge at release goes into the driven output, and the
* plate left floating faces comp, which barely moves, and stays between the rails. 8 um a side: 3 degrees more
* than 4 um, whose resistance added to xcomp_r's.
xcomp_reset_n comp_reset RST shaped AVSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcomp_reset_p comp_reset RST_B shaped AVDD sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* input resistor
xri PZ SUM AVSS rppd w=1u l={ri_length}

* feedback resistor, second half shorted at low gain
xrs1 shaped rs1 AVSS rppd w=1u l={rs_unit_length}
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
* 2.8 ns with rs at both gains: it cancels the pole of rs with the input capacitance at SUM, without which the
* loop had about 30 degrees
xcs1 SUM shaped cap_cmim w={cs_unit_side} l={cs_unit_side}
xcs2 SUM shaped cap_cmim w={cs_unit_side} l={cs_unit_side}
xcs3 SUM shaped cap_cmim w={cs_unit_side} l={cs_unit_side}
xcs4 SUM shaped cap_cmim w={cs_unit_side} l={cs_unit_side}
xcs5 cs_low shaped cap_cmim w={cs_unit_side} l={cs_unit_side}
xcs6 cs_low shaped cap_cmim w={cs_unit_side} l={cs_unit_side}
xcs7 cs_low shaped cap_cmim w={cs_unit_side} l={cs_unit_side}
xcs8 cs_low shaped cap_cmim w={cs_unit_side} l={cs_unit_side}
* far above the loop crossover with the 60 ff it carries
xcs_on cs_low GAIN_B SUM AVSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* The idle half is tied to the output at high gain, so it carries no charge and loads nothing.
xcs_idle cs_low GAIN shaped AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* baseline offset into SUM
* Each source lowers the baseline by about 0.23 v through 22 kohm, which leaves room for the CR pulse at the
* amplifier output. One is dropped at high gain, where rs doubles.
xoffset_a SUM pbias AVDD AVDD sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xoffset_b offset_b pbias AVDD AVDD sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* small, in series with a current source
xoffset_switch SUM GAIN offset_b AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset
* 4 um for about 1 kohm and little charge
* The pmos half lets SUM follow SOUT all the way to AVDD in sleep.
xreset_n SUM RST shaped AVSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreset_p SUM RST_B shaped AVDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sleep
* small, only leakage to hold
xsleep_ref IBIAS EN_B AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsleep_pbias pbias EN AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsleep_second second EN_B AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsleep_pcas pcas EN AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* clamp of SOUT, and through rb and the reset switch of SUM
xsleep_sout SOUT EN AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output rc
* 7.7 kohm into 3.5 pF: 27 ns at tt, set for the middle of the peaking window over the corners at both
* ends of the temperature range
xrb shaped SOUT AVSS rppd w=1u l=30.1u b=0
* The capacitance is a pmos gate on SOUT in series with an nmos gate to AVSS, both far in inversion over the
* whole swing. Returned to AVSS, its charging current stays out of AVDD.
* 16 gates of 10 x 10 um each, 7 pF a side
xcmb_p cmbmid SOUT cmbmid cmbmid sg13_hv_pmos w=10u l=10u ng=1 m=16 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcmb_n AVSS cmbmid AVSS AVSS sg13_hv_nmos w=10u l=10u ng=1 m=16 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 100 kohm: holds the midpoint at AVDD, 1.4 us with the gates
xrcmb cmbmid AVDD AVSS rhigh w=0.5u l=37u b=0
* The midpoint is held at AVDD in sleep and until HOLD falls, a few clocks after RESET. Otherwise the jump
* of SOUT at sleep lifts it above AVDD and it bleeds back through rcmb as a negative sleep current, and the
* baseline step when RESET opens leaves it displaced for several us, which the wake bench sees at OUT.
* 4 um: holds the midpoint through the baseline step of SOUT when RESET opens
xcmbclamp cmbmid HOLD_B AVDD AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* half size: takes back the clamp's channel charge on the midpoint side
xcmbdummy cmbmid HOLD cmbmid AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
* rough estimates at about 0.2 fF/um of route; no layout is drawn yet
xwire_sum SUM AVSS cparasitic c=20f
xwire_sout SOUT AVSS cparasitic c=30f
xwire_shaped shaped AVSS cparasitic c=30f
xwire_pbias pbias AVSS cparasitic c=30f

.ends shaper
