Layout of the core
==================

The cell ``core`` is drawn by one Magic script, ``layout/core.tcl``, which places the kit's devices from
Magic's own sg13g2 generators and draws every wire by coordinates. No router is used. ``make layout``
runs the script in batch with the kit's magicrc and writes ``build/layout/core.gds``. The cell is
321.6 um wide and 748.7 um tall (0.24 mm2).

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
   * - capacitor array
     - Cf and Cpz, 20 units each of 18.2 um cap_cmim, in a ring of 30 shorted dummies
   * - single capacitors
     - the compensation capacitor (two 63.2 um units), the sink, cascode and load filter capacitors
   * - resistors
     - Rf and Rpz in one row of 23 rppd units, the three rhigh filters, the sink and cascode rppd units
   * - transistor rows
     - large NMOS, small NMOS, large PMOS, small PMOS
   * - input block
     - the input transistor as 8 rows of 100 fingers of 10 um, then its cascode as 2 such rows

Every net that reaches more than one channel, and every port, has a vertical metal4 trunk at the left.
A track runs from its trunk to the last terminal of its net in the channel. Gates and guard rings reach
the tracks on metal2, drains and sources on metal4, so stubs of one row never cross on one layer. Every
FB track lies between two AVSS tracks, and the FB trunk between the AVSS and AVDD trunks, to keep stray
capacitance across Cf low. The ports are labelled on the trunks at the top edge, IN and FB on separate
trunks.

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
- The schematic's 89.4 um compensation capacitor exceeds the 5625 um2 limit of one MIM device (MIM.g),
  so it is drawn as two parallel units of 63.2 um, 0.05 % less area.
- A resistor end that joins its net only through the substrate leaves a node with infinite capacitance
  in Magic's extraction, and ext2spice then hangs. Every guard ring is tied to its supply in metal.

Extraction for simulation
-------------------------

Magic extracts every finger as a device, 1439 in all. ``make extracted`` takes signoff's extraction of
the layout and merges the fingers with equal terminals, width and length into one instance with ``m``
(``layout/merge.tcl``). The finger width is kept, because the kit's hv MOS noise depends on it, and the
kit scales mismatch with ``m``. Junction areas are averaged and every extracted capacitor is kept, so the
merged netlist holds all of Magic's capacitance. Both configurations point the core's ``extracted`` key
at ``build/layout/core_merged.spice``.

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

The phase margin of the extracted core, in degrees, with the merged extraction:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pad
     - Test mode
     - Physics mode
   * - tt
     - 20 pF
     - 79.2
     - 88.5
   * - tt
     - 120 pF
     - 100.6
     - 89.9
   * - ss_cold
     - 20 pF
     - 78.1
     - 89.8
   * - ss_cold
     - 120 pF
     - 98.6
     - 90.5
   * - ff_hot
     - 20 pF
     - 80.9
     - 87.4
   * - ff_hot
     - 120 pF
     - 103.9
     - 89.6

The extracted stray capacitance from FB to the other plate of the test-mode Cf is 43 fF (33 fF to
cfgroup and 10 fF to fc), against the 10 to 25 fF that the plan counts in the unit ratio. It lengthens
the test-mode Rf·Cf, and the test-mode residual at tt on a 100 pF pad rises from 0.6 % on the schematic
to 3.6 % on the extracted core.
