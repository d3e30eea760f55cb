Design review
=============

The plan was reviewed before design work began. The table keeps each failing case that held for the plan,
its severity, the fix in the channel (or the reason for none) and the run that covers it. Runs are
the benches of ``signoff/arbpulse.toml``; every figure they give today is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A test-mode Rpz in rhigh spreads 1.55 over the corners, so test-mode peaking leaves 40 to 60 ns.
     - high
     - Every resistor of the signal path is rppd and every capacitor cap_cmim. Rf·Cf = Rpz·Cpz = 250 ns
       by unit count in both modes; Ri is one resistor for both modes.
     - pulse: peaking_test, residual_test at every corner; fault ``rpz_rhigh``
   * - The preamplifier pole adds 2.6 to 4.5 ns, and a 47.5 ns passive nominal peaks above 60 ns at
       ss_cold.
     - high
     - Passive nominal 39.1 ns. The physics rise is slowed by 12 pF on FC to match the test-mode rise, so
       one nominal serves both modes (see the failures document).
     - pulse: peaking_physics, peaking_test at every corner and gain
   * - In sleep the follower drives Rpz, Ri and Rs into a held shaper output (120 uA at ff_hot).
     - high
     - FC, SOUT and, through the closed reset switches, SUM are clamped to AVDD, so the follower is off
       and no DC path joins two held nodes.
     - power: sleep_ua at every corner, each mode and gain
   * - With Rf·Cf = 5 us in physics mode a second shower one bunch later reads 43 % low.
     - high
     - Physics Rf is one 25 kOhm unit, so Rf·Cf = 250 ns; the follower's sink keeps 0.2 V at ss_cold for
       two showers.
     - pulse: double_shower_pct at every corner
   * - The OUT window at ff_hot is 0.90 V for a 0.89 V pulse, and the 6 pC top passes the buffer pair's
       range.
     - medium
     - A mirrored current into SUM sets SOUT's baseline 0.33 to 0.39 V below VREF, the same at both gains.
     - linearity and pulse residual_physics at ff_hot
   * - Switching Ri by mode gave 58 ns in test mode; doubling Rs alone gave 66 ns at high gain.
     - high
     - Ri is fixed; GAIN doubles Rs and halves Cs.
     - pulse: peaking rows at both gains
   * - At ss_cold the CR-RC tail alone is 5 % at 330 ns; a 6 pC overload at high gain and a low
       preamplifier gain in test mode can pass 8 %.
     - high
     - Lower nominal; residual judged at both gains with the overload included; preamplifier gain printed.
       The gain reaches 74.7 to 76.2 dB against the plan's 80 dB, so that row is open, while the residual
       rows hold (2.1 % worst).
     - pulse: residual rows on 20, 100 and 120 pF at every corner; loop: preamp_gain_db
   * - The pad must come down 1 V through a small reset switch before RESET opens.
     - medium
     - Two steps: a 20 um PRECHARGE switch opens at 24 clocks, the 1 um reset switch at 48.
     - wake: wake rows on 20 and 120 pF at every corner
   * - An NMOS switch at IN or FC is off; a 10 um physics Cf switch moves the 6 pC peak by 10 ns.
     - high
     - PMOS switches at IN and FC (200 um for the physics Cf switch), NMOS at DRV, SUM and SOUT.
     - pulse and linearity at 6 pC at every corner; fault ``cf_switch_swapped``
   * - 5000 um of input transistor gives 37 to 43 mS, and one device with 500 fingers doubles the noise.
     - high
     - 8000 um at 3.5 mA as 8 parallel copies of 100 fingers of 10 um.
     - noise: enc_test at every corner and temperature; case ``input_noise_factor``
   * - READY rises at a fixed count, and the wake figure ignored it, so data could be taken before the
       channel settled, or READY could come after 3 us unnoticed.
     - medium
     - The wake figure is the latest of READY, the baseline settling and the gain settling, and the run
       counts every probe and baseline outside its limit at or after READY.
     - wake: wake rows and the project row ready_settled; cases ``wake_*``
