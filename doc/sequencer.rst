Wake sequencer
==============

The wake sequencer (``rtl/wake_sequencer.sv``) brings the channel out of sleep in a fixed order and
tells the chip's logic when the channel may be read. It is one synchronous counter with five output
registers, clocked by the chip's 40 MHz clock at DVDD, with an asynchronous active-low reset. It drives
the channel's level shifters for ENABLE, PRECHARGE, RESET and HOLD, and READY goes back to the chip's
logic.
MODE and GAIN are static and do not pass through the sequencer.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 40 MHz clock of the chip's logic
   * - rst_n
     - input
     - asynchronous reset, active low, released on the clock by the chip's reset logic
   * - wake
     - input
     - wake request from the chip's logic on the same clock; 1: awake, 0: sleep
   * - enable
     - output
     - channel ENABLE, 1: bias on, clamps open
   * - precharge
     - output
     - channel PRECHARGE, 1: wide switch from FC to IN closed
   * - reset
     - output
     - channel RESET, 1: Cf, Rs and Cs shorted
   * - hold
     - output
     - channel HOLD, 1: the midpoint of the shaper's output RC held at AVDD
   * - ready
     - output
     - 1: the channel has settled and may be read

Timing
------

The counter starts at the first rising clock edge at which WAKE is sampled high, which is clock 1. It
saturates at READY_CLOCKS, so READY stays high for as long as WAKE does. Every output is a register.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Clock after WAKE
     - Parameter (default)
     - Event
   * - 1
     -
     - ENABLE rises
   * - 16 (0.4 us)
     - PRECHARGE_CLOCKS (16)
     - PRECHARGE falls
   * - 20 (0.5 us)
     - RESET_CLOCKS (20)
     - RESET falls
   * - 28 (0.7 us)
     - HOLD_CLOCKS (28)
     - HOLD falls
   * - 40 (1.0 us)
     - READY_CLOCKS (40)
     - READY rises

Sleep levels are ENABLE 0, PRECHARGE 1, RESET 1, HOLD 1 and READY 0.

HOLD keeps the midpoint of the shaper's output RC at AVDD while SOUT steps from its reset level to its
baseline when RESET opens. It must fall after that step has settled and well before READY, because the RC
runs at twice its time constant while the midpoint is held.

When WAKE drops
---------------

At the first rising clock edge at which WAKE is sampled low, every output returns to its sleep level and
the counter is cleared, whatever the count. A wake request that drops before READY therefore never
raises READY, and the next request counts again from clock 1. WAKE acts only at rising clock edges.

Reset
-----

RST_N low sets every output to its sleep level and clears the counter at once, without a clock. The chip
must hold RST_N low from power-up until DVDD and the clock are stable, and release it on the clock. The
reset does not depend on WAKE or on the clock, which can be unknown while RST_N is low.

Testbench
---------

The command bench ``sequencer`` (``tclsh benches/sequencer.tcl``) runs the reset test, fits the channel
model to the blocks at the header's corner (``model/fit.tcl``, which writes ``model.lib`` into the run's
folder), and runs ``benches/sequencer_check.sp``. The deck runs the sequencer in Icarus through
ngspice's d_cosim (``benches/sequencer.spice``, shared with the wake, power and wake-trace benches), and the
sequencer drives the fitted Verilog-A model of the channel (``benches/sequencer_model.spice``). CLK, RST_N and WAKE
reach the sequencer through 50 Ohm with 1 ns edges. The clock runs freely from the start, and every WAKE
edge lies midway between two rising clock edges. MODE is high (physics) for the first three wake requests
and low (test) for the fourth, GAIN is low, the pad is 100 pF returned to AVDD, and the charges are 1 pC in
physics mode and 50 fC in test mode, 10 ns long.

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Wake
     - WAKE high (us)
     - Purpose
   * - 1
     - 0.2105 to 10.2105
     - physics mode: counts, READY against the settled output, settled reference (charge at 8 us)
   * - 2
     - 11.2105 to 12.0105
     - dropped 0.8 us after the request, between HOLD and READY
   * - 3
     - 13.5105 to 19.5105
     - counts again from zero, READY against wake 1's settled output
   * - 4
     - 20.5105 to 30.5105
     - test mode: counts, READY against the settled output, settled reference (charge at 28.3 us)

The checks are measured in the deck's control block and each is logged as ``check NAME VALUE pass`` or
``fail``. ``failures`` is the number of failed checks, and a measure that finds nothing fails its check.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Check
     - Limit
   * - ``enable_clocks``, ``precharge_clocks``, ``reset_clocks``, ``hold_clocks``, ``ready_clocks`` of
       each wake
     - clock count of the event from clock 1, within 0 to 0.2 above 1, 16, 20, 28 and 40
   * - ``baseline_at_ready_mv`` of wakes 1, 3 and 4
     - OUT at READY within 2 mV of the settled baseline (the mean of OUT over the last microsecond of the
       reference wake)
   * - ``gain_at_ready_pct`` of wakes 1, 3 and 4
     - height of the charge injected 49.5 ns after READY within 2 % of the settled charge's height
   * - ``settled_height`` of wakes 1 and 4
     - the settled charge gives at least 10 mV
   * - ``ready_dropped``
     - READY stays below half of DVDD through wake 2
   * - ``enable_drop_ns``, ``precharge_drop_ns``, ``reset_drop_ns``, ``hold_drop_ns``
     - each output is at its sleep level within 27 ns (a clock and the bridges' delay) of WAKE falling
   * - ``sleep_after_reset``, ``sleep_after_drop``
     - every output within 10 % of DVDD of its sleep level between RST_N rising and wake 1, and after the
       drop until wake 3

The bridges delay every output by about 2.7 ns after its clock edge, so a count reads 0.108 above its
whole number.

Results of the sequencer bench in the sign-off run of 2026-12-22 (``make -j2 check`` on commit 647f0be), on
the model fitted at tt to the blocks with the extracted core:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Value
   * - counts, every wake
     - 1.108, 16.108, 20.108, 28.108 and 40.108 (16.104 in wake 1; wake 2: 1.108, 16.108, 20.108,
       28.108)
   * - baseline at READY, wakes 1, 3, 4
     - 0.005, 0.005 and 0.071 mV
   * - gain at READY, wakes 1, 3, 4
     - 0.015 % at most
   * - settled charge height, physics (wake 1) and test (wake 4)
     - 127.5 and 123.9 mV
   * - wake 2: READY, and the outputs after the drop
     - READY stays at 0, ENABLE, PRECHARGE, RESET and HOLD at their sleep levels 17.7 ns after WAKE falls
   * - ``failures``
     - 0 of 34 checks
   * - ``unknown_outputs`` (reset test)
     - 0

The command took 28 s of CPU time, almost all of it in the model fit. With the planted fault
``ready_early`` (READY one count early, ``tests/faults/ready_early.patch``) applied, the same command
reads 39.104 and 39.108 clocks for READY in wakes 1, 3 and 4 and gives ``failures = 3``, so the row
sequencer_bench fails. The stand-in tests (``tests/cases/sequencer_*.sp``) run the same deck around a
behavioural channel whose baseline or gain settles too slowly, and must give exactly three failures each.

Reset test
----------

``benches/sequencer_reset.sv`` runs the sequencer in Icarus from time 0 with RST_N low and WAKE and the
clock unknown. The clock then takes high, unknown and low levels in turn, runs for four cycles with WAKE
still unknown, and RST_N is released between clock edges with WAKE driven low. A whole wake of 44 clocks
and a sleep follow. At each of the 70 check points every output bit that is X or Z is counted, and the
sum is printed as ``unknown_outputs``. RST_N itself is driven from time 0, because it comes from the chip's
power-on reset, which is defined as soon as DVDD is. A copy of the sequencer that leaves READY out of
its reset (``tests/cases/sequencer_ready_unreset.sv``) gives 18 unknown outputs (``make test``).

Physical design
---------------

``flow/run.tcl`` takes the sequencer through the kit's OpenROAD-flow-scripts (platform ihp-sg13g2,
sg13g2_stdcell) with ``flow/config.mk``, writing everything under the run's own folder (``WORK_HOME``).
It is the command bench ``flow`` and ``make flow``. Synthesis reads the SystemVerilog with read_slang.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Value
   * - clock
     - 25 ns (40 MHz), uncertainty 0.1 ns for setup and 0.05 ns for hold
   * - inputs (WAKE, RST_N)
     - driven by sg13g2_buf_4, input delay 0.2 ns minimum and 10 ns maximum
   * - outputs
     - 10 fF load, output delay 0 ns minimum and 10 ns maximum
   * - derate
     - 0.95 early, 1.05 late, on cells and nets
   * - corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C), both repaired; hold margin 0.1 ns
   * - floorplan
     - core utilisation 15 %, placement density 0.6, the platform's power grid
   * - clock tree
     - cluster size 8, buffer distance 100 um
   * - routing
     - Metal2 to Metal5, tracks at 0.48 um by 0.42 um on Metal1 to Metal5, layer adjustment 0.3
   * - fill
     - sg13g2_fill_1 and sg13g2_fill_2, no decap cells

WAKE and RST_N come from the chip's logic on the same clock, and its own paths are given 10 ns of the
period, so the input delay is 10 ns at most. READY goes to the same logic, which keeps 10 ns for itself,
and ENABLE, PRECHARGE and RESET are held to the same output delay. The stock power grid needs a core of
about 60 um for its TopMetal straps, which sets the utilisation.

After the flow, each corner is timed alone in OpenSTA (``flow/timing.tcl``) on the routed netlist and the
parasitics that the flow extracted with OpenRCX and the platform's rules, with clocks propagated and the
derates set again. ``violations`` is the sum of the detailed router's DRC markers, the nets that fail
the antenna check on the final database, and the slew, capacitance and fanout violations at both
corners.

Results of ``make flow`` of 2026-12-21 on the sequencer with the counts above, from the routed layout:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow
     - Fast
   * - worst setup slack
     - 13.801 ns
     - 14.447 ns
   * - worst hold slack
     - 0.199 ns
     - 0.150 ns
   * - violations (both corners and the layout)
     - 0
     -

The routed block holds 57 cells (11 registers, 4 clock-tree cells, 9 buffers added by repair) on a die
of 109.76 um square. The worst setup paths run from WAKE, whose 10 ns input delay takes most of the
period. That run took 120 s of wall time and 131 s of CPU time (105 s user, 26 s system).
