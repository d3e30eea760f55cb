.subckt core IN FB PZ AVDD AVSS IBIAS EN EN_B PRE PRE_B RST RST_B MODE MODE_B

* input transistor
* 8000 um at 4.4 mA: gm 49 to 61 mS over the corners, 10 um fingers for low excess noise
xin1 inputdrain IN AVDD AVDD sg13_hv_pmos w=10u l=0.45u ng=1 m=100 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xin2 inputdrain IN AVDD AVDD sg13_hv_pmos w=10u l=0.45u ng=1 m=100 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xin3 inputdrain IN AVDD AVDD sg13_hv_pmos w=10u l=0.45u ng=1 m=100 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xin4 inputdrain IN AVDD AVDD sg13_hv_pmos w=10u l=0.45u ng=1 m=100 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xin5 inputdrain IN AVDD AVDD sg13_hv_pmos w=10u l=0.45u ng=1 m=100 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xin6 inputdrain IN AVDD AVDD sg13_hv_pmos w=10u l=0.45u ng=1 m=100 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xin7 inputdrain IN AVDD AVDD sg13_hv_pmos w=10u l=0.45u ng=1 m=100 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xin8 inputdrain IN AVDD AVDD sg13_hv_pmos w=10u l=0.45u ng=1 m=100 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* input cascode
* 2000 um: low impedance at the input drain, input ro kept off the fold node
xincasc1 fold pcin inputdrain AVDD sg13_hv_pmos w=10u l=0.45u ng=1 m=100 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xincasc2 fold pcin inputdrain AVDD sg13_hv_pmos w=10u l=0.45u ng=1 m=100 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* folding sink
* 88 units at 4.6 mA: the input's current, and with it the test-mode rise on large pads, sets the slow end of
* the peaking window
* 1.2 um: at 0.45 um the sink's output resistance held the fold node, and the open-loop gain, to 77.5 dB at ff_hot
xsink fold nsink sinksrc AVSS sg13_hv_nmos w=22u l=1.2u ng=1 m=88 as=7.48p ad=7.48p ps=44.68u pd=44.68u
* 164 ohm, 1/46 of a reference pair's resistor: sink noise near 4kT/R
xrsink sinksrc AVSS AVSS rppd w=12.2u l=7.7u b=0

* fold cascode and load
* Every 0.1 pF on FC adds 0.6 ns to the test-mode rise on a 120 pF pad at ss_cold and only 0.12 ns on 20 pF at
* ff_hot, so the two cascode drains on FC are kept small.
* 100 um in moderate inversion at 0.2 to 0.34 mA
xcasc fc ncasc fold AVSS sg13_hv_nmos w=100u l=0.45u ng=10 m=1 as=22p ad=19p ps=124.4u pd=103.8u
* 200 um: saturated in the 0.55 V between FC and AVDD at ff_hot, and the load below it stays saturated too
xlcasc fc pcasc load AVDD sg13_hv_pmos w=200u l=0.45u ng=20 m=1 as=41p ad=38p ps=228.2u pd=207.6u
* 5 units, 0.26 mA: strong inversion keeps its gm and noise low
xload load pgate AVDD AVDD sg13_hv_pmos w=80u l=1u ng=8 m=5 as=18.2p ad=15.2p ps=103.64u pd=83.04u

* follower
* 100 um at 1 mA, the density of the reference replica
xfol AVDD fc drv AVSS sg13_hv_nmos w=10u l=0.45u ng=1 m=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 20 units of the reference diode: 1 mA
xfolsink drv IBIAS AVSS AVSS sg13_hv_nmos w=20u l=2u ng=2 m=20 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* feedback capacitor
* 18.2 um squares of 0.5 pF, the unit that Cpz shares, so Rf*Cf = Rpz*Cpz holds by count in both modes
xcf1 FB fc cap_cmim w=18.2u l=18.2u
xcf2 cfgroup fc cap_cmim w=18.2u l=18.2u
xcf3 cfgroup fc cap_cmim w=18.2u l=18.2u
xcf4 cfgroup fc cap_cmim w=18.2u l=18.2u
xcf5 cfgroup fc cap_cmim w=18.2u l=18.2u
xcf6 cfgroup fc cap_cmim w=18.2u l=18.2u
xcf7 cfgroup fc cap_cmim w=18.2u l=18.2u
xcf8 cfgroup fc cap_cmim w=18.2u l=18.2u
xcf9 cfgroup fc cap_cmim w=18.2u l=18.2u
xcf10 cfgroup fc cap_cmim w=18.2u l=18.2u
xcf11 cfgroup fc cap_cmim w=18.2u l=18.2u
xcf12 cfgroup fc cap_cmim w=18.2u l=18.2u
xcf13 cfgroup fc cap_cmim w=18.2u l=18.2u
xcf14 cfgroup fc cap_cmim w=18.2u l=18.2u
xcf15 cfgroup fc cap_cmim w=18.2u l=18.2u
xcf16 cfgroup fc cap_cmim w=18.2u l=18.2u
xcf17 cfgroup fc cap_cmim w=18.2u l=18.2u
xcf18 cfgroup fc cap_cmim w=18.2u l=18.2u
xcf19 cfgroup fc cap_cmim w=18.2u l=18.2u
xcf20 cfgroup fc cap_cmim w=18.2u l=18.2u
* 200 um: about 50 ohm at ss_cold for the 0.6 mA shower current
xcfswitch cfgroup MODE_B FB AVDD sg13_hv_pmos w=200u l=0.45u ng=20 m=1 as=41p ad=38p ps=228.2u pd=207.6u
* 1 um: ties the idle units to FC in test mode
xcfidle cfgroup MODE fc AVDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* feedback resistor
* 0.5 um wide units: the string's capacitance to substrate is a quarter of a 1 um string's, so the test-mode
* feedback stays a resistor well past the shaping band and the pole-zero match holds
xrf1 fc rftap AVSS rppd w=0.5u l=48.96u b=0
xrf2 rftap rf2 AVSS rppd w=0.5u l=48.96u b=0
xrf3 rf2 rf3 AVSS rppd w=0.5u l=48.96u b=0
xrf4 rf3 rf4 AVSS rppd w=0.5u l=48.96u b=0
xrf5 rf4 rf5 AVSS rppd w=0.5u l=48.96u b=0
xrf6 rf5 rf6 AVSS rppd w=0.5u l=48.96u b=0
xrf7 rf6 rf7 AVSS rppd w=0.5u l=48.96u b=0
xrf8 rf7 rf8 AVSS rppd w=0.5u l=48.96u b=0
xrf9 rf8 rf9 AVSS rppd w=0.5u l=48.96u b=0
xrf10 rf9 rf10 AVSS rppd w=0.5u l=48.96u b=0
xrf11 rf10 rf11 AVSS rppd w=0.5u l=48.96u b=0
xrf12 rf11 rf12 AVSS rppd w=0.5u l=48.96u b=0
xrf13 rf12 rf13 AVSS rppd w=0.5u l=48.96u b=0
xrf14 rf13 rf14 AVSS rppd w=0.5u l=48.96u b=0
xrf15 rf14 rf15 AVSS rppd w=0.5u l=48.96u b=0
xrf16 rf15 rf16 AVSS rppd w=0.5u l=48.96u b=0
xrf17 rf16 rf17 AVSS rppd w=0.5u l=48.96u b=0
xrf18 rf17 rf18 AVSS rppd w=0.5u l=48.96u b=0
xrf19 rf18 rf19 AVSS rppd w=0.5u l=48.96u b=0
xrf20 rf19 FB AVSS rppd w=0.5u l=48.96u b=0
* 100 um: 75 ohm at tt, 0.3 % of the physics unit
xrfswitch rftap MODE_B FB AVDD sg13_hv_pmos w=100u l=0.45u ng=10 m=1 as=22p ad=19p ps=124.4u pd=103.8u

* physics input capacitance
* Physics mode adds about 80 pF to the pad, so the feedback factor on a 20 pF pad falls from 1/4 to 1/12. This
* compensates the physics loop with a delay of Cadd/gm, which does not grow with the pad. The second 40 pF
* holds that delay 1.5 ns above the test-mode rise on 20 pF, so the fastest physics peak stays inside the
* window at the crossings.
* It returns to AVDD, as the pad does. IN follows AVDD, so 80 pF returned to AVSS would read every mV of AVDD as
* 80 fC of input charge.
* twelve mim units of 66.4 um, each within the kit's largest mim area of 5625 um2
* cadd is the top plate, so that the bottom plate's capacitance to the substrate hangs on AVDD
xcadd1 cadd AVDD cap_cmim w=66.4u l=66.4u
xcadd2 cadd AVDD cap_cmim w=66.4u l=66.4u
xcadd3 cadd AVDD cap_cmim w=66.4u l=66.4u
xcadd4 cadd AVDD cap_cmim w=66.4u l=66.4u
xcadd5 cadd AVDD cap_cmim w=66.4u l=66.4u
xcadd6 cadd AVDD cap_cmim w=66.4u l=66.4u
xcadd7 cadd AVDD cap_cmim w=66.4u l=66.4u
xcadd8 cadd AVDD cap_cmim w=66.4u l=66.4u
xcadd9 cadd AVDD cap_cmim w=66.4u l=66.4u
xcadd10 cadd AVDD cap_cmim w=66.4u l=66.4u
xcadd11 cadd AVDD cap_cmim w=66.4u l=66.4u
xcadd12 cadd AVDD cap_cmim w=66.4u l=66.4u
* 200 um: about 50 ohm at ss_cold, far below 80 pF at the physics crossover
xcaddswitch IN MODE_B cadd AVDD sg13_hv_pmos w=200u l=0.45u ng=20 m=1 as=41p ad=38p ps=228.2u pd=207.6u
* 1 um: holds the idle capacitance at AVDD in test mode
xcaddidle cadd MODE AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge, reset and clamp
* 20 um: pulls a 120 pF pad down from AVDD within 0.5 us
xpre fc PRE_B FB AVDD sg13_hv_pmos w=20u l=0.45u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* 1 um: small charge at release
xrst fc RST_B FB AVDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* half size: takes back the reset switch's channel charge on the pad side
xrstdummy FB RST FB AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 4 um: holds FC, and through PRE and RST the pad, at AVDD in sleep
xclamp fc EN AVDD AVDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pole-zero network
* one Rf unit and twenty Cf units: 250 ns, the physics Rf*Cf and the test Rf*Cf alike
xrpz drv PZ AVSS rppd w=0.5u l=48.96u b=0
xcpz1 PZ drv cap_cmim w=18.2u l=18.2u
xcpz2 PZ drv cap_cmim w=18.2u l=18.2u
xcpz3 PZ drv cap_cmim w=18.2u l=18.2u
xcpz4 PZ drv cap_cmim w=18.2u l=18.2u
xcpz5 PZ drv cap_cmim w=18.2u l=18.2u
xcpz6 PZ drv cap_cmim w=18.2u l=18.2u
xcpz7 PZ drv cap_cmim w=18.2u l=18.2u
xcpz8 PZ drv cap_cmim w=18.2u l=18.2u
xcpz9 PZ drv cap_cmim w=18.2u l=18.2u
xcpz10 PZ drv cap_cmim w=18.2u l=18.2u
xcpz11 PZ drv cap_cmim w=18.2u l=18.2u
xcpz12 PZ drv cap_cmim w=18.2u l=18.2u
xcpz13 PZ drv cap_cmim w=18.2u l=18.2u
xcpz14 PZ drv cap_cmim w=18.2u l=18.2u
xcpz15 PZ drv cap_cmim w=18.2u l=18.2u
xcpz16 PZ drv cap_cmim w=18.2u l=18.2u
xcpz17 PZ drv cap_cmim w=18.2u l=18.2u
xcpz18 PZ drv cap_cmim w=18.2u l=18.2u
xcpz19 PZ drv cap_cmim w=18.2u l=18.2u
xcpz20 PZ drv cap_cmim w=18.2u l=18.2u

* reference diode and mirrors
* Each branch runs four times the current of one unit through four times the units, at the same levels, so
* that every bias gate of the core comes within 1 % of its level 0.3 us after ENABLE at ss_cold.
* 50 uA unit
xref IBIAS IBIAS AVSS AVSS sg13_hv_nmos w=20u l=2u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* four units, 200 uA
xrefp pbias IBIAS AVSS AVSS sg13_hv_nmos w=20u l=2u ng=2 m=4 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* four half units, 100 uA
xrefc pcascref IBIAS AVSS AVSS sg13_hv_nmos w=10u l=2u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* two half units, 50 uA
xrefi pcin IBIAS AVSS AVSS sg13_hv_nmos w=10u l=2u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* four load units at 50 uA
xpdiode pbias pbias AVDD AVDD sg13_hv_pmos w=80u l=1u ng=8 m=4 as=18.2p ad=15.2p ps=103.64u pd=83.04u
* eight load units, 400 uA
xpsink nsinkref pbias AVDD AVDD sg13_hv_pmos w=80u l=1u ng=8 m=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
* four load units, 200 uA
xpcasc ncasc pgate AVDD AVDD sg13_hv_pmos w=80u l=1u ng=8 m=4 as=18.2p ad=15.2p ps=103.64u pd=83.04u

* sink reference
* eight sink units at 0.4 mA, each pair degenerated by 46 times the sink resistor, so the sink copies 11.6 times
xsinkref nsinkref nsinkref sinkrefsrc AVSS sg13_hv_nmos w=22u l=1.2u ng=1 m=8 as=7.48p ad=7.48p ps=44.68u pd=44.68u
xrsinkref1 sinkrefsrc AVSS AVSS rppd w=1u l=29.2u b=0
xrsinkref2 sinkrefsrc AVSS AVSS rppd w=1u l=29.2u b=0
xrsinkref3 sinkrefsrc AVSS AVSS rppd w=1u l=29.2u b=0
xrsinkref4 sinkrefsrc AVSS AVSS rppd w=1u l=29.2u b=0

* cascode gates
* four 4 um devices over four copies of the sink drop: 0.4 V across the sink
xncasc ncasc ncasc ncascsrc AVSS sg13_hv_nmos w=4u l=1u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrncasc1 ncascsrc AVSS AVSS rppd w=1u l=59u b=0
xrncasc2 ncascsrc AVSS AVSS rppd w=1u l=59u b=0
xrncasc3 ncascsrc AVSS AVSS rppd w=1u l=59u b=0
xrncasc4 ncascsrc AVSS AVSS rppd w=1u l=59u b=0
xcfncasc ncasc AVSS cap_cmim w=51.6u l=51.6u
* 6 um at 50 uA: 0.40 V across the input transistor at tt and 0.33 V at ss_cold. At half the current it left
* 0.21 V at ss_cold, and the test-mode peak on a 120 pF pad at the slow corners came about 0.4 ns later.
xpcin pcin pcin AVDD AVDD sg13_hv_pmos w=6u l=1u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcfpcin pcin AVDD cap_cmim w=57.7u l=57.7u
* While PRECHARGE is high, three more diodes and three more half units join pcin, so that it reaches its
* level within 0.3 us of ENABLE.
xpcinboost pcinboost pcin AVDD AVDD sg13_hv_pmos w=6u l=1u ng=1 m=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 4 um switches: the units behind them stay saturated, so pcin's level is set by their gates
xpcinboostswitch pcin PRE_B pcinboost AVDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefiboost refiboost IBIAS AVSS AVSS sg13_hv_nmos w=10u l=2u ng=1 m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrefiboostswitch pcin PRE refiboost AVSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* four 8 um devices: 0.27 V across the load
xpcascref pcascref pcascref AVDD AVDD sg13_hv_pmos w=8u l=1u ng=1 m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* bias filters
* filter the sink, load and load cascode gates at 35 to 75 kHz, because their noise adds straight to the input current
* each filter is bypassed while RST is high, so that the bias settles during reset and holds when reset opens
* 4 um bypass: the filter capacitor and the gates behind it follow their diode within 0.3 us of ENABLE
* The half-size dummies take back the bypass switches' channel charge on the filtered side.
xrfsink nsinkref nsink AVSS rhigh w=0.5u l=300u b=0
xcfsink nsink AVSS cap_cmim w=57.7u l=57.7u
xbysink nsinkref RST nsink AVSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbysinkp nsinkref RST_B nsink AVDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbysinkdummy nsink RST_B nsink AVSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbysinkpdummy nsink RST nsink AVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrfload pbias pgate AVDD rhigh w=0.5u l=300u b=0
xcfload pgate AVDD cap_cmim w=40u l=40u
xbyload pbias RST_B pgate AVDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbyloaddummy pgate RST pgate AVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrfpcasc pcascref pcasc AVDD rhigh w=0.5u l=300u b=0
xcfpcasc pcasc AVDD cap_cmim w=40u l=40u
xbypcasc pcascref RST_B pcasc AVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbypcascdummy pcasc RST pcasc AVDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sleep pulls
* 2 um: they only hold nodes whose currents are off
xoffref IBIAS EN_B AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffsink nsinkref EN_B AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffncasc ncasc EN_B AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffpbias pbias EN AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffpcin pcin EN AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffpcasc pcascref EN AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends core
