Design failures
===============

Each entry is a failure met while the channel was built, with its cause and the fix that went in.

Logic nets shorted to the channel inputs
----------------------------------------

The first channel run gave 265 mV for 1 pC in physics mode at low gain, twice the plan, and test mode had
the physics gain. The level shifters of MODE and GAIN drove nets named ``mode`` and ``gain`` inside the
channel top. SPICE folds case, so these were the input ports ``MODE`` and ``GAIN`` themselves, and each
shifter drove its own input to about 2 V. The nets are now ``physics`` and ``high_gain``.

Test-mode tail from the feedback resistor's own capacitance
-----------------------------------------------------------

With Rf built of 1 um wide rppd units, test mode showed a slow undershoot of 0.5 % after the pole-zero
network and peaked 2.5 ns later than with an ideal resistor. The 500 kOhm string carried about 270 fF to
the substrate, so its RC product (about 140 ns) was not small against Rf·Cf and the shaping time. The
units of Rf and Rpz are now 0.5 um wide (48.96 um long, 25.0 kOhm), which quarters that capacitance; the
undershoot is gone and the test-mode peak moved 2.5 ns earlier.

Peaking time out of its window at ss_cold
-----------------------------------------

With the plan's passive nominal of 44.5 ns the channel peaked at 61 to 66 ns at ss_cold. The active delay
was 6.5 ns in physics mode and 10 ns in test mode at typical, so no single passive nominal fitted both
modes between ss_cold and ff_hot. The physics-mode compensation capacitor on FC was raised from 3 pF to
12 pF, which slows the physics rise until it matches the test-mode rise, and the shaper's Ri, Rs and Cs
were scaled to a passive nominal of 39.1 ns at the same gain. Both modes now peak between 40.75 and
59.25 ns over the three corners (pulse bench, schematic).

Operating point lost at ss_cold
-------------------------------

At ss_cold the channel's operating point failed with a singular matrix in the shaper's resistor string,
and ngspice fell back to a transient operating point that left the channel unsettled (a 1 pC pulse read
-2.9 mV). The kit's r3_cmc resistors have a thermal node that floats while self-heating is off. The
sign-off configuration now sets ``rshunt=1e12`` (3 pA a node) for every simulation. Even so, a direct
operating point of the awake channel did not converge in every deck at every corner, so the pulse,
linearity and loop benches reach it in DC steps along the wake sequence (asleep, ENABLE, PRECHARGE open,
RESET open), each step starting from the last solution, and change mode and gain by ``alter`` from there.
The noise bench, whose steps did not converge at ss_cold, finds its awake point by gmin stepping from the
start (``noopiter``). Every operating point of the benches now converges at every corner.

Preamplifier gain below the plan
--------------------------------

The plan asks for an open-loop gain of 80 dB in test mode at every corner. The loop bench gave 74.7 to
76.2 dB on the first channel, 73.9 to 75.9 dB once the cascodes on FC were made smaller for the peaking
time, and 77.5 dB at ff_hot on the drawn core of the peaking design. The operating point at ff_hot showed
why. FC's resistance was about 131 kOhm, the parallel of about 390 kOhm above it (the load cascode, with an
intrinsic gain of 23 at 0.31 V across it) and about 200 kOhm below it, where the 0.45 um sink gave only
0.62 kOhm at 5.1 mA and 5.4 kOhm with its degeneration.

These changes were run with the loop bench at ss_cold and ff_hot, on the schematic unless noted, and the
promising ones with the pulse and wake benches on the extracted core:

================================================== ================================= ==========================================================
Change                                             Gain at ff_hot                    Cost
================================================== ================================= ==========================================================
fold cascode at 0.8 um                             79.1 dB                           test-mode margin at ss_cold on 20 pF from 75 to 63 degrees
and the sink and its reference at 16 by 0.9 um     79.8 dB                           one operating point lost at ss_cold on 20 pF
and the load cascode at 280 by 0.65 um             80.6 dB                           peaking_test 59.25 ns at ss_cold on 120 pF, extracted
fold cascode 0.8 um, sink 0.9 um, load mirror 2 um 81.3 dB                           peaking_test 58.75 ns, extracted
sink at 0.9 um and load mirror at 2 um             81.2 dB                           wake_test 15.6 us at ss_cold on 120 pF, extracted
load mirror at 2 um alone                          78.5 dB, extracted                wake_test 11.2 us at ss_cold on 120 pF, extracted
sink at 0.9 um alone                               79.8 dB, extracted                none
sink at 1.35 um                                    81.5 dB, extracted                operating point lost at ss_cold
sink at 1.0, 1.1 and 1.2 um                        80.4, 80.8 and 81.2 dB, extracted none found
================================================== ================================= ==========================================================

Lengthening the load's mirror (load, diode, and the sources of the sink reference and the cascode bias, all
at 2 um and twice the width) passed every row on the schematic, but on the extracted core the test-mode
baseline at ss_cold on 120 pF crept into its 2 mV window 13 us after READY, with either decoupling. A
likely path, not confirmed, is the filtered load gate, which then carries about twice the capacitance
behind its 1 MOhm filter, so that a small error left when RESET opens decays with that filter. Why the
extraction shows it and the schematic does not was not found, so the mirror stays at 1 um.

The design has the sink and its reference at 22 by 1.2 um, so the sink keeps its ratio and its current
density, and nothing else of the core changes. The longer sink, at 1.35 um, lost its operating point at
ss_cold. The extracted core gives 81.2 dB at ff_hot and 81.1 dB at the crossing slow_mos_fast_rc on 20 pF,
and the sign-off figures of the channel with it are in the README.

Peaking time out of its window on 20 and 120 pF pads
----------------------------------------------------

Once the peaking rows covered 20, 100 and 120 pF, the first channel peaked at 36.25 ns on 20 pF at ff_hot and
60.75 ns on 120 pF at ss_cold. Every passive time constant was rppd times cap_cmim, which moves by 1.200 and
0.818 over the corners, and the active delay grew from 4.3 ns to 14.4 ns between those two ends. Three things
made that growth. The 12 pF physics compensation on FC slowed the rise in proportion to the pad. About 0.7 pF
of cascode, switch and follower capacitance on FC cost 6 ns per pF in test mode on 120 pF at ss_cold. The
1 Ohm supply of the benches turned every signal current drawn from AVDD into input charge, because IN
follows AVDD while the pad returned to AVSS.

Five designs were tried before the present one:

- MOS RC between the follower and the pole-zero network, driving Cpz through a resistor, with the shaper's Cs
  removed. The interaction of the ladder with Cpz split the two poles, the passive tail at 330 ns reached 4 to
  8 %, the shaper loop had about 30 degrees, and the operating point failed at ss_cold.
- The same RC buffered by a pmos and an nmos source follower, with the VREF replica extended by copies of both.
  Peaking 41.75 to 58.75 ns over the three pads and corners, gain, residual and nonlinearity held, but the ENC
  was 0.67 fC at tt (section below on the noise of an RC ahead of the amplifier).
- The RC after the shaper amplifier with a pmos gate capacitance to AVDD and an uncascoded output source.
  The ENC returned to 0.40 fC at tt, but test mode on 120 pF at ss_cold peaked at 64.55 ns, because of the
  signal current in AVDD (section below).
- The RC after the amplifier as a pmos and an nmos gate in series, the output source cascoded, the physics
  compensation moved from FC to a switched capacitance on IN, the cascodes on FC halved, with Ri and Rb in
  rppd. The schematic peaked from 40.75 ns (20 pF, ff_hot) to 58.75 ns (120 pF, ss_cold). The drawn core
  added 0.3 pF of wiring to FC and cfgroup, and test mode on 120 pF at ss_cold then peaked at 60.75 ns at
  high gain.
- The same with Ri and Rb in rsil, whose sheet spread and temperature coefficient cancel at the sign-off
  corners. On the drawn core the peaking ran from 43.75 to 56.25 ns at the sign-off corners, but the crossings
  moved rsil by up to 18 % (typical sheet at 85 C), and test mode on 120 pF at fast_hot_low peaked at
  60.25 ns.

Peaking over the pad range
--------------------------

The peak at OUT lies near P + A, where P is the peak of the passive network alone and A the active delay.
The CR is Cpz with Rpz and Ri, all rppd and cap_cmim, because Cpz must track Cf. The RC is Rb, also rppd,
into a pmos and an nmos gate capacitance behind the shaper amplifier. Between slow passives at 85 C and fast
passives at -20 C the CR moves by 1.52 and Rb by 1.24, and the gate capacitance takes off 4 % at ss and
adds 4 % at ff. rppd moves little with temperature (+170 ppm/K), so the locked corners and their temperature
ends move P by under 0.6 ns.

P comes from the passive bench, ``benches/passive.sp``, which holds the same kit units as the channel around
ideal amplifiers: a voltage-controlled source of gain 10^6 for the charge amplifier and a transconductor of
10 GHz gain-bandwidth for the shaper, which resistive feedback needs to stay stable. Its sizes are copies of
those in the blocks. The charge is the pulse bench's 10 ns pulse centred at 105.5 ns. The passive peaks in
ns, at the sign-off corners, at their temperature ends and at the crossings (``crossings/arbpulse.toml``),
2026-12-22::

    signoff sim crossings/arbpulse.toml passive --corner tt,ss_cold,ff_hot,slow_cold,fast_hot_low,slow_mos_fast_rc,fast_mos_slow_rc,typical_mos_slow_rc_hot,fast_mos_slow_rc_hot,typical_mos_fast_rc_cold,slow_mos_fast_rc_cold --samples 0 -j 1 --out build/signoff/passive
    signoff sim signoff/arbpulse.toml passive --corner tt,ss_cold,ff_hot --at temp=-20,85 --samples 0 -j 1 --out build/signoff/passive_temp

======================== ============ ============= ========= ==========
Corner                   Physics, low Physics, high Test, low Test, high
======================== ============ ============= ========= ==========
tt                       41.23        41.08         41.28     41.18
tt, -20 C                40.98        40.88         41.08     40.98
tt, 85 C                 41.58        41.43         41.63     41.53
ss_cold                  46.13        45.98         46.18     46.08
ss_cold, 85 C            46.73        46.58         46.78     46.68
ff_hot                   36.38        36.28         36.48     36.38
ff_hot, -20 C            35.88        35.83         35.98     35.88
slow_cold                40.18        40.08         40.28     40.13
fast_hot_low             42.28        42.18         42.38     42.23
slow_mos_fast_rc         34.98        34.88         35.03     34.93
fast_mos_slow_rc         48.03        47.88         48.08     47.93
typical_mos_slow_rc_hot  47.73        47.58         47.78     47.63
fast_mos_slow_rc_hot     48.68        48.58         48.78     48.63
typical_mos_fast_rc_cold 35.23        35.13         35.28     35.18
slow_mos_fast_rc_cold    34.53        34.43         34.58     34.48
======================== ============ ============= ========= ==========

The tables give the peaking time at OUT and A, in ns, on the extracted core, from the pulse runs of the
sign-off run of 2026-12-22 (``make -j2 check`` on commit 647f0be, merged extraction of the core, the other
blocks as schematics) and, for the crossings, of ``make crossings`` of the same day (crossings document). A
is the peaking time less P of the same mode and gain at the same corner and temperature. The bench reads the
peak on a 0.5 ns time step, so a single figure carries about 0.25 ns of rounding.

============== ====== ============= ============= ============= =============
Corner         Pad    Physics, low  Physics, high Test, low     Test, high
============== ====== ============= ============= ============= =============
tt             20 pF  47.25 / 6.02  47.25 / 6.17  46.25 / 4.98  46.75 / 5.58
tt             100 pF 49.25 / 8.02  49.25 / 8.17  51.25 / 9.98  51.25 / 10.08
tt             120 pF 49.75 / 8.52  49.75 / 8.67  52.25 / 10.98 52.25 / 11.08
tt, -20 C      20 pF  46.75 / 5.77  47.25 / 6.38  46.25 / 5.17  46.25 / 5.27
tt, -20 C      120 pF 49.25 / 8.27  49.25 / 8.38  51.75 / 10.67 52.25 / 11.27
tt, 85 C       20 pF  47.25 / 5.67  47.75 / 6.33  46.75 / 5.12  47.25 / 5.73
tt, 85 C       120 pF 49.75 / 8.17  50.25 / 8.83  52.75 / 11.12 53.25 / 11.73
ss_cold        20 pF  53.25 / 7.12  53.75 / 7.77  52.25 / 6.08  52.75 / 6.67
ss_cold        100 pF 55.25 / 9.12  55.75 / 9.77  56.75 / 10.58 57.25 / 11.17
ss_cold        120 pF 56.25 / 10.12 56.25 / 10.27 58.25 / 12.08 58.75 / 12.67
ss_cold, 85 C  20 pF  53.75 / 7.02  54.25 / 7.67  52.75 / 5.98  53.25 / 6.58
ss_cold, 85 C  120 pF 56.75 / 10.02 57.25 / 10.67 59.25 / 12.48 59.75 / 13.08
ff_hot         20 pF  41.25 / 4.88  41.25 / 4.98  40.75 / 4.27  41.25 / 4.88
ff_hot         100 pF 42.75 / 6.38  43.25 / 6.98  45.25 / 8.77  45.75 / 9.38
ff_hot         120 pF 43.25 / 6.88  43.75 / 7.48  46.75 / 10.27 46.75 / 10.38
ff_hot, -20 C  20 pF  40.75 / 4.88  40.75 / 4.92  40.25 / 4.27  40.75 / 4.88
ff_hot, -20 C  120 pF 42.75 / 6.88  42.75 / 6.92  45.75 / 9.77  45.75 / 9.88
============== ====== ============= ============= ============= =============

======================== ====== ============= ============= ============= =============
Corner                   Pad    Physics, low  Physics, high Test, low     Test, high
======================== ====== ============= ============= ============= =============
slow_cold                20 pF  46.25 / 6.08  46.25 / 6.17  45.75 / 5.48  45.75 / 5.62
slow_cold                120 pF 48.75 / 8.58  48.75 / 8.67  51.25 / 10.98 51.75 / 11.62
fast_hot_low             20 pF  48.25 / 5.98  48.75 / 6.58  47.75 / 5.38  47.75 / 5.52
fast_hot_low             120 pF 50.75 / 8.48  51.25 / 9.08  53.75 / 11.38 53.75 / 11.52
slow_mos_fast_rc         20 pF  39.75 / 4.77  40.25 / 5.38  39.75 / 4.73  40.25 / 5.33
slow_mos_fast_rc         120 pF 42.25 / 7.27  42.25 / 7.38  45.75 / 10.73 45.75 / 10.83
fast_mos_slow_rc         20 pF  54.75 / 6.73  55.25 / 7.38  53.75 / 5.67  54.25 / 6.33
fast_mos_slow_rc         120 pF 57.25 / 9.23  57.75 / 9.88  59.25 / 11.17 59.75 / 11.83
typical_mos_slow_rc_hot  20 pF  54.75 / 7.02  55.25 / 7.67  53.75 / 5.98  54.25 / 6.62
typical_mos_slow_rc_hot  120 pF 57.75 / 10.02 57.75 / 10.17 59.75 / 11.98 60.25 / 12.62
fast_mos_slow_rc_hot     20 pF  55.75 / 7.08  55.75 / 7.17  54.75 / 5.98  54.75 / 6.12
fast_mos_slow_rc_hot     120 pF 58.25 / 9.58  58.75 / 10.17 60.25 / 11.48 60.75 / 12.12
typical_mos_fast_rc_cold 20 pF  39.75 / 4.52  40.25 / 5.12  39.75 / 4.48  39.75 / 4.58
typical_mos_fast_rc_cold 120 pF 42.25 / 7.02  42.25 / 7.12  45.25 / 9.98  45.25 / 10.08
slow_mos_fast_rc_cold    20 pF  39.25 / 4.73  39.75 / 5.33  39.25 / 4.67  39.25 / 4.77
slow_mos_fast_rc_cold    120 pF 41.75 / 7.23  41.75 / 7.33  45.25 / 10.67 45.25 / 10.77
======================== ====== ============= ============= ============= =============

A runs from 4.3 ns (20 pF, ff_hot, test mode at low gain) to 13.1 ns (120 pF, ss_cold at 85 C, test mode at
high gain), and it grows with the passives as well as with the pad, by about 1 ns between fast and slow
passives at one MOS corner. The peaking time runs from 40.75 to 58.75 ns at the sign-off corners and from
40.25 to 59.75 ns with their temperature ends, 0.25 ns inside the window at both ends. At the crossings it
runs from 39.25 to 60.75 ns, outside the window at both ends (section below). Test mode grows faster with
the pad than physics mode, because its rise carries the capacitance on FC times Ct/Cf.

Peaking margin at the crossings
-------------------------------

With Rb in rsil, at the four crossings of that time, the peaking ran from 41.25 ns (physics mode, low gain,
20 pF, slow_mos_fast_rc) to 58.75 ns (test mode, high gain, 120 pF, fast_hot_low and fast_mos_slow_rc),
1.25 ns inside the window at each end,
against a goal of 1.5 ns. The spread of 17.5 ns was 0.5 ns too wide, so no shift of the passive nominal
alone could meet the goal.

Rb was not the lever. rsil set the slowest crossing through its temperature coefficient (1.18 at 85 C on a
typical sheet), but mixing rppd into Rb moved fast_mos_slow_rc up by as much as it moved fast_hot_low down.
The input cascode's gate at four times its current (the wake-up boost held on) made test mode 1.0 ns faster
on 20 pF and 1.5 ns on 120 pF, which narrowed its spread by only 0.5 ns for 75 uA (schematic, three
crossings).

The physics-mode delay that does not grow with the pad is set by the compensation on IN. Doubling it from
six to twelve 66.4 um cap_cmim units moved every physics peak 1.5 ns later at tt on 20 and 120 pF and left
test mode alone (schematic). Rb was then shortened from 567 to 546 um, which moved every peak about
0.5 ns earlier. At the crossings on the extracted core, with the sequencer's new counts and the faster core
bias, the peaking ran from 41.75 to 55.75 ns in physics mode and from 41.75 to 58.25 ns in test mode,
1.75 ns inside each end (``signoff sim crossings/arbpulse.toml pulse --corner
slow_cold,fast_hot_low,slow_mos_fast_rc,fast_mos_slow_rc --at cdet=20p,120p``, 2026-12-21). The twelve units
add 40 pF and 0.026 mm2 of cap_cmim, drawn beside the input block, where they add no height.

Peaking at the other end of the temperature range
-------------------------------------------------

The locked corners pair slow passives with -20 C and fast passives with 85 C, and the crossings of that time
paired slow passives with ss MOS at 85 C and fast ones with ff MOS at -20 C, the pairs in which rsil's
+3100 ppm/K cancelled its sheet spread. No run had slow passives hot or fast passives cold. There Rb in rsil
was 1.35 and 0.74 of typical, the CR's rppd 1.11 and 0.89, and the two added. The project rows
peaking_physics_temperature and peaking_test_temperature, which run every corner at -20 and 85 C on 20 and
120 pF, recorded the miss on that design (pulse bench, extracted core, 2026-12-22): at the ss_cold models at
85 C on 120 pF test mode peaked at 64.75 to 65.75 ns, and at the ff_hot models at -20 C on 20 pF at 36.75 to
37.25 ns. At the new crossings with slow passives at 85 C test mode on 120 pF peaked at up to 66.75 ns, and
with fast passives at -20 C 20 pF pads at down to 35.75 ns.

With every time constant on rppd the passive peak P still moves by 1.30 between those two ends, mostly from
the CR on cap_cmim, and A adds about 9 ns more on 120 pF in test mode, so the spread is close to the window
itself. The attempts, each run with the pulse bench at the ss_cold models at 85 C on 120 pF and the ff_hot
models at -20 C on 20 pF, in ns:

.. list-table::
   :header-rows: 1
   :widths: 64 12 12 12

   * - Attempt
     - Slow end
     - Fast end
     - Spread
   * - 1. Rb in rppd (1 by 28 um), nothing else
     - 60.75
     - 39.75
     - 21.0
   * - 2. As 1, with the shaper amplifier's tail and input pair at twice their current and width and its
       Miller capacitor at 0.42 pF
     - 59.25
     - 39.25
     - 20.0
   * - 3. As 2, with the core's folding sink at 88 units, the input cascode's gate diode at twice its
       current, and Rb 30.1 um long
     - 59.75
     - 40.25
     - 19.5

In attempt 1 the high-gain pulse peaked 1 ns after the low-gain one at the slow end, from the shaper
amplifier's closed-loop bandwidth at the higher noise gain. Attempt 2 removed that delay, and the shaper's
margin with reset closed fell from 59 to 51 degrees at ff_hot (50 degrees in the design). Its spread of 20 ns left no length of
Rb with both ends inside. In attempt 3 the input transistor carries 4.4 mA in place of 3.5 mA, and its
cascode's gate diode at 50 uA leaves 0.33 V across it at ss_cold in place of 0.21 V. Both shorten the
test-mode rise on large pads. Its spread of 19.5 ns holds both temperature rows at every corner, 0.25 ns
inside each end, and it is the design (sign-off run of 2026-12-22, README). Other changes were run on scratch
copies of the blocks and left out: the load cascode at 100 um (75.9 dB of preamplifier gain at ff_hot, loop
bench), a longer CR with Ri and Rs in proportion (0.5 ns less spread of P on the passive bench, with a longer
residual tail), and rhigh mixed into Rb for a negative temperature coefficient, whose 25 % sheet spread
outweighs what its coefficient gains (estimated from the kit's spreads).

The cost is 3.9 mW at tt (29.8 mW against 26.0 mW), the 1 pC gain at ss_cold (120.0 mV against 126.9 mV, row
main_gain_corners at least 107 mV), the start-up at ss_cold (491.6 ns against 480 ns, row bias_startup at
most 500 ns) and 25.3 um of core width. The ENC falls from 0.338 to 0.320 fC at tt.

The crossings of passives against transistors still reach 39.25 to 60.75 ns (crossings document), 0.75 ns
outside each end, a spread of 21.5 ns: there the gate oxide no longer pulls against the passives. They are
listed in signoff/pending.

Supply rejection in physics mode
--------------------------------

The physics compensation was 90 nmos gates of 10 by 10 um from cadd to AVSS, about 40 pF with its wiring.
IN follows AVDD, so in physics mode it read each mV of AVDD as input charge: -37.7 fC per mV for a step and
26.4 fC per mV at 1 MHz (supply bench at tt, extracted core, 100 pF pad, low gain). The compensation is now
six cap_cmim units of 66.4 um from cadd to AVDD, drawn with cadd on the top plates. The same bench gives
6.64 fC per mV for the step and 6.44 fC per mV at 1 MHz in physics mode, and 0.40 fC per mV in test mode
as before.

A pmos gate with source, drain and well at AVDD would need a third of the area, but it sits at the input's
VSG, on the knee of its C(V). At tt a 10 by 10 um gate of the kit's model gave 216 fF at a VSG of 0.6 V and
377 fF at 0.8 V, so that capacitance would follow the input's VSG over corners and crossings.

What is left in physics mode came from the OUT baseline, which follows AVDD by 0.83 mV per mV (PZ and
VREF by 0.87, SOUT by 0.83, 19 us after the step). At 133 mV/pC that reads as 6.2 fC per mV, and the
figures are the same at 1 MHz. The baseline follows VREF and the core's PZ, which track each other, so that
no DC current flows in Rpz and Ri. An OUT baseline held against AVSS instead would need VREF and DRV to
leave AVDD, and their difference over the supply range would then reach SOUT through Rs/(Rpz + Ri).

The supply bench's charge figures were the OUT deviation over the gain per fC, so they counted this baseline
as charge. They now read the charge across Cf, from FC to IN, against a known charge, which is what a
capacitance on IN returned elsewhere makes. The baseline is printed apart in mV per mV, and OUT's whole
deviation as out_step and out_1mhz. At tt on the extracted core the input charge is -1.39 fC per mV for the
step and 1.19 fC per mV at 1 MHz in physics mode, and -0.34 and 0.23 fC per mV in test mode, within the
supply rows' 2 fC per mV; OUT's whole deviation is 6.66 and 6.44 fC per mV in physics mode, 0.40 and 0.40 in
test mode (supply bench, run of 2026-12-21).

Operating point lost after small changes
----------------------------------------

While the peaking was reworked, the awake operating point at ss_cold failed (dynamic and true gmin stepping,
source stepping and the transient operating point all gave up) after changes that touch no DC path, such as
removing a switched capacitor. With ideal level shifters every such variant converged. The latch pull-ups of
the level shifter, 1/1 um against an 8/0.45 um pull-down at a DVDD of 1.08 V, left the latch close to balanced
at ss_cold. At 1/2 um the operating points of the pulse, linearity and loop benches converge at every corner
and pad.

Loop bench operating point on the drawn core
--------------------------------------------

With the extracted core the loop bench lost its enabled operating point step (ENABLE high, PRECHARGE and
RESET still closed) at ss_cold on 20 and 100 pF pads: gmin and source stepping failed, and the transient
operating point stopped with a time step too small. The later steps converged, and the margins were right,
but the run reported errors and its rows were voided. The bench had used KLU since an earlier channel lost an
operating point at ss_cold with the sparse solver. A gmin of 1e-10 S with KLU mended ss_cold and lost every
step at tt. The bench is back on the sparse solver, which found every step at the nine corner and pad points
and gave the same margins to 0.01 degree.

Noise of an RC ahead of the amplifier
-------------------------------------

One attempt placed the MOS RC between the follower and the pole-zero network, buffered by a pmos and an nmos
source follower. Its peaking held (41.75 to 58.75 ns), but the ENC rose from 0.41 to 0.67 fC at tt. Ri, Rs,
the shaper amplifier and the followers all sat after the only integrating pole, and their noise reached OUT
over the amplifier's full bandwidth. The RC of a CR-RC shaper must come last, so it was moved behind the
shaper amplifier.

Bias noise at the output
------------------------

The first noise budget left out the bias. The noise summary bench (``make noise_summary``: tt, extracted
core, 100 pF pad, test mode) sums ngspice's integrated output noise of every source by block. On the design
of commit 5bdae74 the bias block made half of the output noise power at low gain. Its constant-gm core
reached OUT through every copy: IBCORE into the core's follower sink, IBSHAPER into the shaper's offset
sources on SUM, IBBUFFER, and the sinks of the VREF replica. The mirror gates and the gate of the VREF
sinks are now filtered at about 33 kHz (2.4 MOhm of rhigh and 2 pF), each filter bypassed while RST is high.
Shares of the output noise power in percent, and the ENC:

=================== ========== =========== ========= ==========
Block               Before low Before high After low After high
=================== ========== =========== ========= ==========
input transistor    31.57      41.18       59.30     66.92
rest of the core    11.02      14.51       20.71     23.60
bias                49.94      40.47       6.03      3.28
shaper              4.45       2.78        8.33      4.50
buffer              2.95       0.98        5.52      1.58
level shifters      0.003      0.0003      0.005     0.0005
fixture             0.058      0.076       0.109     0.124
ENC (fC)            0.463      0.401       0.338     0.315
=================== ========== =========== ========= ==========

Of the bias's remaining 6 % at low gain, the output mirrors' own noise makes 2.2 %, the two filter resistors
1.6 %, the flicker noise of the constant-gm core below the filter corner 1.1 % and the VREF replica and
follower 1 %. The noise bench now gives 0.29 to 0.37 fC over the three corners and temperatures, the worst at
ss_cold and 85 C.

With the filter capacitors hung on pbias and nbias through their bypass switches, the constant-gm core's
loop took over 1 us to settle at ss_cold, and the filtered nodes were still 70 to 90 mV from their level 0.475
us after ENABLE. Each filter is therefore charged from a copy of one branch of the core, at four times its
current, whose node sits at pbias or nbias and lies outside the core's loop. The bias outputs then come
within 1 % in 247 ns at ss_cold (startup bench), against 188 ns without the filters.

The release of RESET must move a filtered node by well under 0.3 mV, because the mirrors and VREF lie
outside every loop and the step would decay with the filter's 5 us. The level shifter's RST_B rises before
its RST falls. The p-side switch opens on RST_B and its half-size dummy closes on RST afterwards, which
leaves under 0.06 mV. The n-side switch opens on RST, and a dummy on RST_B closed while the switch was still
on and left 0.5 to 0.9 mV. The n-side dummy is driven by its own late copy of RST_B, an inverter whose weak
pull-up switches when RST is near 1 V, and sized to 0.6 um, where the step crossed zero at ss_cold and
ff_hot. The bias release bench (``benches/bias_release.sp``) opens RESET 0.475 us after ENABLE:

======= ============== ============== ================== ==================
Corner  p-side step    n-side step    p-side after       n-side after
======= ============== ============== ================== ==================
tt      0.022 mV       0.058 mV       0.042 mV           0.056 mV
ss_cold 0.046 mV       -0.043 mV      -0.013 mV          0.068 mV
ff_hot  0.058 mV       0.073 mV       0.068 mV           0.072 mV
======= ============== ============== ================== ==================

The last two columns give each filtered node against its driver 100 to 150 ns after the release, which is
what the filter then carries for its 5 us. Over ten mismatch samples at tt the steps stayed between -0.03 and
0.12 mV.

Two traps were met in the summary's measure. The r3_cmc resistor's value depends on its body voltage, by
about 1 % at 2 V, so the test's stand-in resistors have their body on their own terminal. ngspice writes
``print all > FILE`` under the literal file name, with no variable substituted, and each noise analysis
makes two new plots, so the bench writes from the current plot under a fixed name for each gain.

Shaper phase margin with a resistive feedback
---------------------------------------------

With Cs removed, the shaper amplifier had 27 to 35 degrees. Rs with the input capacitance of SUM (about
0.25 pF with Ri) made a pole near the crossover. A Cs of about 0.13 pF (2.8 ns with Rs) cancels it, and the
margin is 88 degrees or more, 58 degrees with reset closed.

Signal current in AVDD from the shaper output
---------------------------------------------

With the RC after the amplifier, the amplifier output carries the CR pulse, about twice the height of the
output pulse. Two paths then put a signal current into AVDD, which the benches' former 1 Ohm supply, with the pad
returned to AVSS, turned into input charge: the drain-gate capacitance of the 400 um output source coupled the swing into pbias,
which moved every pmos source of the shaper, and a MOS capacitor returned to AVDD carried its own charging
current. Test mode on 120 pF at ss_cold peaked 2.8 ns later at high gain than with a supply of 1 mOhm. The
output source is now cascoded, and the RC capacitance is a pmos gate in series with an nmos gate to AVSS. The
pad now returns to AVDD at the decoupling and the supply's source resistance is at most 0.1 Ohm (README,
port table), so the pad's capacitance no longer turns a movement of AVDD into input charge.

Circuit faults of a drawn block
-------------------------------

Once the core was drawn, the three planted circuit faults in it (``cf_switch_swapped``, ``cpz_units_small``
and ``rpz_rhigh``) still patched only ``ip/core.spice``. Every bench simulates the extracted core, so the
sign-off refused the unchanged extraction as no extraction of the patched schematic, and each fault run ended
in an error, which catches nothing. Each patch now makes the same change in ``layout/core.tcl`` too, and its
fault rebuilds the extraction (``build = "make extracted"``), so LVS matches the patched drawing to the
patched schematic and the benches simulate the fault.

With Rpz drawn in rhigh the residual rows stay inside 8 % (7.45 % worst, ff_hot on 120 pF, from a fault run of
the earlier rsil shaper), so ``rpz_rhigh`` is aimed at the project's row on the ratio of Rf·Cf to Rpz·Cpz at
every corner, which holds the rule that both time constants are made of the same units. In the sign-off run
of 2026-12-21 the three faults were caught: ``cf_switch_swapped`` by main_gain_typical (943 mV at tt),
``cpz_units_small`` by residual_test (8.7 to 11.7 %) and ``rpz_rhigh`` by pz_ratio_test_corners (0.785 at
ss_cold and 1.389 at ff_hot).

Each fault runs its row on one core. With five faults the faulted residual_test, nine pulse runs in a row,
took 784 s and set the CI time past 30 minutes, so ``cpz_units_small`` is now aimed at
pz_ratio_physics_corners, three runs. The slip still fails residual_test (8.7 to 11.8 % in that run, on the
core with the 1.2 um sink).

Measurement faults in the benches
---------------------------------

- The wake sequencer in d_cosim counted two clock edges for one. An ``adc_bridge`` with ``in_low`` below
  ``in_high`` gives an unknown state between them, and Icarus takes 0 to x and x to 1 as two rising edges.
  The bridges now have one threshold at half of DVDD.
- Icarus keeps its own time across an ngspice ``reset``, so a second transient in one deck saw no READY.
  The wake and power benches run every case as a cycle of one transient.
- A resistor whose value depends on ``temper`` is a behavioural element in ngspice and makes no noise. The
  resistor that stands for the pad leakage's shot noise is sized in the control block from the run's
  temperature and set with ``alter``.
- Under the planted fault that swaps the physics Cf switch, the clipped 6 pC pulse peaked so late that the
  double-shower measure looked past the end of a 520 ns run, and the error voided the whole run, so the
  fault read as a crash and not as a gain miss. The single and double 6 pC runs now last 700 ns.
- Device quantities saved before a ``reset`` are gone after it. The start-up bench saves the output
  currents after each reset.
- With the core's 88 sink fingers the power bench's run at ss_cold stopped at 11.9 us with a time step too
  small at the supply rail, when MODE fell during sleep. The bench now integrates with Gear's method; a 5 ns
  step limit also ran through, and both gave the same figures to four digits at every corner.
- The planted fault rb_length_slip first wrote Rb 130.1 um long for 30.1 um. The shaper's response then
  fitted no two real poles at tt, the model bench exited with an error, and the fault caught nothing in
  the sign-off run of 2026-12-22. The slip is now 80.1 um, which the fit follows.

Flow of the wake sequencer
--------------------------

- The first flow run stopped at the power grid (PDN-0185). At 30 % utilisation the core was 49 um wide,
  and the platform's TopMetal straps need about 54 um from their 13.6 um offset. The core utilisation is
  now 15 % (a core of 76 um), and the stock grid is kept.
- OpenSTA's slew, capacitance and fanout violation counts crashed the timing script with a segmentation
  fault when they were called first in a session. ``flow/timing.tcl`` runs the three limit checks before
  it counts.
- In the first sign-off run under CI's ``make -j2`` the flow stopped at the floorplan, which found no
  constraints from synthesis. The flow's make had inherited the outer job server and started both steps at
  once. ``flow/run.tcl`` now clears the make variables and runs the flow serially (1 min 49 s under
  ``make -j2``, the same slacks as before).

Kit checks
----------

The kit's rppd makes the thermal noise of its resistance in ``.noise`` (case ``rppd_noise``: 4kT/R within
0.01 % at 27 C, with no DC current, because a DC current adds the model's flicker noise). The input
transistor's form, 10 um fingers written as parallel copies, gives a channel noise factor of 0.89 at 10 MHz
(case ``input_noise_factor``); single 100 um fingers gave 1.36 in the core's own runs.

Wake-up within 1 us
-------------------

With only the sequencer's counts moved to 12, 20 and 40, the channel on a 120 pF pad at ss_cold settled
5 us after the wake request in physics mode and not within 15 us in test mode. The core's sink, input
cascode and fold cascode gates were still slewing through their 4 to 5 pF filter capacitors when
PRECHARGE opened at 0.29 us, so the pad stood 0.5 to 0.7 V above its level when RESET opened, FC sat at
AVSS, and the sink gate, bypassed only while RESET was high, was released 0.4 V low behind its 1 MOhm
filter. The core's reference branches now carry four times the current through four times the units, at
the same levels, and PRECHARGE opens at 16 clocks, RESET at 20.

The input cascode's gate at four times the current made the test-mode rise faster, and the peaking at tt
moved from 50.25 to 48.75 ns on a 100 pF pad. Its three extra diode units and sinks are now switched in
only while PRECHARGE is high, and the gain and peaking are those of the landed core.

The shaper's midpoint clamp opened through a 1 MOhm and 0.3 pF delay from RESET, so it was half on when
SOUT stepped by 0.5 V at RESET's release. The midpoint dipped by 0.11 V and drifted back through its
100 kOhm, and OUT came within 2 mV of its settled value only 0.92 us after the wake request (120 pF,
ss_cold). The midpoint is now held by a 4 um switch with a half-size dummy until a sixth sequencer
output, HOLD, falls at 28 clocks.

The core's bias filters are released with RESET. With 4 um bypass switches and no dummies, the load and
load cascode gates took up to 2 mV of the switches' channel charge and the sink gate kept 2 mV of the kick
that PRECHARGE's release had given it, and these drifted out through the filters over several us. In test
mode on 120 pF at ff_hot the baseline came back into its 2 mV window only 1.61 us after the wake request.
Half-size dummies now take back the switches' charge, which gave 0.83 us on the same case. Releasing the
filters later, with HOLD, gave 0.82 us there but 0.98 us at ss_cold with 10 uF, against 0.87 us with
RESET.

Two ways of cutting the wake bench's time steps failed. With a triangle clock, and with XSPICE's
digital oscillator, ngspice rejected analog steps after Icarus had advanced to a clock edge that changed
an output, and the Icarus shim reported a time reversal, which voids the run. With the oscillator and
delayed outputs the periodic probe sources also lost their breakpoints, and some test-mode probes read
15 % low. The bench keeps the clock of 1 ns edges in bursts.

A stand-in whose baseline settled with 3 us read its gain as unsettled, because the probe cycles, after
sleeps of 1.35 us, start from another state than the baseline cycle, and the difference was counted in
the probe heights. Each height is now taken from the response's own level at the probe.

The first sign-off run with the new counts failed the row sequencer_bench by one check: around the model
fitted at tt, the test-mode baseline at READY was 2.03 mV from settled, against 2 mV. The model's bias is one
pole, fitted at 1 - 1/e of the core's bias current, which with the filtered bias outputs gave 67 ns. Its tail
left the model's pad 0.6 mV short of its level when RESET opened at 0.5 us, about 60 fC into a 0.5 pF Cf,
and OUT was still settling at READY. The transistor-level channel settles 0.14 us before READY (wake bench,
extracted core). The fit now takes the pole from the time at which the core's current stays within 1 %,
49.5 ns at tt, and the same check reads 0.064 mV.

The wake bench first probed every 50 ns from 0.05 to 1.5 us with ten probe cycles in each mode, an 84 us
transient that took about 390 s a run on the schematic core and would have doubled the bench's share of
CI. It now has five cycles 3.1 us apart, which probe every 100 ns from 0.1 to 1.5 us in a 54 us transient,
about 225 s a run on the schematic (ss_cold, 120 pF). READY's time and the baseline's are read from the
waveform itself and are not gridded, and the gain settles 0.25 us or more before READY.
