Design review
=============

The plan was reviewed before design work began. The table keeps each failing case that held for the plan,
its severity, the fix in the channel (or the reason for none) and the run that covers it. Runs are
the benches of ``signoff/arbpulse.toml``, which simulate the drawn core's extraction with the other blocks as
schematics; the README gives each figure with its run.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A test-mode Rpz in rhigh spreads 1.55 over the corners, so test-mode peaking leaves 40 to 60 ns.
     - high
     - Rf, Rpz, Ri and Rs are rppd and Cf, Cpz and Cs cap_cmim. Rf·Cf = Rpz·Cpz = 250 ns by unit count in
       both modes; Ri is one resistor for both modes. Rb of the output RC is rppd too (last row).
     - pulse: peaking_test, residual_test and the project row pz_ratio_test_corners at every corner;
       fault ``rpz_rhigh``
   * - The preamplifier pole adds 2.6 to 4.5 ns, and a 47.5 ns passive nominal peaks above 60 ns at
       ss_cold.
     - high
     - Peaking timed from the centre of the charge. The first channel slowed the physics rise by 12 pF on
       FC to match the test-mode rise. Since the second round the passive peak is 40.4 ns at tt and the
       physics loop is compensated on IN (second round, first row).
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
     - Current sources into SUM set the shaper's baseline below VREF, one of two dropped at high gain, so the
       baseline is the same at both gains.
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
     - 8000 um at 4.4 mA as 8 parallel copies of 100 fingers of 10 um.
     - noise: enc_test at every corner and temperature; case ``input_noise_factor``
   * - READY rises at a fixed count, and the wake figure ignored it, so data could be taken before the
       channel settled, or READY could come after 3 us unnoticed.
     - medium
     - The wake figure is the latest of READY, the baseline settling and the gain settling, and the run
       counts every probe and baseline outside its limit at or after READY.
     - wake: wake rows and the project row ready_settled; cases ``wake_*``

Second round
------------

The plan was reviewed again after the first channel was built. The rows below hold the failing cases of that
round, with the same columns. Figures are given in the README's results table, each with its run.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The pad-dependent rise was written without Ct/gm (2.87 ns at 120 pF), and a delay that scales with the
       passives moves both bounds on the passive nominal together, so it cannot close the peaking window.
     - high
     - The RC of the shaper is an hv MOS gate capacitance behind the shaper amplifier, fed by Rb, while the
       CR stays rppd and cap_cmim, so the passive peak moves from 35.9 to 46.7 ns over the corners and their
       temperature ends. The physics loop is compensated by a switched gate capacitance on IN, whose delay
       does not grow with the pad, and the cascodes on FC were halved. The active delay A at each pad and
       corner is tabled in the failures document.
     - pulse: peaking rows on 20, 100 and 120 pF at every corner and gain; crossings run
   * - A MOS capacitor as Cs between SUM and SOUT crosses zero bias on every pulse.
     - high
     - Cs stays cap_cmim and only keeps the shaper loop stable. The MOS capacitance of the RC is a pmos gate
       on SOUT in series with an nmos gate to AVSS, with its midpoint held at AVDD by 100 kOhm, so both gates
       stay far in inversion over the whole swing.
     - linearity: nonlinearity_physics at every corner; pulse: peaking rows; crossings run
   * - A supply resistance of 1 Ohm with board decoupling left the OUT baseline moving for more than 3 us
       after the wake step, while the wake bench took its settled baseline at 4.5 us and the power bench read
       current ahead of the decoupling.
     - high
     - The port table bounds the source resistance at 0.1 Ohm and gives the decoupling from 1 nF on the die
       to 10 uF on the board. The wake bench holds each mode awake for 21 us for its settled baseline and
       runs at both ends of the decoupling range, and the power bench reads the channel's own AVDD pin.
     - wake: wake rows, wake_physics_board, wake_test_board, ready_settled_board; power: sleep_current
   * - Magic extracts every finger as a device, so the extracted channel would take several times the
       schematic's simulation time.
     - high
     - The benches simulate the project's own extraction with parallel fingers merged (``make extracted``,
       the ``extracted`` key of the core), which keeps every capacitance of Magic's. Its pulse run takes
       1.34 times the schematic's CPU time.
     - CI wall time, recorded in the README with each landing
   * - A layout fault that only breaks the common-centroid order keeps every net, so no check would move.
     - low
     - The planted layout fault drops a via in the Rf string, which opens it.
     - core configuration: fault ``rf_jump_missing_via``, caught by LVS
   * - READY rises at a fixed count whatever the channel does.
     - high
     - Fixed in the first channel (first round, last row).
     - wake: ready_settled, ready_settled_board
   * - The decoupling that a bench happens to use decided the wake rows, because IN follows AVDD while the
       pad returned to AVSS.
     - high
     - The pad returns to AVDD at the decoupling in the port table and in the benches' fixture.
     - wake rows at both decoupling ends; supply bench (``make supply``)
   * - The residuals and the model error have only a maximum, so a negative figure would pass.
     - medium
     - Every residual and error figure is a magnitude. The case ``pulse_undershoot`` gives the pulse bench a
       known undershoot and expects a positive residual.
     - tests: ``pulse_undershoot``; ``model_peak_low`` for the model error

Third round
-----------

With every row met on the drawn core, the plan for the stretch rows was reviewed by reading, and the channel
was measured once more. The first row is from that measurement, the next five from the review, and the last
two from trying the project as a new user would.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The noise budget had no line for the bias. By ngspice's noise summary the bias block made 49.9 % of the
       OUT noise power at tt in test mode at low gain (40.5 % at high gain), more than the input transistor.
     - high
     - The bias's output mirrors and the VREF replica's sinks take their gates through 2.4 MOhm and 2 pF
       filters, charged from copies of the constant-gm branches and bypassed while RESET is high. The bias
       now makes 6.8 % at low gain and 3.8 % at high gain.
     - ``make noise_summary`` (datasheet, section Noise); noise: enc_test, enc_test_stretch
   * - Holding the pad near its level through sleep with a replica fails while FC is clamped to AVDD.
     - high
     - Not needed: with the core's bias gates fast (next rows) the amplifier pulls a 120 pF pad to its level
       through PRECHARGE within 0.4 us of the wake request, and FC stays clamped to AVDD in sleep.
     - wake: the stretch wake rows on 120 pF at every corner; power: sleep_current in each mode
   * - A filtered bias node outside a loop that releases with a 1 mV step moves OUT by 2 to 4 mV for several
       us.
     - high
     - The bias's filters release at RESET's fall with dummy switches; their steps are 0.02 to 0.09 mV at
       tt, ss_cold and ff_hot. The core's filters, which sit inside the charge loop, have half-size dummies.
     - ``bias_release`` bench (no row); wake: ready_settled and ready_settled_board at every corner
   * - The shaper's output-RC midpoint clamp opened through an RC delay after READY.
     - high
     - The clamp follows its own sequencer output, HOLD, which falls at 28 clocks, between RESET (20) and
       READY (40). HOLD is a sixth level-shifted input of the channel.
     - wake: ready_settled; sequencer bench
   * - The start-up figure covered only the bias block, while the core's own bias gates took 0.13 to 0.21 us
       more at ss_cold.
     - medium
     - The core's reference branches run at four times their current, and the input cascode's gate gets
       three more units while PRECHARGE is high. The startup bench's figure includes the core's five bias
       gates and every filtered bias output.
     - startup: bias_startup at every corner
   * - Physics Cf of 6 and 8 pF cannot keep Rf·Cf = Rpz·Cpz with 25 kOhm and 0.5 pF units.
     - medium
     - Waits for the Cf settings, which come after the drawn blocks.
     - not built
   * - In physics mode 1 mV of AVDD read as 38 fC of input charge, because the gate capacitance that
       compensates the loop returned to AVSS while IN follows AVDD.
     - high
     - The compensation is twelve cap_cmim units returned to AVDD. The supply bench reads the input charge
       across Cf against a known charge, and gives the OUT baseline, which follows AVDD by design, apart.
     - supply: supply_step_physics, supply_1mhz_physics, supply_step_test, supply_1mhz_test at tt
   * - On a fresh clone ``make pulse``, ``make supply`` and ``make block_power`` stopped for want of the
       extracted core.
     - medium
     - Every make target that runs a channel bench depends on the extracted core.
     - the README's commands on a fresh clone
   * - Rb in rsil added its temperature coefficient to its sheet spread with slow passives hot or fast ones
       cold: 65.75 and 36.75 ns.
     - high
     - Rb in rppd, faster shaper amplifier, more input current.
     - pulse: both temperature peaking rows; make crossings
   * - The results, power and supply tables kept figures of an earlier design.
     - medium
     - Every table taken again from one named sign-off run.
     - README and datasheet against that run's table.md
