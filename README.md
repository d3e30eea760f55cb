# arbpulse

arbpulse is a power-pulsed charge-sensitive readout channel for one DC-coupled silicon pad of 20 to 120 pF
in a luminosity calorimeter. It is built at transistor level in IHP SG13G2 with sg13_hv MOS at AVDD = 3.0 to
3.6 V and -20 to 85 C. A folded-cascode charge amplifier with a switched feedback capacitor feeds a
pole-zero network, a first-order CR-RC shaper and a buffer that drives the 2 pF sampling capacitor of a
later ADC. Pole-zero cancellation takes the preamplifier's Rf·Cf tail out of the pulse, so the baseline
returns with the shaper's own time constants. That is what lets the bias be switched off between bunch
trains and the channel wake within 1 us.

```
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
  wake sequencer (SystemVerilog): CLK, RST_N, WAKE in; ENABLE, PRECHARGE, RESET, HOLD, READY out
```

The core is drawn (`layout/core.tcl`, 0.36 mm2) and every channel bench simulates its extraction. The other
blocks are schematics. The layout is described in `doc/layout.rst`.

The datasheet, `doc/datasheet.rst`, gives the ports, modes, wake sequence, every row with its figure, the
sensitivity to AVDD, the power of each block and the main curves.

## Results

Every figure below is from `make -j2 check` of 2026-12-22 on commit 647f0be, which ran
`signoff run signoff/arbpulse.toml` and `signoff run signoff/core.toml` side by side; the later commits
change documents and the planted fault rb_length_slip only. The channel's benches ran the extracted core
(Magic's capacitance, parallel fingers merged, `make extracted`) with the other blocks as schematics. Each
figure is the worst case over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, passives wcs) and ff_hot
(3.6 V, 85 C, passives bcs) and the conditions of its row. core_stability is the one row of the core's
configuration. model_peak compares the fitted Verilog-A model with the transistors, model_peaking is the
fitted model's own figure, and sequencer_bench runs the sequencer around the model fitted at tt. No other
figure comes from the model.

| Row | Limit | Worst figure | Bench |
|---|---|---|---|
| main_gain_typical | 120 to 147 mV | 127.0 mV at tt | pulse |
| main_gain_corners | 107 to 160 mV | 120.0 mV (ss_cold) to 134.0 mV (ff_hot) on the bench's 100 pF pad; 119.8 to 134.6 mV over 20 to 120 pF | pulse |
| enc_test | at most 0.6 fC | 0.354 fC (ss_cold at 85 C) | noise |
| enc_test_stretch (stretch) | at most 0.4 fC | 0.320 fC at tt, met | noise |
| peaking_physics | 40 to 60 ns | 41.25 ns (ff_hot, 20 pF) to 56.25 ns (ss_cold, 120 pF) | pulse |
| peaking_test | 40 to 60 ns | 40.75 ns (ff_hot, 20 pF) to 58.75 ns (ss_cold, 120 pF) | pulse |
| nonlinearity_physics | at most 1 % | 0.272 % (ff_hot) | linearity |
| residual_physics | at most 8 % | 3.45 % (ss_cold, 120 pF) | pulse |
| residual_test | at most 8 % | 3.77 % (ss_cold, 120 pF) | pulse |
| residual_physics_mismatch | at most 8 % | 1.98 % (worst of 30 samples at tt) | pulse |
| residual_test_mismatch | at most 8 % | 2.22 % (worst of 30 samples at tt) | pulse |
| wake_physics, wake_test | at most 3 us | 0.993 us at every corner and pad, set by READY, on 1 nF | wake |
| wake_physics_stretch, wake_test_stretch (stretch) | at most 1 us | 0.993 us, met | wake |
| active_power | at most 32 mW | 29.83 mW at tt | power |
| sleep_current | at most 10 uA | 0.046 uA (ff_hot) | power |
| preamp_stability_test | at least 45 deg | 68.5 deg (ss_cold, 20 pF) | loop |
| preamp_stability_physics | at least 45 deg | 86.8 deg (ss_cold, 20 pF) | loop |
| shaper_stability | at least 45 deg | 86.3 deg (ff_hot) | loop |
| buffer_stability | at least 45 deg | 67.6 deg (ff_hot) | loop |
| bias_startup | at most 500 ns | 491.6 ns (ss_cold) | startup |
| model_peak | at most 2 % | 0.626 % (ss_cold), the model against the transistors at 1 pC (document "Verilog-A model of the channel") | model |
| sequencer_bench | 0 | 0 failed checks of 34, around the model fitted at tt | sequencer |
| sequencer_reset | 0 | 0 unknown outputs | sequencer |
| flow_violations | 0 | 0 (routing DRC, antennas, slew, capacitance, fanout) | flow |
| flow_setup_slow, flow_setup_fast | at least 0 ns | 13.763 ns (slow), 14.432 ns (fast) | flow |
| flow_hold_slow, flow_hold_fast | at least 0 ns | 0.189 ns (slow), 0.160 ns (fast) | flow |
| model_peaking (project) | 40 to 60 ns | 41.75 ns (ff_hot) to 54.75 ns (ss_cold), the fitted model's own peaking | model |
| peaking_physics_temperature (project) | 40 to 60 ns | 40.75 ns (ff_hot at -20 C, 20 pF) to 57.25 ns (ss_cold at 85 C, 120 pF) | pulse |
| peaking_test_temperature (project) | 40 to 60 ns | 40.25 ns (ff_hot at -20 C, 20 pF) to 59.75 ns (ss_cold at 85 C, 120 pF) | pulse |
| ready_settled, ready_settled_board (project) | 0 | 0 at every corner, pad and decoupling | wake |
| wake_physics_board, wake_test_board (project) | at most 3 us | 0.993 us, set by READY, on 120 pF with 10 uF | wake |
| wake_physics_stretch_board, wake_test_stretch_board (project, stretch) | at most 1 us | 0.993 us, met | wake |
| pz_ratio_physics_corners, pz_ratio_test_corners (project) | 0.98 to 1.02 | 1.000 at every corner | pulse |
| pz_ratio_physics_mismatch (project) | sigma at most 0.040 | 0.0065 (30 samples at tt) | pulse |
| pz_ratio_test_mismatch (project) | sigma at most 0.040 | 0.0049 (30 samples at tt) | pulse |
| double_shower (project) | at most 2 % | 0.45 % (ss_cold) | pulse |
| supply_step_physics, supply_1mhz_physics (project) | at most 2 fC/mV | 1.12 fC/mV (step), 0.87 fC/mV (1 MHz) at tt | supply |
| supply_step_test, supply_1mhz_test (project) | at most 2 fC/mV | 0.16 fC/mV (step), 0.045 fC/mV (1 MHz) at tt | supply |
| preamp_gain (project) | at least 80 dB | 82.1 dB (ff_hot) | loop |
| core_stability (drawn core) | at least 45 deg | 68.5 deg (ss_cold, 20 pF, test mode) | core_loop |

The sequencer bench drives the channel model fitted at tt, and the slacks are from the routed sequencer with
its extracted parasitics. The document "Wake sequencer" gives both.

The spread (sigma) of the ratio of Rf·Cf to Rpz·Cpz over the 30 mismatch samples at tt is 0.65 % in
physics mode and 0.49 % in test mode, from each sample's own device values. Over the same samples the
residual moves by 0.16 to 0.17 % of the peak for each 1 % of ratio error (a straight-line fit of each
sample's printed figures, correlation 0.99 in physics and 0.96 in test mode), so the ratio's mismatch adds
about 0.1 % of residual at one sigma.

The Verilog-A model, its fit to the blocks and its figures at each corner are described in `doc/model.rst`.
Its pile-up over a train of 3000 bunches, with the first ten on transistors beside it, is recorded in
`doc/train.rst` (`make train`, outside CI).

The peaking time at each pad and corner, and the active delay that it holds, are tabled in
`doc/failures.rst`. The crossings of the specification's ranges are run outside CI (`make crossings`) and
recorded in `doc/crossings.rst`.

Every row of both configurations is met, the stretch rows too. `signoff/pending` holds the two peaking
rows missed at the crossings of passives against transistors, which run outside CI: 39.25 to 60.75 ns
against 40 to 60 ns, a spread that the window cannot hold after three recorded attempts.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| IN | input | analog | pad of 20 to 120 pF whose capacitance returns to AVDD at the decoupling; positive charge, 10 nA leakage into the node |
| OUT | output | analog | to the sampling capacitor; the pulse rises from the baseline, and OUT is held at AVSS in sleep |
| AVDD, AVSS | supply | 3.0 to 3.6 V | analog; source resistance at most 0.1 Ohm, decoupling 1 nF (on chip) to 10 uF (board) |
| DVDD | supply | 1.08 to 1.32 V | low side of the level shifters |
| ENABLE | input | DVDD logic | 1: bias on, clamps open |
| PRECHARGE | input | DVDD logic | 1: wide switch from FC to IN closed |
| RESET | input | DVDD logic | 1: Cf, Rs and Cs shorted, the bias filters bypassed |
| HOLD | input | DVDD logic | 1: midpoint of the shaper's output RC held at AVDD |
| MODE | input | DVDD logic | 1: physics (Cf 10 pF, full scale 6 pC), 0: test (Cf 0.5 pF, 300 fC) |
| GAIN | input | DVDD logic | 1: shaper gain doubled |

The wake sequencer (`rtl/wake_sequencer.sv`) raises ENABLE one clock after WAKE, opens PRECHARGE at 16
clocks, RESET at 20, lowers HOLD at 28 and raises READY at 40 (1.0 us at 40 MHz). The counts are parameters,
and RST_N is an asynchronous active-low reset.

IN follows AVDD, because the input transistor's source is AVDD, so the pad must return to AVDD: returned to AVSS,
a 120 pF pad would take 120 fC for each mV of AVDD. The OUT baseline moves about 0.8 mV per mV of AVDD, and the
0.1 Ohm bound keeps the wake step of 9 mA at tt (12 mA at ff_hot) to about 1 mV of AVDD with any decoupling, from 1 nF on the die with no
board capacitor to an ordinary 10 uF ceramic. The benches use this model (1 nF by default) and run the wake rows
at both ends.

The sensitivity to AVDD at typical, from the supply bench of the sign-off run above (tt, extracted core,
100 pF pad returned to AVDD, low gain). The charge is the input charge that AVDD pushes into IN, read across
Cf against a known charge (the project's supply rows hold it to 2 fC per mV). The OUT columns give the OUT
baseline, which follows AVDD by design:

| Mode | 1 mV step: charge | 1 mV step: settled OUT baseline | 1 mV at 1 MHz: charge | 1 mV at 1 MHz: OUT |
|---|---|---|---|---|
| physics | -1.12 fC | 0.84 mV | 0.87 fC | 0.82 mV |
| test | -0.16 fC | 0.84 mV | 0.045 fC | 0.90 mV |

## Files

| Path | Contents |
|---|---|
| `ip/` | one subcircuit a file: `core`, `shaper`, `buffer`, `bias`, `levelshift`, and the channel top `arbpulse` |
| `rtl/` | the wake sequencer |
| `model/` | the channel's Verilog-A model, its fit to the blocks, the model bench and the pile-up train |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints, one-corner timing and the antenna check |
| `layout/` | the core's Magic script, the resistor implants, the merge and naming of the extraction, the picture |
| `benches/` | the ngspice benches: pulse, linearity, noise, wake, power, loop, startup, supply, passive, core_loop, the datasheet's block_power, shapes, transfer, enc_pad, wake_trace, noise_summary (with its Tcl measure), bias_release and overload, and the fixture that they share; the sequencer's command bench, reset test and deck around the channel model |
| `signoff/` | the sign-off configurations of the channel and the drawn core, the locked limits and the open items |
| `crossings/` | the configuration of the crossings run |
| `tests/` | measurement tests on behavioural stand-ins (`tests/cases`), planted faults (`tests/faults`), tests of the sequencer's reset test and the flow's readers (`tests/logic.tcl`), of the pile-up record's table reader (`tests/train.tcl`) |
| `doc/` | the datasheet, the model and its pile-up record, the sequencer, the layout, the crossings, the design review table and the design failures, and the plots and picture of the core that `make plots` draws |
| `plots/` | the gnuplot scripts of the datasheet's plots |

## Tools

The project needs:

- `signoff`, the sign-off command installed on the machine. Only a last line of `SIGNOFF PASS` is a sign-off;
  `SIGNOFF OPEN` means that every failure is on the list of open items.
- ngspice 45 with OSDI and XSPICE d_cosim (Icarus), Icarus Verilog 13, Tcl 8.6 and GNU make.
- Magic 8.3, Netgen 1.5 and KLayout 0.30 with its Python module (`$PYTHON_EXE`, for the resistor implants
  and the picture, which KLayout offers no Tcl for).
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD, OpenSTA (`sta`) and Yosys, for the sequencer's flow.
- gnuplot 6 with its cairo terminals (Debian's gnuplot-nox), for `make plots` only.

Draw the core, extract it for simulation, and draw the datasheet's plots (outside CI): the picture of the
core, and the pulse shapes, transfer curve, ENC against the pad and wake-up waveforms, each simulated at
typical on the extracted core and drawn by gnuplot into `doc/`. The PNGs are committed generated files.

    make layout extracted plots

Run the channel's main pulse bench at typical and print its figures, the sensitivity to AVDD at typical, the
power of each block at typical, each block's share of the output noise at typical, ten times full scale
followed by six probes at typical, or the crossings (outside CI); each target builds the extracted core first:

    make pulse
    make supply
    make block_power
    make noise_summary
    make overload
    make crossings

The release steps of the bias's filters at RESET are printed by
`signoff sim signoff/arbpulse.toml bias_release --corner tt,ss_cold,ff_hot --samples 0`.

Fit the model at typical through signoff and run it over a bunch train, with ten bunches on transistors
beside it (outside CI, `doc/train.rst`):

    make train

Take the sequencer through the flow and print its violations and slacks (the run stays in `build/flow`):

    make flow

Run the tests, as CI does (build, measurement tests, `signoff run` on each configuration, open items); the
build of the core and the measurement tests run side by side:

    make -j2 check

## CPU time

The CPU time of each bench in one spec run of the present design (`signoff run signoff/arbpulse.toml --only
spec` of 2026-12-22 on the design of commit 647f0be, on the extracted core, alone on 8 cores), as the sum of
each run's wall time, which is close to its CPU time. Its figures equal those of the sign-off run above.

| Bench | Runs | CPU time (s) |
|---|---|---|
| pulse (9 corner and pad points, 3 at the default pad, 12 at the temperature ends, 30 mismatch samples) | 54 | 2264 |
| wake (6 with 1 nF, 3 with 10 uF) | 9 | 983 |
| loop | 9 | 290 |
| noise | 10 | 156 |
| power | 3 | 144 |
| linearity | 3 | 117 |
| supply | 1 | 80 |
| model (fit, channel and model at each corner) | 3 | 59 |
| flow (the sequencer through the OpenROAD flow, one run) | 1 | 57 |
| startup | 3 | 38 |
| sequencer (reset test, fit at tt, bench around the model) | 1 | 11 |

That run took 9.7 minutes of wall time and 4160 s of user time. The sign-off run above (`make -j2 check`,
with `signoff run signoff/core.toml` and the measurement tests beside it) took 12.4 minutes of wall time and
4700 s of user time, its spec 594 s. The two peaking rows at the temperature ends add 12 pulse runs, about
500 s of CPU time. A pulse run of the extracted core takes 1.3 to 1.4 times that of the schematic. CI runs
both configurations side by side, and signoff prints the seconds of each check in the log.
