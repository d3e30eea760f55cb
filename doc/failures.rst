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

The plan asks for an open-loop gain of 80 dB in test mode at every corner. The loop bench gives 74.7 to
76.2 dB. The fold node's resistance is set by the degenerated sink at 0.4 V and the fold cascode's own
gain, and the headroom at ss_cold leaves little room to raise either. The residual rows, which this gain
protects, hold with margin at every corner and pad (2.1 % worst against 8 %). The row stays open.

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

Kit checks
----------

The kit's rppd makes the thermal noise of its resistance in ``.noise`` (case ``rppd_noise``: 4kT/R within
0.01 % at 27 C, with no DC current, because a DC current adds the model's flicker noise). The input
transistor's form, 10 um fingers written as parallel copies, gives a channel noise factor of 0.89 at 10 MHz
(case ``input_noise_factor``); single 100 um fingers gave 1.36 in the core's own runs.
