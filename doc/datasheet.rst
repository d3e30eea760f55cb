arbpulse datasheet
==================

arbpulse is one power-pulsed charge-sensitive readout channel for a DC-coupled silicon pad of 20 to 120 pF in
a luminosity calorimeter. A folded-cascode charge amplifier integrates the pad's charge on a switched feedback
capacitor Cf, a pole-zero network takes the preamplifier's Rf·Cf tail out of the signal, a first-order CR-RC
shaper forms a pulse that peaks in 40 to 60 ns, and a buffer drives the 2 pF sampling capacitor of a later
ADC. The bias is switched off between bunch trains, and the channel is ready 1.0 us after a wake request.

The channel is built at transistor level in IHP SG13G2. Every analog device is an sg13_hv MOS or a kit
passive, at AVDD = 3.0 to 3.6 V and -20 to 85 C. The wake sequencer is SystemVerilog, for synthesis onto
sg13g2_stdcell at DVDD = 1.08 to 1.32 V. The core is drawn (0.36 mm2, described in the document "Layout of the
core"), and the other blocks are schematics.

Block diagram
-------------

::

            +---------------------------- core ----------------------------+
     pad    |  folded cascode --FC--> NMOS follower --DRV--> Rpz || Cpz     |--PZ--+
    --o-----+-IN  (8000 um PMOS)                                            |      |
      |     |  FB--Cf, Rf switched by MODE, 80 pF to AVDD onto IN in        |      |
     Cdet   |  physics mode, precharge, reset, sleep clamp                  |      |
      |     +---------------------------------------------------------------+      |
     AVDD                                                                          v
            +--------------------- shaper ------------------------+ SOUT +-- buffer --+  OUT
            |  Ri -> SUM, inverting OTA at VREF, Rs || Cs,         |----->| OTA       |--+--> 2 pF
            |  then Rb into a MOS gate capacitance (the RC)        |      | follower  |
            |  switched by GAIN, reset, sleep clamp, midpoint hold |      +-----------+
            +------------------------------------------------------+

     bias: constant-gm reference, filtered mirrors, VREF replica
     levelshift x6: ENABLE PRECHARGE RESET HOLD MODE GAIN
     wake sequencer: CLK, RST_N, WAKE in; ENABLE, PRECHARGE, RESET, HOLD, READY out

Each block is one subcircuit under ``ip/`` (core, shaper, buffer, bias, levelshift), and the channel top
``arbpulse`` wires them. Each feedback amplifier brings its loop out to a pair of ports (IN and FB, VG and
SUM, OUT and FBK), which the channel top joins. The wake sequencer is ``rtl/wake_sequencer.sv``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - Port
     - Direction
     - Level
     - Function
   * - IN
     - input
     - analog
     - pad of 20 to 120 pF whose capacitance returns to AVDD at the decoupling; positive charge (holes),
       up to 10 nA of leakage into the node
   * - OUT
     - output
     - analog
     - to the 2 pF sampling capacitor; the pulse rises from the baseline, and OUT is held at AVSS in sleep
   * - AVDD, AVSS
     - supply
     - 3.0 to 3.6 V
     - analog supply; source resistance at most 0.1 Ohm, decoupling from 1 nF on the die to 10 uF on the
       board
   * - DVDD
     - supply
     - 1.08 to 1.32 V
     - low side of the level shifters
   * - ENABLE
     - input
     - DVDD logic
     - 1: bias on, clamps open
   * - PRECHARGE
     - input
     - DVDD logic
     - 1: wide switch from FC to IN closed
   * - RESET
     - input
     - DVDD logic
     - 1: Cf, Rs and Cs shorted, the bias filters bypassed
   * - HOLD
     - input
     - DVDD logic
     - 1: midpoint of the shaper's output RC held at AVDD
   * - MODE
     - input
     - DVDD logic
     - 1: physics, 0: test
   * - GAIN
     - input
     - DVDD logic
     - 1: shaper gain doubled

The wake sequencer has the inputs CLK (40 MHz), RST_N (asynchronous, active low) and WAKE, and drives
ENABLE, PRECHARGE, RESET, HOLD and READY. MODE and GAIN are static.

Supply and pad return
---------------------

The input transistor's source is AVDD, so IN follows AVDD. The pad's capacitance must therefore return to
AVDD at the decoupling, not to AVSS. Returned to AVSS, a 120 pF pad would take 120 fC of input charge for
each mV of AVDD. The OUT baseline follows AVDD too, by about 0.8 mV per mV. The source resistance of at most
0.1 Ohm keeps the step of a wake-up, 9 mA at tt and 12 mA at ff_hot, to about 1 mV of AVDD with any
decoupling in the range above.
The physics-mode compensation on IN returns to AVDD too, for the same reason.
Every bench feeds the channel through 0.1 Ohm with 1 nF of decoupling and the pad returned to AVDD, and the
wake rows are also run with 10 uF on a 120 pF pad.

Modes and gains
---------------

Rf, Rpz, Ri and Rs are rppd and Cf, Cpz and Cs are cap_cmim. The output RC of the shaper is Rb (rppd) into
a pmos and an nmos gate capacitance in series, whose corner spread is smaller than that of cap_cmim. Cf and
Cpz are built of one 0.5 pF unit and Rf and Rpz of one 25 kOhm unit, and MODE changes the unit counts of Cf
and Rf only, so Rf·Cf = Rpz·Cpz = 250 ns holds by ratio in both modes. GAIN doubles Rs and halves Cs, which
keeps their time constant and doubles the shaper's gain.

.. list-table::
   :header-rows: 1

   * - Mode
     - Cf
     - Rf
     - Full scale, low gain
     - Full scale, high gain
     - Gain at OUT, low gain
     - Gain at OUT, high gain
   * - physics (MODE = 1)
     - 10 pF
     - 25 kOhm
     - 6 pC
     - 3 pC
     - 127.0 mV/pC
     - 254.2 mV/pC
   * - test (MODE = 0)
     - 0.5 pF
     - 500 kOhm
     - 300 fC
     - 150 fC
     - 2.489 mV/fC
     - 4.982 mV/fC

The gains are from the shapes bench (``make plots``) of 2026-12-22 at tt on a 100 pF pad, on the extracted
core of commit 647f0be, at 1 pC in physics mode and 100 fC in test mode. A muon of 4 fC gives about 10 mV at
OUT in test mode at low gain. At typical on 100 pF the same runs peak 49.25 ns in physics mode and 51.25 ns
in test mode after the centre of the charge, at either gain.

Sleep and wake
--------------

In sleep ENABLE is low and the bias is off, and PRECHARGE, RESET and HOLD are high. Clamps hold FC, and through
the switches IN, at AVDD, so the input transistor is off and the pad's leakage flows to AVDD. SOUT and the
midpoint of the shaper's output RC are held at AVDD too. The sleep current from all supplies is given in
section Specification and results.

A wake request on WAKE starts the sequence below, counted in clocks of 40 MHz after the request.

======= ======= ===============================================================================
Clock   Time    Event
======= ======= ===============================================================================
1       25 ns   ENABLE rises, the clamps open and the bias starts; the amplifier pulls the pad to its
                level through the wide PRECHARGE switch
16      0.4 us  PRECHARGE opens; the small reset switch keeps Cf shorted
20      0.5 us  RESET opens, and the bias filters of the bias block and the core leave their bypass
28      0.7 us  HOLD falls and releases the midpoint of the shaper's output RC
40      1.0 us  READY rises
======= ======= ===============================================================================

The counts are parameters of the sequencer. While RESET is high the core's reference branches run at four
times their current and the input cascode's gate has three more units until PRECHARGE opens, so every bias
gate of the core follows ENABLE within the start-up figure. The wake figure of the specification is the
latest of READY, the OUT baseline within 2 mV of its settled level and the gain within 2 % of its settled
value, and every probe outside those limits at or after READY is counted by the rows ready_settled and
ready_settled_board. The channel settles before READY at every corner, pad and decoupling, so the wake
figure is set by READY. OUT is not valid before READY (section Curves, wake-up).

Specification and results
-------------------------

Every figure below is from ``make -j2 check`` of 2026-12-22 on commit 647f0be, which ran
``signoff run signoff/arbpulse.toml`` and ``signoff run signoff/core.toml`` side by side. The channel's
benches ran the extracted core (Magic's capacitance with parallel fingers merged) with the shaper, buffer,
bias and level shifters as schematics. "Extracted" in the source column means that netlist. "Model" means
the Verilog-A model fitted to the same blocks at each corner. model_peak compares it with the channel on the
extracted core, and model_peaking is the model's own figure. Each figure is the worst over the corners tt
(3.3 V, 27 C), ss_cold (3.0 V, -20 C, passives wcs) and ff_hot (3.6 V, 85 C, passives bcs) and over the
pads, temperatures, decouplings and mismatch samples of its row. The column "Where" gives the corner and
conditions of the worst figure. Stretch rows gate nothing.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 26 17 22 23 12

   * - Row
     - Limit
     - Worst figure
     - Where
     - Source
   * - main_gain_typical
     - 120 to 147 mV
     - 127.0 mV
     - tt, 100 pF
     - extracted
   * - main_gain_corners
     - 107 to 160 mV
     - 120.0 mV (134.0 mV at ff_hot)
     - ss_cold, 100 pF
     - extracted
   * - enc_test
     - at most 0.6 fC
     - 0.354 fC
     - ss_cold at 85 C, low gain
     - extracted
   * - enc_test_stretch (stretch)
     - at most 0.4 fC
     - 0.320 fC, met
     - tt, low gain
     - extracted
   * - peaking_physics
     - 40 to 60 ns
     - 41.25 ns (56.25 ns at ss_cold, 120 pF)
     - ff_hot, 20 pF, low gain
     - extracted
   * - peaking_test
     - 40 to 60 ns
     - 58.75 ns (40.75 ns at ff_hot, 20 pF)
     - ss_cold, 120 pF, high gain
     - extracted
   * - nonlinearity_physics
     - at most 1 %
     - 0.272 %
     - ff_hot
     - extracted
   * - residual_physics
     - at most 8 %
     - 3.45 %
     - ss_cold, 120 pF
     - extracted
   * - residual_test
     - at most 8 %
     - 3.77 %
     - ss_cold, 120 pF
     - extracted
   * - residual_physics_mismatch
     - at most 8 %
     - 1.98 %
     - tt, worst of 30 samples
     - extracted
   * - residual_test_mismatch
     - at most 8 %
     - 2.22 %
     - tt, worst of 30 samples
     - extracted
   * - wake_physics
     - at most 3 us
     - 0.993 us, set by READY
     - every corner, 20 and 120 pF
     - extracted
   * - wake_test
     - at most 3 us
     - 0.993 us, set by READY
     - every corner, 20 and 120 pF
     - extracted
   * - wake_physics_stretch, wake_test_stretch (stretch)
     - at most 1 us
     - 0.993 us, met
     - every corner, 20 and 120 pF
     - extracted
   * - active_power
     - at most 32 mW
     - 29.83 mW
     - tt
     - extracted
   * - sleep_current
     - at most 10 uA
     - 0.046 uA
     - ff_hot
     - extracted
   * - preamp_stability_test
     - at least 45 deg
     - 68.5 deg
     - ss_cold, 20 pF
     - extracted
   * - preamp_stability_physics
     - at least 45 deg
     - 86.8 deg
     - ss_cold, 20 pF
     - extracted
   * - shaper_stability
     - at least 45 deg
     - 86.3 deg
     - ff_hot
     - extracted
   * - buffer_stability
     - at least 45 deg
     - 67.6 deg
     - ff_hot
     - extracted
   * - bias_startup
     - at most 500 ns
     - 491.6 ns
     - ss_cold
     - extracted
   * - model_peak
     - at most 2 %
     - 0.626 %
     - ss_cold, 1 pC, physics mode
     - model against extracted
   * - sequencer_bench
     - 0 failures
     - 0 of 34 checks
     - model fitted at tt
     - RTL in Icarus
   * - sequencer_reset
     - 0 unknown outputs
     - 0
     - no process corner
     - RTL in Icarus
   * - flow_violations
     - 0
     - 0
     - slow and fast
     - OpenROAD flow
   * - flow_setup_slow, flow_hold_slow
     - at least 0 ns
     - 13.763 ns setup, 0.189 ns hold
     - slow (1.08 V, 125 C)
     - OpenROAD flow
   * - flow_setup_fast, flow_hold_fast
     - at least 0 ns
     - 14.432 ns setup, 0.160 ns hold
     - fast (1.32 V, -40 C)
     - OpenROAD flow

The project's own configuration adds the rows below, from the same run. The two temperature rows run the
pulse bench's peaking at every corner at -20 and 85 C on 20 and 120 pF. core_stability is the one row of
the drawn core's configuration, from ``signoff run signoff/core.toml`` in the same ``make -j2 check``.

.. list-table:: Rows of the project's configuration
   :header-rows: 1
   :widths: 26 17 22 23 12

   * - Row
     - Limit
     - Worst figure
     - Where
     - Source
   * - peaking_physics_temperature
     - 40 to 60 ns
     - 40.75 ns (57.25 ns at ss_cold at 85 C, 120 pF)
     - ff_hot at -20 C, 20 pF
     - extracted
   * - peaking_test_temperature
     - 40 to 60 ns
     - 59.75 ns (40.25 ns at ff_hot at -20 C, 20 pF)
     - ss_cold at 85 C, 120 pF, high gain
     - extracted
   * - ready_settled
     - 0
     - 0
     - every corner, 20 and 120 pF
     - extracted
   * - wake_physics_board
     - at most 3 us
     - 0.993 us
     - every corner, 120 pF, 10 uF
     - extracted
   * - wake_test_board
     - at most 3 us
     - 0.993 us
     - every corner, 120 pF, 10 uF
     - extracted
   * - wake_physics_stretch_board, wake_test_stretch_board (stretch)
     - at most 1 us
     - 0.993 us, met
     - every corner, 120 pF, 10 uF
     - extracted
   * - ready_settled_board
     - 0
     - 0
     - every corner, 120 pF, 10 uF
     - extracted
   * - pz_ratio_physics_mismatch
     - sigma at most 0.040
     - 0.0065
     - tt, 30 samples
     - extracted
   * - pz_ratio_test_mismatch
     - sigma at most 0.040
     - 0.0049
     - tt, 30 samples
     - extracted
   * - pz_ratio_physics_corners, pz_ratio_test_corners
     - 0.98 to 1.02
     - 1.000
     - every corner
     - extracted
   * - double_shower
     - at most 2 %
     - 0.45 %
     - ss_cold
     - extracted
   * - supply_step_physics, supply_1mhz_physics
     - at most 2 fC/mV
     - 1.12 fC/mV (step), 0.87 fC/mV (1 MHz)
     - tt, 100 pF
     - extracted
   * - supply_step_test, supply_1mhz_test
     - at most 2 fC/mV
     - 0.16 fC/mV (step), 0.045 fC/mV (1 MHz)
     - tt, 100 pF
     - extracted
   * - preamp_gain
     - at least 80 dB
     - 82.1 dB
     - ff_hot
     - extracted
   * - model_peaking
     - 40 to 60 ns
     - 41.75 ns (54.75 ns at ss_cold)
     - ff_hot, 1 pC, physics mode, low gain, 100 pF
     - model
   * - core_stability (drawn core)
     - at least 45 deg
     - 68.5 deg
     - ss_cold, 20 pF, test mode
     - extracted

The preamplifier's open-loop gain in test mode is 82.1 dB at ff_hot, 83.6 dB at ss_cold and 84.1 dB at tt,
against the 80 dB that the test-mode tail asks for. The folding sink and its reference, 22 by 1.2 um, carry
it. The changes that were tried are described in the document "Design failures" (section "Preamplifier gain
below the plan"). The peaking time and its active delay at each corner and pad are tabled in the same
document (section "Peaking over the pad range"), and the crossings of the specification's ranges, which are
not rows, in the document "Crossings". At the crossings of passives against transistors the peaking runs
from 39.25 to 60.75 ns, outside the window at both ends, which ``signoff/pending`` lists.

Sensitivity to AVDD
-------------------

The sensitivity at typical is from the supply bench of the sign-off run above (tt, extracted core, 100 pF pad
returned to AVDD, low gain). The charge is the input charge that AVDD pushes into IN, read across Cf against
a known charge, and the project's supply rows hold it to 2 fC per mV. The OUT columns give the OUT baseline,
which follows AVDD by design.

========= ==================== ========================= ======================= ===================
Mode      1 mV step: charge    1 mV step: settled OUT    1 mV at 1 MHz: charge   1 mV at 1 MHz: OUT
========= ==================== ========================= ======================= ===================
physics   -1.12 fC             0.84 mV                   0.87 fC                 0.82 mV
test      -0.16 fC             0.84 mV                   0.045 fC                0.90 mV
========= ==================== ========================= ======================= ===================

Noise
-----

The ENC in test mode is given in section Specification and results. The noise summary (``make
noise_summary``) runs ngspice's noise analysis with a summary point at tt on a 100 pF pad in test mode, sums
the output noise power of every noise source by block, and prints each block's share with the ENC. The
input transistor is found by its gate on the core's port IN. Both runs are on the extracted core:
"before" of 2026-12-21 on the design of commit 5bdae74, "after" of 2026-12-22 on that of commit 647f0be.

================== ========== =========== ========= ==========
Block              Before low Before high After low After high
================== ========== =========== ========= ==========
input transistor   31.57 %    41.18 %     57.73 %   65.91 %
rest of the core   11.02 %    14.51 %     20.88 %   23.90 %
bias               49.94 %    40.47 %     6.76 %    3.83 %
shaper             4.45 %     2.78 %      8.35 %    4.46 %
buffer             2.95 %     0.98 %      6.15 %    1.76 %
level shifters     0.003 %    0.0003 %    0.006 %   0.0006 %
fixture            0.058 %    0.076 %     0.121 %   0.138 %
ENC                0.463 fC   0.401 fC    0.320 fC  0.299 fC
================== ========== =========== ========= ==========

Before, the constant-gm core of the bias reached OUT through every copy of its currents and through VREF.
The bias's output mirrors and the VREF replica's sinks now take their gates through filters of 2.4 MOhm and
2 pF (33 kHz at tt), charged from copies of the constant-gm branches and bypassed while RESET is high. Their
release at RESET's fall steps the filtered gates by 0.02 to 0.09 mV at tt, ss_cold and ff_hot (bias_release
bench, 2026-12-22, design of commit 647f0be). The rest of the core, mostly
its cascodes, sink and load, makes 20.9 to 23.9 % of the output noise power, more than the 15 % that the
plan gives any block other than the input transistor.

Overload
--------

After a charge of ten times full scale (60 pC in physics mode, 3 pC in test mode, low gain) the channel reads
a probe at each of the next six bunches with the errors below, each the difference of OUT at the probe's peak
from the same probe without the overload, in % of the probe alone (overload bench, ``make overload``, tt,
100 pF pad, 2026-12-22, extracted core of commit 647f0be). The probes are 1 pC in physics mode and 50 fC in
test mode.

======= ======= ============= ============
Bunch   Time    Physics, 1 pC Test, 50 fC
======= ======= ============= ============
1       330 ns  708.2 %       667.4 %
2       660 ns  56.4 %        436.1 %
3       990 ns  8.7 %         20.7 %
4       1.32 us 6.6 %         8.8 %
5       1.65 us 5.4 %         5.5 %
6       1.98 us 4.4 %         4.0 %
======= ======= ============= ============

An overload saturates the preamplifier and the shaper, so the first bunches after it are lost. What is left
after a microsecond is a tail of a few percent of the probe that decays over microseconds. In a run of the
same bench on the design before the bias filters and HOLD, with the shaper's nodes saved, the midpoint of the
output RC rose 0.8 V above AVDD while SOUT was clipped high and returned through its 100 kOhm, so the RC
time constant stayed off for microseconds. Data taken within 2 us of a charge of ten times full scale must
be discarded.

Power per block
---------------

The awake current of each block at typical (3.3 V, 27 C, 100 pF pad) is from the block_power bench
(``make block_power``) of 2026-12-22 on the extracted core, with the same netlists as the sign-off run of
commit 647f0be above. The bench wires the blocks as the channel top does, with an ammeter in each block's
AVDD branch and in the level shifters' DVDD branch, wakes the channel in DC steps and averages each current
over the second half of a 1 us transient. The bias sources the reference currents of the core, shaper and
buffer from AVDD, so those are counted in the bias.

================ ============== =============== ============== ===============
Block            Physics, low   Physics, high   Test, low      Test, high
================ ============== =============== ============== ===============
bias             0.523 mA       0.523 mA        0.523 mA       0.523 mA
core             6.620 mA       6.620 mA        6.620 mA       6.620 mA
shaper           1.122 mA       1.111 mA        1.122 mA       1.111 mA
buffer           0.790 mA       0.789 mA        0.790 mA       0.789 mA
level shifters   0.52 nA        0.52 nA         0.52 nA        0.52 nA
sum              29.872 mW      29.835 mW       29.871 mW      29.834 mW
power bench      29.832 mW      29.794 mW       29.826 mW      29.789 mW
================ ============== =============== ============== ===============

At 3.3 V the core takes 21.84 mW (73 % of the channel), the shaper 3.67 to 3.70 mW, the buffer 2.60 mW and
the bias 1.73 mW. The level shifters draw under 1 nA from AVDD and about 40 pA from DVDD while idle, about
2 nW in all. The sum of the blocks is within 0.05 mW (0.15 %) of the active_mw figure of the power bench in
the sign-off run above, which reads the channel's own pins 0.5 to 1 us after READY in a wake driven by the
sequencer.

Curves
------

The curves are drawn by ``make plots`` from benches that no row uses, each simulated by
``signoff sim signoff/arbpulse.toml BENCH --corner tt --samples 0 -j 1`` on the extracted core, as in the
sign-off, with the other blocks as schematics. The date in each title is that of its run.

.. figure:: pulse_shapes.png
   :alt: pulse at OUT for each mode and gain

   Pulse at OUT above its baseline on a 100 pF pad at typical (shapes bench, tt, 2026-12-22, extracted
   core): physics mode at 1 pC and test mode at 100 fC, each at low and high gain.

.. figure:: transfer.png
   :alt: peak at OUT against charge in physics mode, with the deviation from a straight line

   Peak at OUT against charge from 0.1 to 6 pC in physics mode at low gain (transfer bench, which runs the
   linearity bench of the row nonlinearity_physics, tt, 2026-12-22, extracted core). The deviation from
   the least-squares line is given in % of the 6 pC peak. Its largest magnitude, 0.096 % at 6 pC, is the
   row's figure at tt.

.. figure:: enc_pad.png
   :alt: ENC in test mode against pad capacitance at low and high gain

   ENC in test mode against the pad capacitance at typical (enc_pad bench, tt, 2026-12-22, extracted core),
   from 0.170 fC on 20 pF to 0.363 fC on 120 pF at low gain and 0.126 to 0.344 fC at high gain. The bench
   measures as the noise bench does, and its 100 pF points equal that bench's figures at tt and 27 C.

.. figure:: wake.png
   :alt: WAKE, ENABLE, PRECHARGE, RESET, HOLD, READY and OUT over one wake-up

   One wake-up in physics mode at low gain on a 100 pF pad, with a 1 pC charge at 3 us (wake_trace bench, tt,
   2026-12-22, extracted core). WAKE rises at 0.11 us and READY at 1.10 us. OUT leaves AVSS when ENABLE
   rises, stays about 0.45 V above its baseline while RESET is closed, and settles to its baseline after
   RESET opens.

.. figure:: core_layout.png
   :alt: the drawn core

   The drawn core, rendered from its GDS by ``make plots`` (document "Layout of the core").
