* behavioural stand-in of the core, for the model fit's tests only
* IN is held 0.7 V below AVDD through 20 ohm, and its current is integrated on Cf with Rf across it (10 pF and
* 25 kOhm in physics mode, 0.5 pF and 500 kOhm in test mode, 7 kOhm more across Rf with RST high). FC follows
* after a pole of 1.5 ns, limited smoothly at 0.1 V with a width of 0.1 V. DRV is 0.85 of FC's signal below
* 1.5 V, limited at 0.2 V with a width of 50 mV, behind 110 ohm. Rpz (25 kOhm) and Cpz (20 units of 0.5 pF)
* are written under the core's names.
.model standin_rppd r3_cmc rsh=1000
.subckt standin_resistor a b bulk
nr1 a bulk b thermal standin_rppd l=25u w=1u sw_et=0
.ends standin_resistor
.model standin_switch sw vt=1.5 vh=0.1 ron=1m roff=1e15
.subckt standin_capacitor a b
c1 a b 0.5p
.ends standin_capacitor
.subckt core IN FB PZ AVDD AVSS IBIAS EN EN_B PRE PRE_B RST RST_B MODE MODE_B
ehold held AVSS AVDD AVSS 1
vhold held held_low 0.7
vsense held_low sense 0
rin sense IN 20
fintegrator AVSS charge vsense 1
cf charge AVSS 0.5p
rf charge AVSS 500k
sphysics charge physics MODE AVSS standin_switch
cphysics physics AVSS 9.5p
rphysics physics AVSS 26.315789k
sreset charge reset RST AVSS standin_switch
rreset reset AVSS 7k
ecore charge_copy AVSS charge AVSS 1
rcore charge_copy core_pole 1.5k
ccore core_pole AVSS 1p
bfc fc AVSS v = 0.1 + 0.1*ln(1 + exp((v(AVDD) - 0.7 + v(core_pole) - 0.1)/0.1))
bdrv drive AVSS v = 0.2 + 0.05*ln(1 + exp((1.5 + 0.85*(v(fc) - v(AVDD) + 0.7) - 0.2)/0.05))
rro drive drv 110
xrpz drv PZ drv standin_resistor
xcpz1 PZ drv standin_capacitor
xcpz2 PZ drv standin_capacitor
xcpz3 PZ drv standin_capacitor
xcpz4 PZ drv standin_capacitor
xcpz5 PZ drv standin_capacitor
xcpz6 PZ drv standin_capacitor
xcpz7 PZ drv standin_capacitor
xcpz8 PZ drv standin_capacitor
xcpz9 PZ drv standin_capacitor
xcpz10 PZ drv standin_capacitor
xcpz11 PZ drv standin_capacitor
xcpz12 PZ drv standin_capacitor
xcpz13 PZ drv standin_capacitor
xcpz14 PZ drv standin_capacitor
xcpz15 PZ drv standin_capacitor
xcpz16 PZ drv standin_capacitor
xcpz17 PZ drv standin_capacitor
xcpz18 PZ drv standin_capacitor
xcpz19 PZ drv standin_capacitor
xcpz20 PZ drv standin_capacitor
ribias IBIAS AVSS 10k
.ends core
