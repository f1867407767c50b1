.. ==============================================================================
.. ring_floorplan.rst    Floorplan and wire loads of the regulated ring
.. ==============================================================================

========================
Regulated ring floorplan
========================

1. Placement
============

The ring is placed as three rows, one for each stage, at a pitch of 20 um.
Each row holds the starved stage (14 by 16 um) on the left and its band bank
to the right. The bank's seven MIM plates stand in a row of 66 um, segment 1
nearest the stage, with their NMOS switches in a 4 um strip under the plates.
The thermometer decoder (16 by 20 um) sits at the right-hand end of the
bank rows, so every thermometer line runs vertically over the three banks at
its segment's column. The level shifter is placed against the top edge of the
stage rows, above stage 3.

The follower is 12 rows of 120 fingers (75 by 132 um) inside its own isolated
p-well of 80 by 140 um. Each row holds two devices of 60 fingers, because the
kit's PCell draws at most 100 fingers. The rail decap (60 fingers of 10 by
5 um, about 56 by 66 um) lies between the follower and the stage rows. The
follower's drain filter is placed on the far side of the follower. It holds
two NMOS capacitors of 85 fingers of 10 by 10 um in a 17 by 10 array (about
190 by 115 um) and a 40 by 31 um rppd resistor. vring is a wide rail across
the follower, the decap and the stage rows, and its wire capacitance is
negligible beside the decap.

The placement is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Part
     - Size (um)
     - Position
   * - drain filter capacitor and resistor
     - 190 x 115
     - left edge
   * - follower in isolated p-well
     - 80 x 140
     - beside the drain filter
   * - rail decap
     - 56 x 66
     - between follower and stage rows
   * - stages 1 to 3
     - 14 x 16 each
     - rows at y = 0, 20, 40, left end of the core
   * - band banks 1 to 3
     - 66 x 18 each
     - beside their stages, x = 16 to 82
   * - decoder
     - 16 x 20
     - x = 84, beside the bank rows
   * - level shifter
     - 14 x 10
     - above stage 3, y = 60

2. Wire loads
=============

2.1 Routing
-----------

The ring nodes run in Metal2 along their bank's row and drop to the next
stage's gates. The output node also returns over two rows to the first stage
and branches up to the level shifter. Every MIM top plate is reached from
TopMetal1, so each ring node climbs from Metal1 to TopMetal1 once at each of
its seven plates and lands on the plate's own TopMetal1. The thermometer lines
run in Metal3 over the three banks, so each ring node crosses t1 to t7 once.
The MIM bottom plates are Metal5, each reached from its switch's drain by a
stack from Metal1 to Metal4.

The foot node is a Metal2 strap over the source fingers of the pull-down
(11 fingers of 4.91 um) and the drain fingers of the starving device (8 of
5.5 um), joined by Metal1 finger straps. Each finger strap faces a strap of
another net across every gate, and that sidewall is counted on the foot. The
pull-up's drain straps face its source straps on vring across its 15 gates,
and that sidewall is counted on the stage output. Local nets inside a gate or
the decoder are given 5 um of Metal2. Port nets (vint, vp, vring, the band
bits) are loaded at the top level, where ring_out also carries the level
shifter's input pin.

2.2 Capacitance per feature
---------------------------

Every value is the nominal one of the kit's Magic extraction rules (IHP
SG13G2 Magic technology file, extract section, style ngspice, nominal
variant). Pads are drawn at the minimum size of the same file's drc section:
Metal1 0.3 um square (M1.d), Metal2 to Metal4 0.38 um square (M2.d to M4.d),
Metal5 0.62 um square around TopVia1 (TV1.a, TV1.c), and TopMetal1 at its
minimum width of 1.64 um (TM1.a), run 2.5 um from the stack to the plate to
clear the bottom plate's 0.6 um margin (MIM.c) and the TopVia1 spacing to the
MIM contacts (1.17 um). Each pad is charged its area and perimeter
capacitance to substrate, which ignores the shielding by the pads below it
and so errs high. The following table lists the features.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Feature
     - Rule values used
     - Load
   * - Metal2 route, 0.4 um wide over Metal1, neighbours 1 um away
     - Metal2 to Metal1 area 67.2 aF/um2, fringe 49.5 aF/um an edge,
       sidewall 40.98 aF/um / (spacing - 0.033 um) a side
     - 0.21 fF/um
   * - via stack Metal1 to TopMetal1 with its pads
     - Metal1 51 aF, Metal2 56 aF, Metal3 49 aF, Metal4 46 aF, Metal5 71 aF,
       TopMetal1 333 aF (area 5.65 aF/um2, perimeter 37.4 aF/um)
     - 0.60 fF each
   * - via stack Metal1 to Metal4 under a bottom plate
     - the first four pads above
     - 0.20 fF each
   * - Metal3 thermometer line, 0.2 um, crossing a Metal2 ring node
     - Metal3 to Metal2 area 67.2 aF/um2, fringe 49.5 and 36.9 aF/um
     - 0.06 fF each
   * - TopMetal1 landing on a MIM top plate, to its bottom plate
     - TopMetal1 edge to Metal5 65.9 aF/um
     - 0.066 fF/um of edge
   * - Metal5 bottom plate, MIM side plus 1.2 um, to substrate
     - area 7.14 aF/um2, perimeter 27.5 aF/um
     - 1.26 to 2.11 fF
   * - Metal1 finger strap, 0.16 um at 0.47 um pitch (l = 0.13 um)
     - sidewall 28.7 aF/um / (spacing - 0.057 um), one side
     - 0.114 fF/um
   * - Metal1 finger strap, 0.16 um at 0.60 um pitch (l = 0.26 um)
     - as above
     - 0.075 fF/um

The cap_cmim model carries the MIM's own area and edge capacitance and leaves
both plates' parasitics to extraction (IHP SG13G2 ngspice models, capacitor
library), so the landing and the bottom plate are added here without double
counting. The landing's coupling goes from the ring node to the segment's
bottom plate, so it adds to a segment that is switched in and lies in series
with the open switch otherwise.

2.3 Loads
---------

The ring netlist states these values once as a rule at its head and sums
them for each net. The loads are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 50 24

   * - Net
     - Contents
     - Load (fF)
   * - n1, n2
     - 100 um Metal2, 7 stacks to TopMetal1, 7 crossings
     - 25.6
   * - out
     - 150 um Metal2 (120 um in the ring, 30 um to the level shifter),
       7 stacks to TopMetal1, 7 crossings
     - 36.1
   * - stage output (each stage)
     - pull-up drain straps, 15 gaps of 5 um
     - 8.6
   * - foot (each stage)
     - 11 um Metal2 strap, pull-down straps (11 gaps of 4.91 um),
       starving device straps (8 gaps of 5.5 um)
     - 11.8
   * - plate1 to plate7 (each bank)
     - 5 um Metal2, one stack to Metal4, the Metal5 bottom plate
     - 2.51 to 3.36
   * - ring node to plate1 to plate7
     - TopMetal1 landing, 4 times the MIM side
     - 1.70 to 2.62
   * - t1 to t7
     - 130, 122, 113, 103, 94, 83 and 72 um, 3 crossings each
     - 27.5 to 15.3
   * - vfol
     - 40 um from the filter resistor to the follower's drain fingers
     - 8.4
   * - decoder and gate nets
     - local
     - 1.05

Against the Metal2-only loads, each ring node gains 4.6 fF of via stacks and
crossings, 8.6 fF of drain straps and 14.9 fF of landing coupling to the
bottom plates, and the output node another 6.3 fF to the level shifter. The
foot rises from 1.05 fF to 11.8 fF.

3. Isolated follower well
=========================

The follower's p-well is tied to vring, and its nBuLay with the n-well ring
is tied to vint. The schematic models the well with the kit's isolbox device
(80 by 140 um), which holds the p-well to nBuLay junction between vring and
vint and the nBuLay to substrate junction between vint and vss. vint stays
above vring by the follower's Vgs at every code, so both junctions are
reverse biased. The nBuLay must not go to vdd, because the p-well junction
(about 10 pF) would then couple supply ripple into the rail.

The follower's drain junction faces vring once the well is isolated. The
drain is therefore fed from vdd through about 200 ohm of rppd with a 200 pF
NMOS capacitor, a pole near 4 MHz. The drop across the resistor is about
0.1 V at 500 MHz and does not reduce vring, which is set by the gate. At the
fastest codes on fast, hot corners the drop pushes the follower toward
triode, which keeps the ring below the frequency the output path can pass.

Because the sign-off's device comparison carries no isolbox, layout/well.py
traces the drawn well's nets with KLayout's extractor, from the n-well ring
and nBuLay through the ring's contacts and metal to the top cell's labels,
and fails unless the n-ring and nBuLay are on vint alone and the p-well is on
vring alone. On the drawn ring it reports the n-ring and nBuLay on vint and
the p-well on vring. The kit's KLayout LVS deck, run by hand on the same GDS,
extracts the isolbox with its p-well on vring and its substrate terminal on
vss, but puts its nBuLay terminal (I) on a net that holds nothing but the
nBuLay. The deck connects nBuLay to no other layer, and it removes the
isolbox's recognition layer (99/31) from its n-tap diffusion, so the ring's
contacts reach neither the n-well ring nor the nBuLay. A copy of the deck with
both connections added extracts the terminal on vint, while the whole ring's
comparison still fails in both decks on the bank capacitors and stage
devices, which was not pursued.

4. Drawn ring
=============

The ring is drawn by layout/ring.py from the kit's PCells (``make layout``),
and ``signoff/ring.toml`` signs it off by the kit's DRC deck, LVS against
spice/ring.sp and a capacitance extraction. It covers 77331 um2 (502 by 154 um), and the
extraction holds 5345 fF of wiring capacitance. The drawing departs from
sections 1 and 2 as follows.

- Each bank's top plates are joined by one TopMetal1 bar on the MIMs' own
  TopMetal1, so a ring node climbs from Metal2 to TopMetal1 once a row,
  between its stage and its bank, instead of once at each plate. Nothing
  runs in Metal2 along the bank, and the nodes no longer cross the
  thermometer lines.
- The banks are 68.4 um long instead of 66 um, because adjacent MIMs stand
  1.8 um apart (both bottom plates' margins and their spacing).
- The switches are turned on their sides, one under each plate, and each
  bottom plate reaches down to its switch's drain by a stack from Metal1 to
  Metal5.
- The thermometer lines are Metal3 over the three banks, as planned, fed
  from a Metal4 bus of seven lines under the first row.
- The decoder is one row of 14 gates, about 29 by 5.3 um beside the first
  row, with its own nets in seven Metal3 tracks under it.
- The drain filter capacitors are drawn as ten devices of 17 fingers and the
  rail decap as six of 10 fingers, which LVS joins back to the schematic's
  devices.
- The level shifter is not part of the ring's netlist and is not drawn.

The extraction's wiring on the ring nodes is lower than the estimate of
section 2.3, because the single TopMetal1 join replaces seven stacks and
landings a node. The following table compares the two (extraction of the
drawn ring at nominal capacitance, ``signoff extract``).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Net
     - Extracted (fF)
     - Section 2.3 (fF)
   * - n1, n2
     - 37.0, 37.1
     - 49.1
   * - out
     - 38.7
     - 59.6, with 30 um to the level shifter
   * - foot, stages 1 to 3
     - 11.4, 11.6, 11.6
     - 11.8
   * - plate1 to plate7
     - 3.5 to 6.2
     - 4.2 to 6.0, with the landing
   * - t1 to t7
     - 15.1 to 26.7
     - 15.3 to 27.5
   * - vfol
     - 4030
     - 8.4

Of n1's 37 fF, 17.2 fF belongs to the stage output (8.3 fF of pull-up drain
straps facing vring, 5.9 fF of pull-down straps facing the foot), 11.1 fF to
the TopMetal1 join (5.6 fF of it where the top plates overhang their bottom
plates' margins) and 8.7 fF to the Metal3 riser and the next stage's input,
which includes about 4 fF of coupling to the other ring nodes. The vfol
figure is the follower's and filter's drain wiring, about 2 % of the 200 pF
filter.

The simulated netlist of the loop (``make ring-netlist``) is the extraction
with its identical fingers joined as one instance of the kit's device with m
set to their count (100 instances for 1866 fingers), which the model
multiplies exactly, and with the follower well's isolbox joined from
the schematic's ring_well, because neither the extraction nor the sign-off's
device comparison carries an isolbox.
