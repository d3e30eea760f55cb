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
The CR is Cpz with Rpz and Ri, all rppd and cap_cmim, because Cpz must track Cf. The RC is Rb into a pmos and
an nmos gate capacitance behind the shaper amplifier, and Rb is rsil. The gate capacitance moves by about 4 %
over the corners. rsil moves 0.975 at ss_cold and 1.015 at ff_hot, where its sheet spread and its temperature
coefficient of 3100 ppm/K cancel, and up to 1.18 at the crossings. rppd moves 1.092 and 0.910 at ss_cold and
ff_hot, and little with temperature. The CR and the RC therefore move in different ways at the sign-off
corners and at the crossings, and neither set of conditions reaches both ends of the window.

P comes from the passive bench, ``benches/passive.sp``, which holds the same kit units as the channel around
ideal amplifiers: a voltage-controlled source of gain 10^6 for the charge amplifier and a transconductor of
10 GHz gain-bandwidth for the shaper, which resistive feedback needs to stay stable. Its sizes are copies of
those in the blocks. The charge is the pulse bench's 10 ns pulse centred at 105.5 ns. The passive peaks in
ns, at the sign-off corners and at the crossings (``crossings/arbpulse.toml``)::

    signoff sim crossings/arbpulse.toml passive --corner tt,ss_cold,ff_hot,slow_cold,fast_hot_low,slow_mos_fast_rc,fast_mos_slow_rc --samples 0 -j 1 --out build/signoff/passive

================ ============ ============= ========= ==========
Corner           Physics, low Physics, high Test, low Test, high
================ ============ ============= ========= ==========
tt               40.93        40.83         41.03     40.93
ss_cold          43.28        43.13         43.38     43.23
ff_hot           38.13        38.03         38.18     38.08
slow_cold        37.03        36.93         37.18     37.03
fast_hot_low     45.38        45.23         45.38     45.28
slow_mos_fast_rc 36.68        36.58         36.73     36.63
fast_mos_slow_rc 45.08        44.93         45.13     45.03
================ ============ ============= ========= ==========

The same bench with Ri and Rb both in rppd at their earlier sizes (1 by 27.1 um and 1 by 30.4 um) gives
36.5 to 46.4 ns at the sign-off corners, and with both in rsil 34.9 to 47.1 ns over corners and crossings
together, against 36.6 to 45.4 ns here.

The tables give the peaking time at OUT and A, in ns, on the extracted core, from the pulse runs of
``signoff run signoff/arbpulse.toml -j 6 --out build/signoff/final`` of 2026-12-21 (merged extraction of
the core, the other blocks as schematics) and, for the crossings, of ``make crossings`` (crossings
document). A is the peaking time less P of the same mode and gain at the same corner. The bench reads the
peak on a 0.5 ns time step, so a single figure carries about 0.25 ns of rounding. That run was on the core
before its sink was lengthened. The sign-off run on the present core, with the 1.2 um sink, moved the
test-mode figures by up to 0.5 ns (58.25 ns at ss_cold on 120 pF against 57.75 ns) and left the
physics-mode extremes as they are.

======= ====== ============ ============= ============= =============
Corner  Pad    Physics, low Physics, high Test, low     Test, high
======= ====== ============ ============= ============= =============
tt      20 pF  46.25 / 5.33 47.25 / 6.42  46.75 / 5.73  47.75 / 6.83
tt      100 pF 48.75 / 7.83 49.25 / 8.42  51.75 / 10.73 52.75 / 11.83
tt      120 pF 49.25 / 8.33 50.25 / 9.42  53.25 / 12.23 53.75 / 12.83
ss_cold 20 pF  49.75 / 6.48 50.75 / 7.62  50.25 / 6.88  51.25 / 8.02
ss_cold 100 pF 52.25 / 8.98 53.25 / 10.12 55.25 / 11.88 56.25 / 13.02
ss_cold 120 pF 52.75 / 9.48 53.75 / 10.62 56.75 / 13.38 57.75 / 14.52
ff_hot  20 pF  42.75 / 4.62 43.25 / 5.23  43.25 / 5.08  43.75 / 5.67
ff_hot  100 pF 44.75 / 6.62 45.25 / 7.23  48.25 / 10.08 48.75 / 10.67
ff_hot  120 pF 45.25 / 7.12 45.75 / 7.73  49.25 / 11.08 49.75 / 11.67
======= ====== ============ ============= ============= =============

================ ====== ============ ============= ============= =============
Corner           Pad    Physics, low Physics, high Test, low     Test, high
================ ====== ============ ============= ============= =============
slow_cold        20 pF  42.25 / 5.23 43.25 / 6.33  42.75 / 5.58  43.75 / 6.73
slow_cold        120 pF 45.25 / 8.23 46.25 / 9.33  49.75 / 12.58 50.25 / 13.23
fast_hot_low     20 pF  51.25 / 5.88 51.75 / 6.52  51.25 / 5.88  52.25 / 6.98
fast_hot_low     120 pF 53.75 / 8.38 54.75 / 9.52  57.75 / 12.38 58.75 / 13.48
slow_mos_fast_rc 20 pF  41.25 / 4.58 41.75 / 5.17  42.25 / 5.52  42.75 / 6.12
slow_mos_fast_rc 120 pF 44.25 / 7.58 44.75 / 8.17  48.25 / 11.52 49.25 / 12.62
fast_mos_slow_rc 20 pF  51.25 / 6.17 52.25 / 7.33  51.25 / 6.12  52.25 / 7.23
fast_mos_slow_rc 120 pF 54.25 / 9.17 55.25 / 10.33 57.75 / 12.62 58.75 / 13.73
================ ====== ============ ============= ============= =============

A runs from 4.6 ns (20 pF, ff_hot, physics mode at low gain) to 14.5 ns (120 pF, ss_cold, test mode at high
gain). The peaking time runs from 42.75 to 57.75 ns at the sign-off corners, at least 2.25 ns inside each end
of the window, and from 41.25 to 58.75 ns at the crossings, 1.25 ns inside. Test mode grows faster with the
pad than physics mode, because its rise carries the capacitance on FC times Ct/Cf.

Peaking margin at the crossings
-------------------------------

At the crossings the peaking ran from 41.25 ns (physics mode, low gain, 20 pF, slow_mos_fast_rc) to 58.75 ns
(test mode, high gain, 120 pF, fast_hot_low and fast_mos_slow_rc), 1.25 ns inside the window at each end,
against a goal of 1.5 ns. The spread of 17.5 ns was 0.5 ns too wide, so no shift of the passive nominal
alone could meet the goal.

Rb was not the lever. rsil sets the slowest crossing through its temperature coefficient (1.18 at 85 C on a
typical sheet), but mixing rppd into Rb moved fast_mos_slow_rc up by as much as it moved fast_hot_low down.
The input cascode's gate at four times its current (the wake-up boost held on) made test mode 1.0 ns faster
on 20 pF and 1.5 ns on 120 pF, which narrowed its spread by only 0.5 ns for 75 uA (schematic, three
crossings).

The physics-mode delay that does not grow with the pad is set by the compensation on IN. Doubling it from
six to twelve 66.4 um cap_cmim units moved every physics peak 1.5 ns later at tt on 20 and 120 pF and left
test mode alone (schematic). Rb was then shortened from 567 to 546 um, which moves every peak about
0.5 ns earlier. At the crossings on the extracted core, with the sequencer's new counts and the faster core
bias, the peaking now runs from 41.75 to 55.75 ns in physics mode and from 41.75 to 58.25 ns in test mode,
1.75 ns inside each end (``signoff sim crossings/arbpulse.toml pulse --corner
slow_cold,fast_hot_low,slow_mos_fast_rc,fast_mos_slow_rc --at cdet=20p,120p``, 2026-12-21). The twelve units
add 40 pF and 0.026 mm2 of cap_cmim, drawn beside the input block, where they add no height.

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
