Verilog-A model of the channel
==============================

The model ``arbpulse_model`` (``model/arbpulse.va``) describes the channel as a set of equations. It uses
only continuous-time constructs (``ddt`` and smooth functions), so OpenVAF compiles it for ngspice. ``make``
builds ``build/model/arbpulse.osdi``. Every parameter is taken from runs of the blocks alone at the corner of
a sign-off run, by ``model/fit.tcl``, which writes the model card ``arbpulse_fit`` into the run folder as
``model.lib``. A deck loads the OSDI file (an ``osdi`` line in its spiceinit, or ``pre_osdi`` in its control
block), includes ``model.lib`` and instantiates the channel as::

    nchannel in out avdd avss enable reset mode gain arbpulse_fit

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in
     - inout
     - pad. It is held ``vin_drop`` below AVDD through ``rin``, and the current through ``rin`` is the charge
       that the preamplifier integrates (positive charge into the pin).
   * - out
     - output
     - OUT, driven through ``rout``. The pulse rises from the baseline.
   * - avdd, avss
     - supply
     - every level of the model is referred to AVDD (IN, FC, DRV and the OUT baseline) or to AVSS (the
       lower limits of FC and DRV), as in the channel. The model draws no supply current.
   * - enable, reset, mode, gain
     - input
     - DVDD logic against avss, switching at ``vlogic``/2 with a smooth step 5 % of ``vlogic`` wide.
       PRECHARGE has no port.

Equations
---------

Signals are deviations from the awake operating point. The logic inputs give smooth weights between 0 and
1: e (enable), p (mode, physics), h (gain, high) and r (reset).

Bias and sleep. The bias state b follows e with ``tau_bias``. OUT is b times its awake level against avss,
so OUT sits at AVSS in sleep, and IN is held ``b * vin_drop`` below AVDD. The clearing weight
c = r + 1 - e shorts Cf and Rs while RESET is high or the channel sleeps.

Preamplifier. The current into IN is i = (V(in) - V(avdd) + b * vin_drop)/rin, so the pad and ``rin`` form
the pad-dependent part of the rise. The charge node q obeys::

    Cf dq/dt + q (1/Rf + c/r_reset_core) = -i max(1 - c, 0)

with Cf and Rf blended by p between ``cf_physics``, ``rf_physics`` and ``cf_test``, ``rf_test``. While RESET
is high or the channel sleeps, the pad's charge (its recharge at wake-up too) goes to the switches around Cf
and not into the integrator. FC follows q through one pole of ``tau_core_physics`` or ``tau_core_test``.

Swing. FC = AVDD - ``fc_drop`` + v(fc) is limited smoothly from below at AVSS + ``fc_min``, with
L + w ln(1 + exp((x - L)/w)) with the width ``fc_soft``. DRV = AVDD - ``drv_drop`` + ``follower_gain`` times the
limited FC signal is limited the same way at ``drv_min`` with ``drv_soft``. OUT is limited from above at
AVDD - ``out_headroom`` with ``out_soft``.

Pole-zero network. The DRV signal drives ``ro`` (the follower's output resistance), then Rpz in parallel
with Cpz (``rpz``, ``cpz``) into ``ri`` at the shaper's virtual ground. The Rf·Cf tail and Rpz·Cpz are
separate parameters, so a ratio error leaves a tail as on transistors, and the CR time constant
Cpz (Rpz || (Ri + Ro)) follows from the elements.

Shaper and buffer. The shaper's output is -Rs v(pz)/Ri through one pole of ``tau_shaper``, with Rs blended
by h between ``rs_low`` and ``rs_high`` and shorted by ``r_reset_shaper`` under c. The RC is one pole of
``tau_rc``. The buffer is a gain ``buffer_gain`` with one pole of ``tau_buffer``, and OUT's baseline is
AVDD - ``out_drop``.

Fit
---

``model/fit.tcl`` runs four decks in ``$SIGNOFF_DIR`` in order, each block alone with the corner's header
and the cells of the run (the core is its extraction where the configuration names it). Each deck writes
its part of the model card and the levels that the next one needs. The fit fails when a deck reports an
error or a failed measure, when a figure is out of range, or when a parameter of the model is missing from
the card. It prints no figures, and its logs stay in the run folder.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - Measure
   * - ``vlogic``, ``tau_bias``
     - bias, woken from sleep, RESET high, outputs held at 1 V
     - DVDD of the corner; the time from ENABLE until the core's bias current stays within 1 % of its
       settled value, over ln(100), so that one pole settles when the block does. The block's current
       approaches its level faster than one pole, and a constant taken at 1 - 1/e left the model's pad
       0.6 mV short of its level when RESET opened. The currents and VREF feed the other decks.
   * - ``vin_drop``, ``fc_drop``, ``drv_drop``, ``rpz``, ``cpz``
     - core, fed by the bias current, 100 pF pad to AVDD, PZ open
     - awake operating point; Rpz and Cpz as the devices' own values
   * - ``ro``
     - core
     - DRV against ±10 uA drawn through Rpz
   * - ``cf_physics``, ``rf_physics``, ``follower_gain``
     - core, 1 pC in physics mode
     - FC at 200 ns carried back to the charge's centre with the decay from DRV at 200 and 450 ns; DRV over
       FC at 200 ns
   * - ``rin``, ``tau_core_physics``
     - core, 1 pC on 20 and 100 pF
     - first moment of DRV (the area that it lacks against an undelayed response, over its height); its
       growth with the pad gives ``rin``, the rest is the pole
   * - ``cf_test``, ``rf_test``, ``tau_core_test``
     - core, 50 fC in test mode on 100 pF
     - as in physics mode, with ``rin`` from physics mode
   * - ``r_reset_core``
     - core, test mode, RESET high
     - FC against 1 uA into IN, with Rf taken out
   * - ``fc_min``, ``fc_soft``, ``drv_min``, ``drv_soft``
     - core, physics mode, DC input current of 0 to 150 uA
     - lowest level of the sweep; the width from the level where the straight line from the operating point
       meets the limit
   * - ``ri``, ``rs_low``, ``rs_high``, ``r_reset_shaper``
     - shaper, PZ driven from the core's DRV level, VREF from the bias, SOUT loaded by the buffer
     - input resistance and DC gain for 20 mV at PZ, at each gain and with RESET high. The baseline is set
       through Rpz and Ro in series, as in the channel.
   * - ``tau_rc``, ``tau_shaper``
     - shaper
     - two real poles matched to the magnitude and phase at the spectral peak of the CR-RC pulse,
       1/(2 pi sqrt(CR RC)), with CR from the core's elements and ``ri`` (a first pass at 3 MHz gives RC)
   * - ``out_headroom``, ``out_soft``
     - shaper, PZ driven down by up to 1 V
     - highest SOUT of the sweep and its width, carried through the buffer's gain
   * - ``out_drop``, ``buffer_gain``, ``rout``, ``tau_buffer``
     - buffer, SOUT at the shaper's baseline, 2 pF sampling capacitor
     - operating point, DC gain, ±10 uA at OUT, and the first moment of the response to a 30 mV step

The RC of the shaper charges a MOS capacitance whose midpoint moves on 1.4 us, so its capacitance grows
towards low frequencies and its step response is not one exponential. With Rb in rsil, matched at 3 MHz,
``tau_rc`` came out 29.8 ns, against about 27.9 ns from the 50 % and 90 % points of a step and 29.0 ns at the
spectral peak (all at tt), so the fit uses the spectral peak.

Model bench
-----------

The command bench ``model`` (``tclsh model/bench.tcl``, cells core, shaper, buffer, bias and levelshift) runs
the fit, then the channel on transistors (``model/channel.sp``) and the fitted model (``model/compare.sp``)
with the stimulus and fixture of case 0 of the pulse bench: 1 pC in 10 ns centred at 105.5 ns, physics
mode, low gain, the 100 pF pad. ``model/peak.ngs`` measures both pulses from their raw files in ngspice and
prints peak_error_pct = 100 |model/transistors - 1|, peaking_ns (the model's own peaking), model_peak_mv,
channel_peak_mv and channel_peaking_ns. The bench exits non-zero when a simulation fails or a figure is
missing. Its measure is tested by ``tests/cases/model_peak_*.sp`` and the fit's decks by
``tests/cases/model_fit_*.sp`` on behavioural stand-ins with known values.

The figures below are from the model bench of ``signoff run signoff/arbpulse.toml`` in ``make -j2 check`` of
2026-12-22 on commit 647f0be, one run at each corner. The transistor figures are from the channel with the
extracted core (merged fingers) and the other blocks as schematics. The model figures are from the model
fitted in the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak, transistors (extracted)
     - Peak, model
     - peak_error_pct (model_peak, at most 2 %)
     - Peaking, transistors (extracted)
     - Peaking, model (model_peaking, 40 to 60 ns)
   * - tt
     - 127.01 mV
     - 127.50 mV
     - 0.391
     - 49.25 ns
     - 48.25 ns
   * - ss_cold
     - 120.01 mV
     - 120.76 mV
     - 0.626
     - 55.25 ns
     - 54.75 ns
   * - ff_hot
     - 133.98 mV
     - 134.30 mV
     - 0.237
     - 42.75 ns
     - 41.75 ns

In the earlier runs of ``signoff sim signoff/arbpulse.toml model --corner CORNER --samples 0 -j 1 --out
build/signoff/model_CORNER`` of 2026-12-21, before the folding sink and its reference were made 22 by
1.2 um, the bench took 45 to 51 s of CPU time at each corner beside other jobs on the shared machine. The
fit alone took 15 s and the channel's deck alone 18 s at tt, each run by hand on the same netlists, and the
model's deck takes about 1 s.

Fitted parameters
-----------------

From the same sign-off run (``model.lib`` in each corner's folder of the model bench):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - ``vlogic`` (V)
     - 1.2
     - 1.08
     - 1.32
   * - ``tau_bias`` (ns)
     - 49.5
     - 136.6
     - 29.3
   * - ``vin_drop`` (V)
     - 0.702
     - 0.791
     - 0.604
   * - ``rin`` (Ohm)
     - 20.9
     - 23.7
     - 17.7
   * - ``tau_core_physics``, ``tau_core_test`` (ns)
     - 2.09, 2.94
     - 2.46, 3.35
     - 1.64, 2.47
   * - ``cf_physics`` (pF), ``rf_physics`` (kOhm)
     - 10.15, 25.04
     - 11.15, 27.35
     - 9.15, 22.80
   * - ``cf_test`` (pF), ``rf_test`` (kOhm)
     - 0.523, 498.5
     - 0.570, 542.7
     - 0.478, 455.2
   * - ``follower_gain``, ``ro`` (Ohm)
     - 0.857, 116
     - 0.849, 125
     - 0.863, 106
   * - ``rpz`` (kOhm), ``cpz`` (pF)
     - 24.86, 9.995
     - 27.15, 10.99
     - 22.63, 9.004
   * - ``ri``, ``rs_low``, ``rs_high`` (kOhm)
     - 7.06, 22.29, 44.38
     - 7.71, 24.32, 48.44
     - 6.43, 20.32, 40.40
   * - ``tau_rc``, ``tau_shaper`` (ns)
     - 29.5, 2.77
     - 31.0, 3.59
     - 28.0, 1.93
   * - ``tau_buffer`` (ns), ``rout`` (Ohm)
     - 0.67, 5.7
     - 0.82, 6.2
     - 0.55, 5.4
   * - ``fc_min``, ``drv_min`` (V)
     - 0.072, 0.000
     - 0.060, 0.000
     - 0.088, 0.000
   * - ``out_headroom`` (V)
     - 0.019
     - 0.021
     - 0.019

Planted fault
-------------

``tests/faults/rb_length_slip.patch`` writes Rb of the shaper 80.1 um long instead of 30.1 um. The fit
follows the faulty shaper, so the model still matches the transistors (peak_error_pct 0.10 to 0.15 %), and
only its own peaking shows the fault: 72.25 ns at tt, 82.25 ns at ss_cold and 62.25 ns at ff_hot, against
the 60 ns of model_peaking (the transistors peak 1 to 1.5 ns later). These figures are from the model bench
on a copy of the blocks with the slip applied (2026-12-22). A slip to 130.1 um made the shaper's response
fit no two real poles at tt, so the bench exited with an error there, which catches nothing.

Pile-up
-------

``make train`` fits the model at tt through signoff (``signoff sim signoff/arbpulse.toml model --corner tt``)
and runs it over a train of 3000 bunches 330 ns apart, about 1 ms, so that the pile-up reaches its steady
state many times over. The charges are uniform between 0 and 6 pC, drawn with a fixed seed, in physics mode
at low gain on the pulse bench's pad. The first ten bunches also run on transistors (the whole channel at
tt, with the extracted core). The record ``doc/train.rst`` holds the figures of the train, the ten bunches
on transistors against the model, and the ten bunches with the largest error and with the largest walk.
Every bunch is listed in ``build/train/bunches.txt``, which is not committed.

The measure ``model/train.ngs`` is sourced by the model's deck. The cases ``tests/cases/train_*.sp`` run the
same script on triangles of known height and tail, where the errors, walks and memory tail are known, and
on runs that are missing or too short, which must fail. The record's tables are read by
``model/tables.tcl``, which ``tests/train.tcl`` tests.

In the run of 2026-12-22 on commit 647f0be, every peak of the model lay within 0.058 % of the superposition
of its own single-bunch response (rms 0.006 %), and the baseline walked by up to 16.2 mV before a bunch (rms
9.1 mV). The largest errors are those of the smallest charges, whose peak is mostly the tail of the bunches
before. The ten bunches on transistors agreed with the model within 0.95 % in peak and 1.0 mV in baseline
walk. The run took 25 s on transistors and 69 s for the model (wall time, one thread).

Limits
------

- The model is linear between its swing limits. The limits are static (DC sweeps), so slewing, the
  preamplifier's recovery from overload and the charge left on the pad while FC is clipped are not modelled.
  The integrator keeps integrating while FC is limited.
- Test mode uses the physics ``rin``. Its delay is fitted on the 100 pF pad only.
- The model draws no supply current and does not follow AVDD's noise or the pad's return beyond the 1:1
  tracking of its levels. The channel's OUT baseline follows AVDD by about 0.8.
- Wake-up is one time constant of the bias. The baseline steps, the precharge and the charge injection at
  RESET's release are not modelled, and PRECHARGE has no port.
- Noise and mismatch are not modelled. The baseline is the low-gain one at both gains.
- The model peaks 0.5 to 1 ns earlier than the transistors and 0.24 to 0.63 % higher at every corner.
