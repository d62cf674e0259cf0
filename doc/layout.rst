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

The 43 units are tiles stacked up the bank, and the two tank sides are mirror images
about the bank's vertical axis. Each tile holds a lower strip with the unit's Cb pair
and an upper strip with its Ca pair, so every unit's Ca and Cb sit side by side, and a
vss strap with a substrate tie at the axis lies under each tile. The floorplan follows
from what the bank must hold:

* The step of a unit is a ratio of cmim capacitances, so a gradient of the MIM
  dielectric must move every tracking group alike. The three prop units sit at the
  bottom. Above them, each row of four tiles holds one unit of each group (base,
  coarse bit 3, 4 and 5) of the same kind: the seven rows of thermometer units, then
  bits 2, 1 and 0. The groups take turns in the row's order from one row to the next,
  so each group's centre lies at the same height. The thermometer units, whose swaps
  kick the phase most, get the shortest code lines.
* Each unit's two floating switches sit on the axis with their gates on it, so the
  switch is the same seen from either tank side. Every plate, its load Cx and its via
  stack are mirrored about the axis, and the Metal5 tank buses run at equal distance on
  both sides, so every unit has the same wiring to ta as to tb.
* The code lines run down the axis, between the switches and the plates, to the ports
  along the bottom edge, where the logic sits. A unit's on line (to its Cb switch) runs
  on one side of the axis and its off line (to its Ca switch) on the other, at the same
  distance, on the same metal, to gate pads of the same size. The on pad lies 0.9 um
  nearer the edge, so its line runs on 0.9 um past its via, and the two lines have the
  same length and load. The lowest 22 units' lines are on Metal3 and the other 21 on
  Metal4, half a pitch over, 22 tracks a side on each metal, and every slot beside,
  above or below a line holds a vss shield, so no line faces another. A vss plane on
  Metal2 lies between the lines and the switches' drain straps, and a vss fence on
  Metal3 and Metal4 between the lines and the plates' via stacks, so a line couples to
  another unit's plate by a few aF at most. Line to line coupling lifted held lines
  above vdd when their neighbours switched, and coupling to the plates of other units
  kicks the tank; both also made the extracted netlist slow to simulate (Design
  failures, section Fine bank layout).
* The Cx column of each side is one Metal5 strip, at vss, the length of the bank,
  between the code lines and the tank-side plates. It ties every strap together and
  keeps the lines from the tank's bottom plates.
* A TopMetal1 strip at vss lies over every strap, tied down to the Cx column, between
  the plates of one tile and the next. Without it, two neighbouring plates couple by
  0.3 fF, and two neighbouring units live together weigh up to 7 aF more than the sum
  of each alone, which is half a code of the coarse bit 3 group. With it, the
  difference is under 0.5 aF.

Each unit biases its four plates with three resistors: the two plates on the ta side
go to vss, and the Ca plate on the tb side goes to the Cb plate beside it. The closed
switch ties the tb plates to the ta plates, so every plate sits at ground in either
state, and no resistor crosses the axis. Each resistor lies along its strip under Cx,
covered by the Metal1 of its outer end.

TopMetal1 is at least 1.64 um wide, wider than the 1.14 um Ca and Cb, so each plate
overhangs its capacitor's tank-side Metal5 by 0.25 um on both long sides. That
overhang and the plates' wiring to ground do not track cmim. Their extracted values
are fitted in ``scripts/bank_sizes.py`` and the units are solved with them.

Trims
-----

``make fit-bank`` extracts the bank, weighs every unit alone by .ac of the extracted
netlist at typ, slow and fast (``benches/unit_ac.sp``, the mean of both tank sides'
currents), and writes the trims and the sizes solved for them into the schematic.
``make extract`` then draws the new sizes, and two or three rounds settle within the
5 nm grid. ``python3 scripts/fit_bank.py --steps --bank
build/extracted/fine_bank_reduced.spice`` prints every band's one-code and prop steps
at each corner, from the units' weights and each band's resonances at fine 0 and 63
(``benches/tank_ac.sp``).
