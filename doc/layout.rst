Output stage layout
===================

The output stage ``pa_output`` is drawn by ``layout/pa_output.py``, a
klayout.db script that places the kit's PCells and draws the wiring between
them. The script reads the width, length and finger count of every MOS and the
size of every MIM capacitor and rppd resistor from ``circuits/pa_output.spice``
by device name, so a resized device is redrawn when you run it again.

.. figure:: pa_output_layout.png

   Wells, active, poly, metals and MIM of ``build/gds/pa_output.gds``, drawn
   by ``make layout-plot`` on commit ffc0671. The p side is on the left.

Floor plan
----------

The cell is mirrored about a vertical centre line, with the p side on the left
and the n side on the right. From the bottom up it holds the bias channel, the
ring decoupling capacitor flanked by the neutralization capacitors, the four
gate buses, the common-source row with its two drain bands, and the two
common-gate levels. The bias straps, the feed resistors and the gate
capacitors stand in a column at each end.

The AB and C segments of both sides share one common-source row of 266
fingers: 260 active fingers, two dummy fingers at each end and two at the
centre, with every dummy gate tied to VSS. The fingers come in pairs around a
shared drain, placed at even offsets from the centre. Each segment takes
mirrored pairs of offsets, and a segment with an odd number of pairs (C has
43 on each side) also takes one triple, +1, +2 and -3 on one side and the
mirror image on the other. The centroid of every segment of both sides
therefore lies on the centre line, so a linear gradient moves AB and C, and p
and n, alike. The script checks every centroid and stops if one is off.

The gates of each pair are bridged in poly under the row and dropped to four
buses on Metal2 and Metal3. The sources are joined under a VSS sheet on Metal3
and Metal4 over the row, and a substrate tie runs along the top of the row.
The drains rise on Metal2 to two bands on Metal3 and Metal4, s1_p below and
s1_n above.

Above the row stand CG1 and CG2 of each side, 50 and 48 fingers of 10 um.
CG1 sits on the substrate with its body at VSS, because its drain stays under
3.6 V, and a p-tap along the top of the device, joined to VSS through the
substrate, keeps the latch-up spacing. CG2 sits in its own isolated well,
drawn with the kit's isolbox and its ring of contacts, which measures 45.44
by 17.68 um outside. A p-tap along the top of CG2 ties its well to its end source
strips, so the body is on the source. Each source sheet reaches down to the
band or bus below it, and the drains rise to a bus above the device (s2, then
out). The bands and buses are 6 um wide on Metal3 and doubled on Metal4,
because the drain and source paths carry peaks of 50 mA. The left CG1 reaches
s1_p across the s1_n band on narrow Metal4 fingers, and that half of the s1_n
band stays on Metal3 alone, which keeps the coupling between the two drain
bands near 63 fF.

The four neutralization capacitors sit symmetrically about the centre line.
The two on the left share a bottom plate that rises on Metal5 to s1_p, the two
on the right share one on s1_n, and each top plate rises on TopMetal1 to the
gate bus of the opposite side. Each gate line of the stack leaves its well on
Metal2 towards the end column, where the feed resistor hangs from it and the
gate capacitor beside the well lands its top plate on it. CG2's capacitor
hangs from the top of the column and returns to the VDD strap. CG1's capacitor
is placed low enough that the VSS sheet, carried out on Metal3, reaches its
bottom plate, and the script stops if either capacitor misses its gate line.
The feed resistors of CG2 sit in an nwell tapped to VDD, those of CG1 over the
substrate.

The ring, gb1, gb2 and VDD run as nested Metal4 straps up both ends and join
in the channel under the cell, so no strap crosses another. The straps stand
beyond the wells and beyond the common-source row, whichever reaches further,
because the row's VSS sheet and drain bands are on Metal4 as well. With the
present sizes the row is the wider, so the gate lines and the ring taps of the
wells cross a gap of about 20 um to reach them. Cdb1 stands at the left end,
Cdb2 at the right end and Cdr at the bottom centre.

Ports
-----

Every port and every inner node of the stack is labelled on metal in the top
cell.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Place
   * - ab_p, c_p, c_n, ab_n
     - Metal3
     - gate buses under the row, at their left end
   * - s1_p, s1_n
     - Metal3
     - drain bands over the row, s1_p at the left end of the lower band, s1_n at the right end of the upper band
   * - s2_p, s2_n, out_p, out_n
     - Metal3
     - buses over the CG1 and CG2 wells, at their inner end
   * - gb1, gb2, ring, VDD
     - Metal4
     - channel under the cell, at its left end
   * - VSS
     - Metal4
     - sheet over the common-source row, at the centre
   * - g1_p, g1_n, g2_p, g2_n
     - Metal2
     - gate lines where they leave the wells

Isolated wells
--------------

The isolboxes of CG2 are not devices of this cell. Sign-off can neither
compare nor extract the kit's isolbox inside a drawn cell, so the isolboxes
sit one level up, in pa_top and in the stage, loop and model benches, on the
ports s2 and ring, and must be given the drawn outer size. The script draws a
common-gate device in an isolated well when its schematic body is its source,
and on the substrate when its body is VSS. The drawn wells stay
in the layout, and Magic extracts each one as its own p-well joined to its
source through the tie, inside a ring that is a net through its contacts. The
well junctions are therefore simulated from the level above and not compared
by LVS.

LVS catches a missing nBuLay, which shorts a source to the substrate, but not a
ring whose contacts miss its NWell. Such a ring shows only as a floating node
whose name ends in ``_dw``, tied to ground through ``Rfloat`` in the extracted
netlist. ``make extract`` writes ``build/extracted/pa_output.spice`` and runs
``scripts/check_wells.py`` on it, which fails on such a node. In a scratch copy
with the contacts taken off one ring, LVS still matched and the check failed
on the well node. Magic also leaves the body of each rppd resistor as a
floating node, which the check lists as a note.

Building and checking
---------------------

``make gds`` writes ``build/gds/pa_output.gds``, and ``make check`` builds it
before the sign-off. While you work on the layout, run the drawn checks and the
planted fault alone::

   make gds
   make extract
   signoff run signoff/pa_output.toml --only drc,lvs,pex,faults

The planted layout fault (``tests/faults/layout_swapped_gates.patch``) wires
the AB and C pairs of the n side to each other's gate bus, and LVS reports the
swapped widths.

The script stops with a message when a change breaks its floor plan. The AB
and C segments need one finger width and one length, because they share a row,
every finger count must be even, so that both ends of a device are sources,
and the two sides must have the same counts.

Results
-------

.. list-table:: ``signoff run signoff/pa_output.toml --only drc,lvs,pex,faults`` on commit ffc0671
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit's KLayout deck
     - no violation (density and antenna rules not run)
   * - LVS, Magic and netgen
     - 23 devices and 15 ports match
   * - area
     - 43040 um2 (295.3 by 145.8 um)
   * - wiring capacitance
     - 1744 fF
   * - planted layout fault
     - caught by LVS

The table below gives the extracted capacitance that each net sees, summed
over all its coupling capacitors, from ``signoff extract`` on the same commit.

.. list-table:: Extracted wiring capacitance by net, fF
   :header-rows: 1

   * - Net
     - p side
     - n side
   * - s1
     - 374
     - 384
   * - s2
     - 311
     - 311
   * - out
     - 146
     - 146
   * - ab
     - 74
     - 82
   * - c
     - 118
     - 124
   * - g1
     - 93
     - 92
   * - g2
     - 90
     - 90

VSS sees 672 fF, ring 135 fF, VDD 97 fF, gb1 72 fF and gb2 72 fF. The stage
row (stage_op1db) waits for the stage bench, which simulates the extracted
netlist.
