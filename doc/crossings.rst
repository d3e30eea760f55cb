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

The figures below are from the schematic (kit devices with junction areas and estimated wire loads). The run
took 12 minutes on 2 cores (24 CPU minutes)::

    make crossings

which runs::

    signoff sim crossings/arbpulse.toml loop startup pulse \
        --corner slow_cold,fast_hot_low,slow_mos_fast_rc,fast_mos_slow_rc --at cdet=20p,120p \
        --samples 0 -j 2 --out build/crossings

The figures are in ``build/crossings/spec``, with the judged rows in ``table.md``. The make target fails
whenever a row is missed or not measured, as it does today.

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
     - 132.3
     - 43.25, 44.25
     - 43.25, 43.75
     - 0.53, 0.47
     - 0.00, 0.07
     - 0.41
   * - slow_cold, 120 pF
     - 130.8
     - 50.25, 50.75
     - 49.25, 50.25
     - 0.44, 0.37
     - 0.60, 0.52
     - 0.40
   * - fast_hot_low, 20 pF
     - 133.5
     - 44.25, 44.75
     - 44.25, 44.75
     - 0.56, 0.50
     - 0.08, 0.00
     - 0.33
   * - fast_hot_low, 120 pF
     - 132.0
     - 50.75, 51.75
     - 50.75, 51.25
     - 0.49, 0.41
     - 0.84, 0.75
     - 0.33
   * - slow_mos_fast_rc, 20 pF
     - 145.6
     - 36.25, 36.75
     - 36.25, 36.75
     - 0.16, 0.13
     - 0.22, 0.25
     - 0.52
   * - slow_mos_fast_rc, 120 pF
     - 143.2
     - 42.25, 42.75
     - 42.75, 43.25
     - 0.04, 0.01
     - 0.37, 0.34
     - 0.58
   * - fast_mos_slow_rc, 20 pF
     - 123.5
     - 51.75, 52.75
     - 51.25, 52.25
     - 1.72, 1.64
     - 1.11, 1.00
     - 0.17
   * - fast_mos_slow_rc, 120 pF
     - 122.8
     - 58.75, 59.25
     - 57.25, 57.75
     - 1.78, 1.69
     - 1.83, 1.72
     - 0.16

The ratio of Rf·Cf to Rpz·Cpz read from the devices is 1.000 at every crossing in both modes.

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
     - 72.5
     - 84.8
     - no operating point
     - no operating point
     - 76.6, 78.8
     - no operating point
     - 69.3
     - 80.9
   * - slow_cold, 120 pF
     - 89.4
     - 88.0
     - no operating point
     - no operating point
     - 76.6, 78.8
     - no operating point
     - 69.3
     - 80.9
   * - fast_hot_low, 20 pF
     - 74.1
     - 84.3
     - 59.7
     - 83.3
     - 74.4, 77.0
     - 71.8
     - 67.9
     - 79.6
   * - fast_hot_low, 120 pF
     - 90.6
     - 87.4
     - 66.4
     - 84.2
     - 74.4, 77.0
     - 71.8
     - 67.9
     - 79.6
   * - slow_mos_fast_rc, 20 pF
     - 74.4
     - 84.9
     - 63.5
     - 84.4
     - 72.0, 74.0
     - 69.8
     - 65.4
     - 79.0
   * - slow_mos_fast_rc, 120 pF
     - 91.3
     - 88.5
     - 68.0
     - 86.4
     - 72.0, 74.0
     - 69.8
     - 65.4
     - 79.0
   * - fast_mos_slow_rc, 20 pF
     - 71.7
     - 82.8
     - 55.7
     - 81.5
     - 78.8, 82.1
     - 74.9
     - 71.8
     - 82.3
   * - fast_mos_slow_rc, 120 pF
     - 88.6
     - 86.9
     - 66.6
     - 82.3
     - 78.8, 82.1
     - 74.9
     - 71.8
     - 82.3

Start-up bench
--------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - ENABLE to bias settled (ns)
     - Supply ramp to bias settled (ns)
   * - slow_cold
     - 181.4
     - 1035 to 1036
   * - fast_hot_low
     - 163.4
     - 1032
   * - slow_mos_fast_rc
     - 180.5
     - 1023 to 1024
   * - fast_mos_slow_rc
     - 58.0
     - 1046

The pad does not change the start-up figures by more than 1 ns.

Rows missed at the crossings
----------------------------

- peaking_physics and peaking_test are missed at slow_mos_fast_rc on the 20 pF pad: 36.25 ns at low gain and
  36.75 ns at high gain in both modes, against at least 40 ns. The passives there are those of ff_hot, where
  the same pad gives the same 36.25 ns, and the 20 pF pad gives the shortest preamplifier rise.
- The loop bench finds no operating point at slow_cold for the three cases with RESET closed (preamplifier
  in each mode, shaper), on either pad. Gmin and source stepping fail, and ngspice's transient operating point
  then stops with a time step too small. The run is voided, so preamp_stability_test,
  preamp_stability_physics, shaper_stability, buffer_stability and preamp_gain are not measured at slow_cold.
  The cases with RESET open gave the margins in the table above. Whether the channel itself has a fault there
  is not known from this run.
- preamp_gain (a project row of at least 80 dB, open in the sign-off) is missed at fast_hot_low (79.6 dB) and
  slow_mos_fast_rc (79.0 dB).

main_gain_typical is a row of the typical corner alone, but the run judges it at the crossings too, because
``--corner`` replaces every row's corners. Its figures stay inside its limits. Every other row run here is met
at every crossing.
