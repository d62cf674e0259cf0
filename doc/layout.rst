Fine bank layout
================

The fine bank is the one block of spilc that is drawn. ``make layout`` runs
``layout/fine_bank.py`` in KLayout, which places IHP's own device generators (cmim,
nmos, rhigh, ptap1 and via_stack of the SG13_dev library) and writes
``build/layout/fine_bank.gds``. The script reads every unit's sizes from the schematic,
``spice/fine_bank.sp``, where ``scripts/bank_sizes.py`` writes them on the 5 nm grid, so
the drawing and the schematic cannot drift apart. The GDS is built and never committed.
The coil stays outside the cell.

.. image:: img/layout.png

Floorplan
---------

The 27 units are tiles stacked up the bank, and the two tank sides are mirror images
about the bank's vertical axis. Each tile holds a lower strip with the unit's Cb pair
and an upper strip with its Ca pair, so every unit's Ca and Cb sit side by side, and a
vss strap with a substrate tie at the axis lies under each tile. The floorplan follows
from what the bank must hold:

* The step of a unit is a ratio of cmim capacitances, so a gradient of the MIM
  dielectric must move every tracking group alike. The prop units sit at the bottom,
  then bit 5 down to bit 0 of the base, coarse bit 3, 4 and 5 groups in turn, so the
  four groups are interleaved along the bank and each bit of every group lies within
  one tile pitch of the same height. The largest units, whose swaps kick the phase
  most, get the shortest code lines.
* Each unit's two floating switches sit on the axis with their gates on it, so the
  switch is the same seen from either tank side. Every plate, its load Cx, its bias
  resistor and its via stack are mirrored about the axis, and the Metal5 tank buses
  run at equal distance on both sides, so every unit has the same wiring to ta as to
  tb.
* The code lines run down the axis, between the switches and the plates, to the ports
  along the bottom edge, where the logic sits. A unit's on line (to its Cb switch) runs
  on one side of the axis and its off line (to its Ca switch) on the other, at the same
  distance, on the same metal, to gate pads of the same size. The on pad lies 0.9 um
  nearer the edge, so its line runs on 0.9 um past its via, and the two lines have the
  same length and load. The lowest fourteen units' lines are on Metal3 and the others on
  Metal4, half a pitch over, and every slot beside, above or below a line holds a vss
  shield, so no line faces another. A vss plane on Metal2 lies between the lines
  and the switches' drain straps, and a vss fence on Metal3 and Metal4 between the
  lines and the plates' via stacks, so a line couples to another unit's plate by a few aF at most. Line to line
  coupling lifted held lines above vdd when their neighbours switched, and coupling to
  the plates of other units kicks the tank; both also made the extracted netlist slow
  to simulate (Design failures, section Fine bank layout).
* The Cx column of each side is one Metal5 strip, at vss, the length of the bank,
  between the code lines and the tank-side plates. It ties every strap together and
  keeps the lines from the tank's bottom plates.

Each plate's bias resistor lies along its strip under Cx, covered by the Metal1 of its
vss end.

TopMetal1 is at least 1.64 um wide, wider than the 1.14 um Ca and Cb, so each plate
overhangs its capacitor's tank-side Metal5 by 0.25 um on both long sides. That
overhang and the plates' wiring to ground do not track cmim. Their extracted values
are fitted in ``scripts/bank_sizes.py`` and the units are solved with them.
