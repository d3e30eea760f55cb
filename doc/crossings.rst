Crossings
=========

The sign-off corners move process, supply, temperature and passives together: ss_cold is slow MOS with slow
passives at 3.0 V and -20 C, and ff_hot is fast MOS with fast passives at 3.6 V and 85 C. The specification's
ranges also allow them to cross. The four crossings below are run outside CI by ``make crossings``, which uses
``crossings/arbpulse.toml``. That configuration includes the sign-off configuration and adds only the corners,
so the benches, cells and rows are exactly those of the sign-off. Each passive crossing keeps the supplies of
the locked corner of its MOS process, so that only the passives and the temperature cross.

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

Benches
-------

Each block's shortest bench is run once at each crossing on 20 and 120 pF pads. The loop bench covers the
core, the shaper and the buffer (every feedback amplifier and the preamplifier's open-loop gain), the start-up
bench covers the bias and the ENABLE level shifter, and the pulse bench covers the signal chain's gain,
peaking and residual, which the passive crossings move most. The noise, linearity, wake, power and supply
benches are not run at the crossings.

The figures below are from the drawn core's merged extraction with the other blocks as schematics, from the
run of 2026-12-21 on the present design, with the core's sink at 1.2 um for the open-loop gain. It took
8.2 minutes on 3 cores (24 CPU minutes)::

    make crossings CROSSING_JOBS=3

which runs::

    signoff sim crossings/arbpulse.toml loop startup pulse \
        --corner slow_cold,fast_hot_low,slow_mos_fast_rc,fast_mos_slow_rc --at cdet=20p,120p \
        --samples 0 -j 3 --out build/crossings

The figures are in ``build/crossings/spec``, with the judged rows in ``table.md``. The make target fails
whenever a row is missed or not measured, as it does today (below).

Pulse bench
-----------

Peaking is given at low and high gain, residuals at low and high gain.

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
     - 136.8
     - 42.25, 43.25
     - 43.25, 43.75
     - 1.15, 1.20
     - 1.12, 1.07
     - 0.41
   * - slow_cold, 120 pF
     - 135.8
     - 45.25, 46.25
     - 49.75, 50.75
     - 1.24, 1.28
     - 1.81, 1.75
     - 0.42
   * - fast_hot_low, 20 pF
     - 119.4
     - 51.25, 51.75
     - 51.75, 52.25
     - 2.01, 2.24
     - 2.03, 1.96
     - 0.25
   * - fast_hot_low, 120 pF
     - 118.7
     - 53.75, 54.75
     - 58.25, 58.75
     - 2.14, 2.35
     - 3.05, 2.97
     - 0.26
   * - slow_mos_fast_rc, 20 pF
     - 130.4
     - 41.25, 42.25
     - 42.25, 42.75
     - 0.76, 0.89
     - 0.77, 0.74
     - 0.49
   * - slow_mos_fast_rc, 120 pF
     - 129.5
     - 44.25, 44.75
     - 48.75, 49.25
     - 0.83, 0.96
     - 1.59, 1.55
     - 0.57
   * - fast_mos_slow_rc, 20 pF
     - 127.1
     - 51.25, 52.25
     - 51.25, 52.25
     - 2.83, 3.00
     - 2.84, 2.75
     - 0.16
   * - fast_mos_slow_rc, 120 pF
     - 126.5
     - 54.25, 55.25
     - 57.75, 58.75
     - 2.98, 3.11
     - 3.59, 3.50
     - 0.16

The ratio of Rf·Cf to Rpz·Cpz read from the devices is 1.000 at every crossing in both modes. The active
delay behind each peaking time is tabled in the failures document.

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
     - 72.6
     - 85.8
     - 63.6
     - 85.8
     - 91.1, 102.5
     - 64.5
     - 71.5
     - 83.4
   * - slow_cold, 120 pF
     - 91.6
     - 87.7
     - 67.9
     - 87.3
     - 91.1, 102.5
     - 64.5
     - 71.5
     - 83.4
   * - fast_hot_low, 20 pF
     - 73.7
     - 91.2
     - 62.0
     - 91.1
     - 89.5, 102.5
     - 60.2
     - 70.2
     - 81.5
   * - fast_hot_low, 120 pF
     - 92.3
     - 87.6
     - 66.5
     - 87.2
     - 89.5, 102.5
     - 60.2
     - 70.2
     - 81.5
   * - slow_mos_fast_rc, 20 pF
     - 74.3
     - 81.3
     - 65.4
     - 81.3
     - 89.2, 99.0
     - 59.5
     - 68.1
     - 81.1
   * - slow_mos_fast_rc, 120 pF
     - 93.1
     - 88.2
     - 67.9
     - 87.9
     - 89.2, 99.0
     - 59.5
     - 68.1
     - 81.1
   * - fast_mos_slow_rc, 20 pF
     - 71.7
     - 89.3
     - 57.9
     - 89.2
     - 91.6, 106.6
     - 65.7
     - 74.0
     - 85.8
   * - fast_mos_slow_rc, 120 pF
     - 90.6
     - 86.3
     - 66.9
     - 85.9
     - 91.6, 106.6
     - 65.7
     - 74.0
     - 85.8

Every operating point of the loop bench converged at every crossing.

Start-up bench
--------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - ENABLE to bias settled (ns)
     - Supply ramp to bias settled (ns)
   * - slow_cold
     - 182.1
     - 1035
   * - fast_hot_low
     - 165.8
     - 1032
   * - slow_mos_fast_rc
     - 182.7
     - 1023
   * - fast_mos_slow_rc
     - 56.8
     - 1046

The pad does not change the start-up figures by more than 1 ns.

Rows missed at the crossings
----------------------------

- main_gain_typical is a row of the typical corner alone, but the run judges it at the crossings too, because
  ``--corner`` replaces every row's corners. At fast_hot_low it gives 119.4 mV (20 pF) and 118.7 mV (120 pF)
  against its 120 to 147 mV. main_gain_corners, the row that spans the corners, holds there (107 to 160 mV).

Every other row run here is met at every crossing, preamp_gain among them (81.1 to 85.8 dB against at
least 80 dB, lowest at slow_mos_fast_rc).

Earlier runs
------------

The crossings were first run on the shaper whose Ri and Rb were both rsil. There test mode on 120 pF at
fast_hot_low peaked at 60.25 ns at high gain, 0.25 ns past the peaking window, because rsil rises 18 % at
85 C on a typical sheet, and the 1 pC peak fell to 108 mV at fast_hot_low. Ri went back to rppd, which
brought the peaking back inside the window and the gain there to 119 mV (failures document, section on
peaking over the pad range). A second run, on the core before its sink was lengthened, gave the same
peaking and residual figures within 0.5 ns and 0.1 %, and a preamplifier gain of 77.2 to 81.4 dB. A third,
on a core whose load mirror was lengthened too (a design set aside for its wake-up, failures document),
gave 80.1 to 84.6 dB.
The crossing corners are not rows of the sign-off configuration, because a
corner there runs every row of the specification, and four more corners would more than double the CI time.
