Layout of the core
==================

The cell ``core`` is drawn by one Magic script, ``layout/core.tcl``, which places the kit's devices from
Magic's own sg13g2 generators and draws every wire by coordinates. No router is used. ``make layout``
runs the script in batch with the kit's magicrc and writes ``build/layout/core.gds``. The cell is
337.6 um wide and 1064.6 um tall, 359364 um2 (0.36 mm2), which is the ``core.area_um2`` figure of
``signoff run signoff/core.toml`` in the sign-off run of 2026-12-22. The folding sink of 88 fingers sets
the width. With 72 fingers the cell was 312.3 um wide (332451 um2). The drawing with six compensation
units and single bias branches was 1041.0 um tall (325094 um2), and the drawing with the gate compensation
972.9 um tall (0.30 mm2).

.. image:: core_layout.png
   :alt: the drawn core, trunks at the left, input block at the top with compensation units beside it, more compensation units at the bottom

Floorplan
---------

The cell is one column of rows, each with its own channel of horizontal metal3 tracks. From the bottom:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Contents
   * - physics input capacitance
     - six of the twelve cap_cmim units of 66.4 um from cadd to AVDD, in two rows of three
   * - small NMOS
     - the reference diode between the two halves of its four-unit copy to pbias, the four half units to
       pcascref, the two half units to pcin, the three boost half units and their switch, the eight sink
       reference units, the four cascode gate diodes, the sink bypass switch and its dummy, the sleep pulls
   * - PMOS mirror
     - the four load-diode units on pbias between two groups of four units that feed the sink reference
   * - single capacitors
     - the cascode and load filter capacitors, then the sink filter and input cascode capacitors
   * - capacitor array
     - Cf and Cpz, 20 units each of 18.2 um cap_cmim, in a ring of 30 shorted dummies
   * - resistors
     - Rf and Rpz in one row of 23 rppd units, the three rhigh filters, the sink resistor, then the four
       sink reference units and the four cascode gate units, each group of four in its own ring
   * - large NMOS
     - the fold cascode, the follower, the folding sink and the follower sink
   * - small PMOS
     - the reset switch and its dummy, the clamp, the idle switches, the four load units to ncasc, the pcin
       diode with its three boost diodes and their switch, the four pcascref diodes, the bypass switches of
       the load and load cascode filters with their dummies, and the sleep pulls
   * - large PMOS
     - the load cascode, the precharge switch, the Cf, Rf and cadd switches, the load
   * - input block
     - the input transistor as 8 rows of 100 fingers of 10 um, then its cascode as 2 such rows, and beside
       them the other six cap_cmim units of 66.4 um in two columns of three

The rows on FC and cfgroup (capacitor array to large PMOS) follow each other, and the devices on FC
are placed first in their rows, next to the trunks. The bias rows sit below the array, out of the span
of the signal trunks. The switch onto IN is placed in the row just below the input block.

The second half of the physics input capacitance fills the space to the right of the input block, which
the 100-finger rows leave free, so it adds no height. The bottom plates of each column form one metal5
strip, and the top plates join a TopMetal1 line in the gap between the columns. The line and both strips
come down to the channel of the large PMOS row, where the cadd switch sits, to the right of its last
device.

The physics input capacitance returns to AVDD, because IN follows AVDD. Its top plates (TopMetal1) are on
cadd and its metal5 bottom plates on AVDD, so the bottom plates' capacitance to the substrate falls on
AVDD, and the bottom plates screen cadd from the substrate. The twelve units give 79.4 pF at tt, 87.3 pF
at ss_cold and 71.5 pF at ff_hot (cap_cmim wcs and bcs). Each unit stays within the kit's largest MIM
area of 5625 um2, a rule that the kit's KLayout deck does not check.

Every net that reaches more than one channel, and every port, has a vertical metal4 trunk at the left. A
track runs from its trunk to the last terminal of its net in the channel. Gates and guard rings reach the
tracks on metal2, drains and sources on metal4, so stubs of one row never cross on one layer. The
parallel rppd units of one group have their top pads joined by metal2 as tall as the pads, because a
thinner joint leaves notches that fail M2.b. The tracks and trunks of fc, cfgroup, IN, inputdrain and
fold have 2 um of free space on either side, and fc is a 0.3 um track, to keep their stray capacitance
low. Every FB track lies between two AVSS tracks. The ports are labelled on the trunks at the top edge,
IN and FB on separate trunks.

The source and drain columns of every transistor are drawn without the generator's full-length metal2,
and fingers of 4 um and more have contacts over the middle half of the finger only. The strap of each
terminal reaches its columns through a via1 of its own. This cuts the metal that faces across each gate
to less than half, and with it the drain to source capacitance of the switches and the input transistor.
The salicided diffusion carries the current to the contacts, so the added resistance is negligible.

The device list sits near the top of the script, and the row contents and the capacitor and resistor
tables near the end. A changed device of ``ip/core.spice`` is followed by editing its line in the
``mosfets`` table, whose units column gives the number of alike units, and, for a new device, adding it
to a row, where ``name*n`` places n of its units side by side. The script stops when a device has not
been placed exactly as many times as its units column says. The channels and trunks are derived from
the terminals.

Matched devices
---------------

Each bias branch that copies a unit four or eight times is drawn as that many separate units of the
unit's own size and finger count, each in its own guard ring, side by side in one row, so that every copy
has its own device and its own mismatch on silicon. In the small NMOS row the reference diode sits
between two pairs of its four-unit copy to pbias. In the PMOS mirror row the four diode units sit between
two groups of four sink feeds, so both share their centroid. The parallel rppd units of the sink
reference and of the cascode gate are four units of one generator row each.

The 40 units of Cf and Cpz form columns ABBAABBA (A for Cf, B for Cpz), five units high, so both share
their centroid. The bottom plates of a column form one metal5 strip; the top plates join TopMetal1
lines in the gaps between columns of the same kind. The test-mode unit of Cf sits in the middle row with
its own line to FB. Each dummy has its top plate shorted to its bottom plate, and the ring is tied to
AVSS, so LVS drops the dummies.

Rf is a string of 20 rppd units of 0.5 by 48.96 um in one row, with Rpz in the middle of the row and one
dummy at each end. The dummies are shorted and tied to the guard ring. Each rhigh filter is six series
units of 50 um, which LVS merges into the 300 um of the schematic.

Kit workarounds
---------------

- The MOS generator puts the top gate bar 0.105 um from the source and drain metal2, which fails M2.b.
  The script moves the gate contacts 0.12 um further out (``gate_to_polycont`` 0.34 um).
- Magic's GDS has no EXTBlock over rppd and rhigh and no nSD over rhigh. ``layout/implants.py`` adds
  EXTBlock over each resistor row and nSD equal to the rhigh pSD after Magic has written the GDS.
- Resistors are drawn with ``bar 0``. The rhigh filter from nsinkref to nsink has no guard ring, so its
  nSD equals its pSD, and its body is the substrate.
- A resistor end that joins its net only through the substrate leaves a node with infinite capacitance
  in Magic's extraction, and ext2spice then hangs. Every guard ring is tied to its supply in metal.

Extraction for simulation
-------------------------

Magic extracts every finger as a device, 1448 in all. ``make extracted`` takes signoff's extraction of
the layout and merges the fingers with equal terminals, width and length into one instance with ``m``
(``layout/merge.tcl``), which leaves 46 transistors, one for each MOS line of the schematic except that
the input and cascode rows merge into one each. The separate units of a bias branch merge as its fingers
do, because they share all four terminals. The finger width is kept, because the kit's hv MOS noise
depends on it, and the kit scales mismatch with ``m``. Junction areas are averaged and every extracted
capacitor is kept, so the merged netlist holds all of Magic's capacitance. ``layout/names.tcl`` then
gives the units of Rf, Cf, Rpz and Cpz their schematic names back (the Rf string is followed from fc to
FB), because the pulse bench reads their values by name, and it stops the build when a unit is missing.
Both configurations point the core's ``extracted`` key at ``build/layout/core_merged.spice``.

The picture above is made by ``make plots`` (``layout/picture.py``), which renders the GDS with KLayout's
Python module in the kit's layer colours.

Verification
------------

``signoff run signoff/core.toml`` runs the kit's KLayout DRC on one thread, netgen LVS against
``ip/core.spice``, the check of the merged extraction, the loop bench ``benches/core_loop.sp`` and the
planted fault ``rf_jump_missing_via``, a via2 left out of the Rf string's metal3 jump over the Rpz pad,
which LVS reports as an open. The loop bench breaks the core's charge loop between FB and IN with
Tian's probe. The core is fed by the bias, level shifters, shaper and buffer of ``ip/`` (schematics) and
loaded at PZ by the shaper, with the logic driven through the kit's sg13g2_buf_1 cells.

In the sign-off run of 2026-12-22 (``make -j2 check`` on commit 647f0be), ``signoff run
signoff/core.toml`` found no DRC violation, matched the layout to the schematic in LVS, accepted the merged
extraction, and caught the layout fault: applied to a copy, it failed LVS on the open in the Rf string. The
phase margin of the extracted core (merged extraction, the other blocks as schematics), in degrees, from
the bench core_loop of that run on the row's 20 and 120 pF pads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pad
     - Test mode
     - Physics mode
   * - tt
     - 20 pF
     - 70.1
     - 94.6
   * - tt
     - 120 pF
     - 91.1
     - 94.2
   * - ss_cold
     - 20 pF
     - 68.5
     - 86.8
   * - ss_cold
     - 120 pF
     - 90.3
     - 95.9
   * - ff_hot
     - 20 pF
     - 72.2
     - 97.5
   * - ff_hot
     - 120 pF
     - 92.6
     - 92.3

The test-mode margin on 20 pF is 2 to 3 degrees below that of the core with 72 sink fingers and one half
unit on pcin (71.5 degrees at ss_cold).

Wiring capacitance
------------------

The total extracted capacitance of each net in the merged netlist, in fF, is listed by
``tclsh layout/wiring.tcl build/layout/core_merged.spice`` after ``make extracted``. The first floorplan
is the earlier drawing of this script, with the compensation capacitor of the previous schematic on FC
and full-length metal2 on every transistor column. The present figures are of the drawing with 88 sink
fingers of 22 by 1.2 um and the twelve MIM compensation units, after ``make extracted`` on commit 647f0be.
The 16 more sink fingers added 15 fF to fold and left the other nets within 0.1 fF.

.. list-table::
   :header-rows: 1

   * - Net
     - First floorplan
     - Present floorplan
   * - fc
     - 631
     - 274
   * - IN
     - 1520
     - 1119
   * - inputdrain
     - 2158
     - 801
   * - fold
     - 656
     - 302
   * - FB
     - 313
     - 171
   * - cfgroup
     - 303
     - 186
   * - cadd
     - (not drawn)
     - 319
   * - FB to cfgroup
     - 33
     - 12
   * - FB to fc
     - 10
     - 8

Of the 274 fF on fc, 57 fF is to cfgroup, which the idle switch ties to fc in test mode and which
adds to Cf in physics mode. About 100 fF is the area and fringe capacitance of the metal5 bottom plates
of the 20 Cf units, which no floorplan removes. The stray capacitance across the test-mode Cf (FB to
cfgroup and fc) is 20 fF, about half of it in the Cf switch and most of the rest along the FB line of
the test-mode unit, which runs beside a Cf column in the array.

Of the 319 fF on cadd, 132 fF is to AVSS and 121 fF to AVDD. The six units of the earlier drawing had
225 fF, 95 fF of it to AVSS. The gate compensation had 1777 fF on cadd, 1710 fF of it to AVSS, which
read each mV of AVDD as about 1.7 fC in physics mode.

Channel on the extracted core
-----------------------------

Every bench of ``signoff/arbpulse.toml`` simulates the merged extraction of the core, with the other blocks
as schematics. The figures are in the README's results table. A pulse run took 1.3 to 1.4 times the CPU time of
the schematic run at the same corner and pad (158 against 115 s of user time at ss_cold on 120 pF, and 128
against 100 s at ff_hot on 20 pF, each with other runs on the machine).

On the drawing with twelve compensation units, ``signoff sim signoff/arbpulse.toml pulse --corner tt
--samples 0 -j 1`` accepted the merged extraction and took 375 s of user time for its four runs (the
bench's own 100 pF pad, then 20, 100 and 120 pF), 94 s a run, against about 85 s a run on the drawing with six units.
The 100 pF run alone took 102 s, with other simulations on the machine. The merged netlist holds 46
transistors, against 38 on the earlier drawing.

With the shaper of that time, whose Ri and Rb were rppd, this floorplan peaked at 60.75 ns in test mode on
120 pF at ss_cold at high gain, 0.75 ns past the limit, while the schematic peaked at 58.75 ns. The
failures document gives the change that closed it.
