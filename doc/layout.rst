Layout of the core
==================

The cell ``core`` is drawn by one Magic script, ``layout/core.tcl``, which places the kit's devices from
Magic's own sg13g2 generators and draws every wire by coordinates. No router is used. ``make layout``
runs the script in batch with the kit's magicrc and writes ``build/layout/core.gds``. The cell is
312.3 um wide and 1041.0 um tall, 325094 um2 (0.33 mm2), which is the ``core.area_um2`` figure of
``signoff run signoff/core.toml --only drc,lvs`` on the drawing with the MIM compensation. The drawing
with the gate compensation was 972.9 um tall (0.30 mm2).

.. image:: core_layout.png
   :alt: the drawn core, trunks at the left, input block at the top, capacitor array at the bottom

Floorplan
---------

The cell is one column of rows, each with its own channel of horizontal metal3 tracks. From the bottom:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Contents
   * - physics input capacitance
     - six cap_cmim units of 66.4 um from cadd to AVDD, in two rows of three
   * - small NMOS
     - the reference diode, its mirrors, the cascode gate diode, the bypass and sleep pulls
   * - single capacitors
     - the cascode and load filter capacitors, then the sink filter and input cascode capacitors
   * - capacitor array
     - Cf and Cpz, 20 units each of 18.2 um cap_cmim, in a ring of 30 shorted dummies
   * - resistors
     - Rf and Rpz in one row of 23 rppd units, the three rhigh filters, the sink and cascode rppd units
   * - large NMOS
     - the fold cascode, the follower, the folding sink and the follower sink
   * - small PMOS
     - the reset switch and its dummy, the clamp, the idle switches, the bias PMOS and the sleep pulls
   * - large PMOS
     - the load cascode, the precharge switch, the Cf, Rf and cadd switches, the load
   * - input block
     - the input transistor as 8 rows of 100 fingers of 10 um, then its cascode as 2 such rows

The rows on FC and cfgroup (capacitor array to large PMOS) follow each other, and the devices on FC
are placed first in their rows, next to the trunks. The bias rows sit below the array, out of the span
of the signal trunks. The switch onto IN is placed in the row just below the input block.

The physics input capacitance returns to AVDD, because IN follows AVDD. Its top plates (TopMetal1) are
on cadd and its metal5 bottom plates on AVDD, so the bottom plates' capacitance to the substrate falls
on AVDD, and the bottom plates screen cadd from the substrate. The six units give 39.7 pF at tt, 43.7 pF
at ss_cold and 35.7 pF at ff_hot (cap_cmim wcs and bcs). Each unit stays within the kit's largest MIM
area of 5625 um2, a rule that the kit's KLayout deck does not check.

Every net that reaches more than one channel, and every port, has a vertical metal4 trunk at the left.
A track runs from its trunk to the last terminal of its net in the channel. Gates and guard rings reach
the tracks on metal2, drains and sources on metal4, so stubs of one row never cross on one layer. The
tracks and trunks of fc, cfgroup, IN, inputdrain and fold have 2 um of free space on either side, and
fc is a 0.3 um track, to keep their stray capacitance low. Every FB track lies between two AVSS tracks.
The ports are labelled on the trunks at the top edge, IN and FB on separate trunks.

The source and drain columns of every transistor are drawn without the generator's full-length metal2,
and fingers of 4 um and more have contacts over the middle half of the finger only. The strap of each
terminal reaches its columns through a via1 of its own. This cuts the metal that faces across each gate
to less than half, and with it the drain to source capacitance of the switches and the input transistor.
The salicided diffusion carries the current to the contacts, so the added resistance is negligible.

The device list, the row contents and the capacitor and resistor tables sit near the end of the script.
A changed device of ``ip/core.spice`` is followed by editing its line in the ``mosfets`` table and, for
a new device, adding it to a row; the channels and trunks are derived from the terminals.

Matched devices
---------------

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

Magic extracts every finger as a device, 1302 in all. ``make extracted`` takes signoff's extraction of
the layout and merges the fingers with equal terminals, width and length into one instance with ``m``
(``layout/merge.tcl``), which leaves 38 transistors. The finger width is kept, because the kit's hv MOS
noise depends on it, and the kit scales mismatch with ``m``. Junction areas are averaged and every extracted capacitor is kept, so the
merged netlist holds all of Magic's capacitance. ``layout/names.tcl`` then gives the units of Rf, Cf, Rpz
and Cpz their schematic names back (the Rf string is followed from fc to FB), because the pulse bench reads
their values by name, and it stops the build when a unit is missing. Both configurations point the core's
``extracted`` key at ``build/layout/core_merged.spice``.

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

On the drawing with the MIM compensation, ``signoff run signoff/core.toml --only drc,lvs`` found no DRC
violation and matched 124 devices and 14 ports. Every ``signoff sim`` run of the channel accepted the
merged extraction, and the layout fault, applied to a copy, failed LVS on the open in the Rf string.
The phase margin of the extracted core (merged extraction, the other blocks as schematics), in degrees,
from ``signoff sim signoff/core.toml core_loop --corner tt,ss_cold,ff_hot --at cdet=20p,120p``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pad
     - Test mode
     - Physics mode
   * - tt
     - 20 pF
     - 73.0
     - 89.5
   * - tt
     - 120 pF
     - 91.6
     - 87.0
   * - ss_cold
     - 20 pF
     - 71.5
     - 89.0
   * - ss_cold
     - 120 pF
     - 90.8
     - 88.3
   * - ff_hot
     - 20 pF
     - 74.9
     - 87.4
   * - ff_hot
     - 120 pF
     - 93.4
     - 86.1

Wiring capacitance
------------------

The total extracted capacitance of each net in the merged netlist, in fF, is listed by
``tclsh layout/wiring.tcl build/layout/core_merged.spice`` after ``make extracted``. The first floorplan
is the earlier drawing of this script, with the compensation capacitor of the previous schematic on FC
and full-length metal2 on every transistor column. The present figures are of the drawing with the 1.2 um
sink, whose longer fingers add about 30 fF to fold, and the MIM compensation.

.. list-table::
   :header-rows: 1

   * - Net
     - First floorplan
     - Present floorplan
   * - fc
     - 631
     - 273
   * - IN
     - 1520
     - 1118
   * - inputdrain
     - 2158
     - 800
   * - fold
     - 656
     - 286
   * - FB
     - 313
     - 171
   * - cfgroup
     - 303
     - 186
   * - cadd
     - (not drawn)
     - 225
   * - FB to cfgroup
     - 33
     - 12
   * - FB to fc
     - 10
     - 8

Of the 273 fF on fc, 57 fF is to cfgroup, which the idle switch ties to fc in test mode and which
adds to Cf in physics mode. About 100 fF is the area and fringe capacitance of the metal5 bottom plates
of the 20 Cf units, which no floorplan removes. The stray capacitance across the test-mode Cf (FB to
cfgroup and fc) is 20 fF, about half of it in the Cf switch and most of the rest along the FB line of
the test-mode unit, which runs beside a Cf column in the array.

Of the 225 fF on cadd, 95 fF is to AVSS. The gate compensation had 1777 fF on cadd, 1710 fF of it to
AVSS, which read each mV of AVDD as about 1.7 fC in physics mode.

Channel on the extracted core
-----------------------------

Every bench of ``signoff/arbpulse.toml`` simulates the merged extraction of the core, with the other blocks
as schematics. The figures are in the README's results table. A pulse run took 1.3 to 1.4 times the CPU time of
the schematic run at the same corner and pad (158 against 115 s of user time at ss_cold on 120 pF, and 128
against 100 s at ff_hot on 20 pF, each with other runs on the machine).

With the shaper of that time, whose Ri and Rb were rppd, this floorplan peaked at 60.75 ns in test mode on
120 pF at ss_cold at high gain, 0.75 ns past the limit, while the schematic peaked at 58.75 ns. The
failures document gives the change that closed it.
