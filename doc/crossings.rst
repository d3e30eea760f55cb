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
run of 2026-12-21 on the present design: the bias's filtered outputs, the wake sequence of 40 clocks with
its faster core bias, and the physics compensation of twelve cap_cmim units returned to AVDD. It took
8.4 minutes on 4 cores (30 CPU minutes)::

    make crossings CROSSING_JOBS=4

which runs::

    signoff sim crossings/arbpulse.toml loop startup pulse \
        --corner slow_cold,fast_hot_low,slow_mos_fast_rc,fast_mos_slow_rc --at cdet=20p,120p \
        --samples 0 -j 4 --out build/crossings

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
     - 137.3
     - 43.25, 44.25
     - 42.25, 43.25
     - 1.15, 1.23
     - 1.05, 1.00
     - 0.41
   * - slow_cold, 120 pF
     - 135.9
     - 46.25, 47.25
     - 49.25, 50.25
     - 1.23, 1.31
     - 1.58, 1.53
     - 0.42
   * - fast_hot_low, 20 pF
     - 120.7
     - 51.75, 52.25
     - 50.75, 51.75
     - 1.96, 2.27
     - 1.86, 1.79
     - 0.19
   * - fast_hot_low, 120 pF
     - 119.8
     - 54.75, 55.25
     - 57.75, 58.25
     - 2.08, 2.37
     - 2.64, 2.56
     - 0.20
   * - slow_mos_fast_rc, 20 pF
     - 131.5
     - 41.75, 42.25
     - 41.75, 42.25
     - 0.75, 0.96
     - 0.72, 0.69
     - 0.48
   * - slow_mos_fast_rc, 120 pF
     - 130.4
     - 44.75, 45.25
     - 48.25, 48.75
     - 0.82, 1.03
     - 1.44, 1.40
     - 0.55
   * - fast_mos_slow_rc, 20 pF
     - 128.2
     - 51.75, 52.75
     - 50.75, 51.75
     - 2.79, 3.01
     - 2.69, 2.59
     - 0.15
   * - fast_mos_slow_rc, 120 pF
     - 127.3
     - 54.75, 55.75
     - 57.25, 58.25
     - 2.94, 3.13
     - 3.25, 3.15
     - 0.15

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
     - 91.1
     - 62.9
     - 90.9
     - 91.0, 102.4
     - 64.6
     - 71.4
     - 83.4
   * - slow_cold, 120 pF
     - 91.5
     - 95.6
     - 67.7
     - 94.7
     - 91.0, 102.4
     - 64.6
     - 71.4
     - 83.4
   * - fast_hot_low, 20 pF
     - 73.6
     - 103.0
     - 61.2
     - 102.7
     - 89.5, 102.5
     - 60.2
     - 70.2
     - 81.5
   * - fast_hot_low, 120 pF
     - 92.2
     - 94.4
     - 65.8
     - 93.4
     - 89.5, 102.5
     - 60.2
     - 70.2
     - 81.5
   * - slow_mos_fast_rc, 20 pF
     - 74.2
     - 83.2
     - 64.7
     - 83.1
     - 89.2, 99.0
     - 59.5
     - 68.1
     - 81.2
   * - slow_mos_fast_rc, 120 pF
     - 92.9
     - 94.7
     - 67.3
     - 93.7
     - 89.2, 99.0
     - 59.5
     - 68.1
     - 81.2
   * - fast_mos_slow_rc, 20 pF
     - 71.7
     - 106.0
     - 57.2
     - 105.5
     - 91.6, 106.5
     - 65.7
     - 74.0
     - 85.7
   * - fast_mos_slow_rc, 120 pF
     - 90.6
     - 92.8
     - 66.3
     - 91.8
     - 91.6, 106.5
     - 65.7
     - 74.0
     - 85.7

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
     - 380.6
     - 455.9
     - 1113, 1155
   * - fast_hot_low
     - 290.4
     - 278.6
     - 1093, 1093
   * - slow_mos_fast_rc
     - 276.2
     - 390.8
     - 1084, 1110
   * - fast_mos_slow_rc
     - 318.2
     - 314.6
     - 1108, 1108

The core's gates settle once the amplifier has pulled the pad to its level through PRECHARGE, so a larger pad
lengthens the figure at the slow crossings. At slow_cold on 120 pF it is 455.9 ns against the row's 500 ns.

Rows missed at the crossings
----------------------------

- main_gain_typical is a row of the typical corner alone, but the run judges it at the crossings too, because
  ``--corner`` replaces every row's corners. At fast_hot_low it gives 120.7 mV (20 pF) and 119.8 mV (120 pF)
  against its 120 to 147 mV. main_gain_corners, the row that spans the corners, holds there (107 to 160 mV).

Every other row run here is met at every crossing, preamp_gain among them (81.2 to 85.7 dB against at
least 80 dB, lowest at slow_mos_fast_rc). The peaking lies 1.75 ns inside the window at both ends, from
41.75 ns (slow_mos_fast_rc, 20 pF) to 58.25 ns (fast_hot_low, 120 pF, test mode at high gain).

Earlier runs
------------

The crossings were first run on the shaper whose Ri and Rb were both rsil. There test mode on 120 pF at
fast_hot_low peaked at 60.25 ns at high gain, 0.25 ns past the peaking window, because rsil rises 18 % at
85 C on a typical sheet, and the 1 pC peak fell to 108 mV at fast_hot_low. Ri went back to rppd, which
brought the peaking back inside the window and the gain there to 119 mV (failures document, section on
peaking over the pad range). A second run, on the core before its sink was lengthened, gave the same
peaking and residual figures within 0.5 ns and 0.1 %, and a preamplifier gain of 77.2 to 81.4 dB. A third,
on a core whose load mirror was lengthened too (a design set aside for its wake-up, failures document),
gave 80.1 to 84.6 dB. The run before the present one, on the core with the 1.2 um sink and the six-unit
physics compensation, gave peaking from 41.25 to 58.75 ns, 1.25 ns inside the window (failures document,
section on the peaking margin at the crossings).

The crossing corners are not rows of the sign-off configuration, because a
corner there runs every row of the specification, and four more corners would more than double the CI time.
