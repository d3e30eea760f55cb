Crossings
=========

The sign-off corners move process, supply, temperature and passives together: ss_cold is slow MOS with slow
passives at 3.0 V and -20 C, and ff_hot is fast MOS with fast passives at 3.6 V and 85 C. The specification's
ranges also allow them to cross. The eight crossings below are run outside CI by ``make crossings``, which
uses ``crossings/arbpulse.toml``. That configuration includes the sign-off configuration and adds only the
corners, so the benches, cells and rows are exactly those of the sign-off. Each passive crossing keeps the
supplies of the locked corner of its MOS process (typical MOS: 3.3 V and 1.2 V), so that only the passives
and the temperature cross. The last four pair slow passives with 85 C and fast passives with -20 C, the
other way round from the locked corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Passives (rppd, cap_cmim)
     - Temperature
     - AVDD
     - DVDD
   * - slow_cold
     - ss
     - typical
     - -20 C
     - 3.0 V
     - 1.08 V
   * - fast_hot_low
     - ff
     - typical
     - 85 C
     - 3.0 V
     - 1.08 V
   * - slow_mos_fast_rc
     - ss
     - bcs
     - 85 C
     - 3.0 V
     - 1.08 V
   * - fast_mos_slow_rc
     - ff
     - wcs
     - -20 C
     - 3.6 V
     - 1.32 V
   * - typical_mos_slow_rc_hot
     - tt
     - wcs
     - 85 C
     - 3.3 V
     - 1.2 V
   * - fast_mos_slow_rc_hot
     - ff
     - wcs
     - 85 C
     - 3.6 V
     - 1.32 V
   * - typical_mos_fast_rc_cold
     - tt
     - bcs
     - -20 C
     - 3.3 V
     - 1.2 V
   * - slow_mos_fast_rc_cold
     - ss
     - bcs
     - -20 C
     - 3.0 V
     - 1.08 V

Benches
-------

Each block's shortest bench is run once at each crossing on 20 and 120 pF pads. The loop bench covers the
core, the shaper and the buffer (every feedback amplifier and the preamplifier's open-loop gain), the start-up
bench covers the bias and the ENABLE level shifter, and the pulse bench covers the signal chain's gain,
peaking and residual, which the passive crossings move most. The project rows peaking_physics_temperature
and peaking_test_temperature also run the pulse bench at -20 and 85 C at every crossing. The noise,
linearity, wake, power and supply benches are not run at the crossings.

The figures below are from the drawn core's merged extraction with the other blocks as schematics, from the
run of 2026-12-22 on commit 647f0be, whose shaper has Rb in rppd and whose core has 88 sink fingers. It took
9.4 minutes on 5 cores (43 CPU minutes)::

    make crossings CROSSING_JOBS=5

which runs::

    signoff sim crossings/arbpulse.toml loop startup pulse \
        --corner slow_cold,fast_hot_low,slow_mos_fast_rc,fast_mos_slow_rc,typical_mos_slow_rc_hot,fast_mos_slow_rc_hot,typical_mos_fast_rc_cold,slow_mos_fast_rc_cold \
        --at cdet=20p,120p --samples 0 -j 5 --out build/crossings

The figures are in ``build/crossings/spec``, with the judged rows in ``table.md``. The make target fails
whenever a row is missed or not measured, as it does today (below).

Pulse bench
-----------

Peaking is given at low and high gain, residuals at low and high gain, each at the crossing's own
temperature.

.. list-table::
   :header-rows: 1

   * - Crossing, pad
     - 1 pC peak (mV)
     - Peaking physics (ns)
     - Peaking test (ns)
     - Residual physics (%)
     - Residual test (%)
     - Double shower (%)
   * - slow_cold, 20 pF
     - 127.6
     - 46.25, 46.25
     - 45.75, 45.75
     - 1.44, 1.55
     - 1.37, 1.33
     - 0.42
   * - slow_cold, 120 pF
     - 126.8
     - 48.75, 48.75
     - 51.25, 51.75
     - 1.53, 1.63
     - 2.06, 2.02
     - 0.42
   * - fast_hot_low, 20 pF
     - 125.4
     - 48.25, 48.75
     - 47.75, 47.75
     - 1.72, 2.06
     - 1.67, 1.63
     - 0.18
   * - fast_hot_low, 120 pF
     - 124.6
     - 50.75, 51.25
     - 53.75, 53.75
     - 1.83, 2.15
     - 2.48, 2.43
     - 0.19
   * - slow_mos_fast_rc, 20 pF
     - 134.3
     - 39.75, 40.25
     - 39.75, 40.25
     - 0.72, 0.94
     - 0.72, 0.71
     - 0.54
   * - slow_mos_fast_rc, 120 pF
     - 133.3
     - 42.25, 42.25
     - 45.75, 45.75
     - 0.78, 1.01
     - 1.52, 1.50
     - 0.64
   * - fast_mos_slow_rc, 20 pF
     - 120.6
     - 54.75, 55.25
     - 53.75, 54.25
     - 3.35, 3.67
     - 3.26, 3.20
     - 0.16
   * - fast_mos_slow_rc, 120 pF
     - 120.0
     - 57.25, 57.75
     - 59.25, 59.75
     - 3.50, 3.78
     - 3.95, 3.88
     - 0.16
   * - typical_mos_slow_rc_hot, 20 pF
     - 120.2
     - 54.75, 55.25
     - 53.75, 54.25
     - 3.57, 3.85
     - 3.42, 3.35
     - 0.24
   * - typical_mos_slow_rc_hot, 120 pF
     - 119.5
     - 57.75, 57.75
     - 59.75, 60.25
     - 3.74, 4.02
     - 4.23, 4.16
     - 0.25
   * - fast_mos_slow_rc_hot, 20 pF
     - 120.0
     - 55.75, 55.75
     - 54.75, 54.75
     - 3.68, 4.07
     - 3.55, 3.49
     - 0.07
   * - fast_mos_slow_rc_hot, 120 pF
     - 119.4
     - 58.25, 58.75
     - 60.25, 60.75
     - 3.85, 4.22
     - 4.38, 4.30
     - 0.07
   * - typical_mos_fast_rc_cold, 20 pF
     - 135.7
     - 39.75, 40.25
     - 39.75, 39.75
     - 0.55, 0.72
     - 0.61, 0.59
     - 0.20
   * - typical_mos_fast_rc_cold, 120 pF
     - 134.9
     - 42.25, 42.25
     - 45.25, 45.25
     - 0.61, 0.77
     - 1.22, 1.20
     - 0.21
   * - slow_mos_fast_rc_cold, 20 pF
     - 135.5
     - 39.25, 39.75
     - 39.25, 39.25
     - 0.58, 0.71
     - 0.59, 0.58
     - 0.37
   * - slow_mos_fast_rc_cold, 120 pF
     - 134.5
     - 41.75, 41.75
     - 45.25, 45.25
     - 0.64, 0.76
     - 1.25, 1.23
     - 0.38

The ratio of Rf·Cf to Rpz·Cpz read from the devices is 1.000 at every crossing in both modes. At the other
end of each crossing's temperature range the peaking stays between the same extremes: the hot end of
fast_mos_slow_rc is the case of fast_mos_slow_rc_hot and the cold end of slow_mos_fast_rc that of
slow_mos_fast_rc_cold. The active delay behind each peaking time is tabled in the failures document.

Loop bench
----------

Phase margins are in degrees. The shaper's margin is given at low and high gain.

.. list-table::
   :header-rows: 1

   * - Crossing, pad
     - Preamp test
     - Preamp physics
     - Preamp test, reset
     - Preamp physics, reset
     - Shaper
     - Shaper, reset
     - Buffer
     - Preamp gain (dB)
   * - slow_cold, 20 pF
     - 69.7
     - 82.9
     - 61.2
     - 82.8
     - 90.7, 95.9
     - 54.3
     - 71.5
     - 83.4
   * - slow_cold, 120 pF
     - 91.1
     - 94.7
     - 66.5
     - 93.6
     - 90.7, 95.9
     - 54.3
     - 71.5
     - 83.4
   * - fast_hot_low, 20 pF
     - 70.8
     - 95.5
     - 59.8
     - 95.2
     - 88.7, 95.1
     - 53.2
     - 70.2
     - 82.2
   * - fast_hot_low, 120 pF
     - 91.7
     - 94.2
     - 64.6
     - 93.1
     - 88.7, 95.1
     - 53.2
     - 70.2
     - 82.2
   * - slow_mos_fast_rc, 20 pF
     - 71.5
     - 75.9
     - 63.2
     - 75.8
     - 88.5, 92.1
     - 50.6
     - 68.1
     - 81.4
   * - slow_mos_fast_rc, 120 pF
     - 92.6
     - 93.3
     - 66.6
     - 92.3
     - 88.5, 92.1
     - 50.6
     - 68.1
     - 81.4
   * - fast_mos_slow_rc, 20 pF
     - 68.8
     - 105.3
     - 55.5
     - 104.7
     - 91.4, 99.2
     - 56.4
     - 74.0
     - 85.8
   * - fast_mos_slow_rc, 120 pF
     - 90.0
     - 92.8
     - 64.6
     - 91.7
     - 91.4, 99.2
     - 56.4
     - 74.0
     - 85.8
   * - typical_mos_slow_rc_hot, 20 pF
     - 69.0
     - 96.9
     - 59.6
     - 96.6
     - 91.8, 98.7
     - 57.4
     - 73.2
     - 83.0
   * - typical_mos_slow_rc_hot, 120 pF
     - 90.5
     - 95.4
     - 66.1
     - 94.3
     - 91.8, 98.7
     - 57.4
     - 73.2
     - 83.0
   * - fast_mos_slow_rc_hot, 20 pF
     - 69.3
     - 105.3
     - 57.4
     - 104.8
     - 91.2, 98.8
     - 56.7
     - 73.2
     - 83.2
   * - fast_mos_slow_rc_hot, 120 pF
     - 90.6
     - 93.7
     - 64.9
     - 92.6
     - 91.2, 98.8
     - 56.7
     - 73.2
     - 83.2
   * - typical_mos_fast_rc_cold, 20 pF
     - 71.4
     - 91.7
     - 58.5
     - 91.3
     - 87.2, 92.6
     - 50.0
     - 68.5
     - 84.4
   * - typical_mos_fast_rc_cold, 120 pF
     - 91.8
     - 92.9
     - 63.7
     - 91.5
     - 87.2, 92.6
     - 50.0
     - 68.5
     - 84.4
   * - slow_mos_fast_rc_cold, 20 pF
     - 71.3
     - 79.1
     - 62.0
     - 79.0
     - 88.3, 92.4
     - 50.2
     - 68.5
     - 83.1
   * - slow_mos_fast_rc_cold, 120 pF
     - 92.0
     - 93.5
     - 65.5
     - 92.4
     - 88.3, 92.4
     - 50.2
     - 68.5
     - 83.1

Every operating point of the loop bench converged at every crossing.

Start-up bench
--------------

The figure is the time to every bias output and every bias gate of the core within 1 % of its level, with
PRECHARGE and RESET closed as at a wake-up.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ENABLE to bias settled, 20 pF (ns)
     - ENABLE to bias settled, 120 pF (ns)
     - Supply ramp to bias settled, 20 and 120 pF (ns)
   * - slow_cold
     - 387.5
     - 468.6
     - 1120, 1169
   * - fast_hot_low
     - 296.1
     - 275.2
     - 1094, 1096
   * - slow_mos_fast_rc
     - 275.1
     - 404.3
     - 1088, 1121
   * - fast_mos_slow_rc
     - 319.2
     - 313.4
     - 1108, 1108
   * - typical_mos_slow_rc_hot
     - 324.9
     - 311.8
     - 1114, 1115
   * - fast_mos_slow_rc_hot
     - 298.0
     - 290.4
     - 1111, 1111
   * - typical_mos_fast_rc_cold
     - 264.2
     - 316.3
     - 1078, 1079
   * - slow_mos_fast_rc_cold
     - 355.9
     - 438.7
     - 1104, 1150

The core's gates settle once the amplifier has pulled the pad to its level through PRECHARGE, so a larger pad
lengthens the figure at the slow crossings. At slow_cold on 120 pF it is 468.6 ns against the row's 500 ns.

Rows missed at the crossings
----------------------------

- peaking_test and peaking_test_temperature: 120 pF pads at high gain peak at 60.75 ns at
  fast_mos_slow_rc_hot (and at fast_mos_slow_rc at 85 C) and 60.25 ns at typical_mos_slow_rc_hot, and at
  low gain at 60.25 ns at fast_mos_slow_rc_hot. 20 pF pads peak at 39.25 ns at slow_mos_fast_rc_cold (and at
  slow_mos_fast_rc at -20 C), at 39.75 ns at typical_mos_fast_rc_cold, and at 39.75 ns at low gain at
  slow_mos_fast_rc.
- peaking_physics and peaking_physics_temperature: 20 pF pads at low gain peak at 39.25 ns at
  slow_mos_fast_rc_cold and at 39.75 ns at typical_mos_fast_rc_cold and slow_mos_fast_rc.
- main_gain_typical is a row of the typical corner alone, but the run judges it at the crossings too, because
  ``--corner`` replaces every row's corners. With slow passives at 85 C it gives 119.4 to 120.0 mV on
  120 pF (fast_mos_slow_rc_hot, typical_mos_slow_rc_hot, fast_mos_slow_rc) against its 120 to 147 mV.
  main_gain_corners, the row that spans the corners, holds there (107 to 160 mV).

The peaking spread over the crossings is 21.5 ns, from 39.25 to 60.75 ns, against the window's 20 ns. There
the hv gate oxide of the output RC's capacitance, thinner at ff and thicker at ss, adds to the passives'
spread instead of pulling against it as at the locked corners. The attempts and their figures are in the
failures document (section "Peaking at the other end of the temperature range"), and the two peaking misses
stand in ``signoff/pending``. Every other row run here is met at every crossing, preamp_gain among them
(81.4 to 85.8 dB against at least 80 dB, lowest at slow_mos_fast_rc).

Earlier runs
------------

The crossings were first run on the shaper whose Ri and Rb were both rsil. There test mode on 120 pF at
fast_hot_low peaked at 60.25 ns at high gain, 0.25 ns past the peaking window, because rsil rises 18 % at
85 C on a typical sheet, and the 1 pC peak fell to 108 mV at fast_hot_low. Ri went back to rppd, which
brought the peaking back inside the window and the gain there to 119 mV (failures document, section on
peaking over the pad range). With Rb alone in rsil the first four crossings peaked from 41.75 to 58.25 ns
(run of 2026-12-21), but the four crossings with slow passives at 85 C and fast passives at -20 C, added
since, peaked from 35.75 to 66.75 ns on that design (run of 2026-12-22, recorded in the failures document).

The crossing corners are not rows of the sign-off configuration, because a corner there runs every row of
the specification, and eight more corners would more than double the CI time.
