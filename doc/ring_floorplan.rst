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
its segment's column. The follower is 12 rows of 120 fingers (75 by 132 um)
inside its own isolated p-well of 80 by 140 um, and the rail decap (60
fingers of 10 by 5 um, about 56 by 66 um) lies between the follower and the
stage rows. The follower's drain filter (170 NMOS capacitor fingers of 10 by
10 um in a 17 by 10 array, about 190 by 115 um, and a 40 by 31 um rppd
resistor) is placed on the far side of the follower. vring is a wide rail across the follower, the decap and the
stage rows, and its wire capacitance is negligible beside the decap.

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

2. Wire loads
=============

Every ring-internal net carries its route length times 0.21 fF/um, the rule
given at the top of the ring netlist. The ring nodes run along their bank's
row and drop to the next stage's gates. The output node also returns over
two rows to the first stage, while its route to the level shifter is a
top-level wire. Local nets inside a gate, a stage or a bank segment are
given 5 um. Port nets (vint, vp, vring, the band bits) are loaded at the top
level.

The route lengths and loads are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 40 15 15

   * - Net
     - Route
     - Length (um)
     - Load (fF)
   * - n1, n2
     - along the bank row, then one row down to the next stage
     - 100
     - 21.0
   * - out
     - along the third bank row, then two rows back to stage 1
     - 120
     - 25.2
   * - t1
     - decoder to segment 1 column, over three rows
     - 130
     - 27.3
   * - t2
     - as t1, segment 2
     - 122
     - 25.6
   * - t3
     - as t1, segment 3
     - 113
     - 23.7
   * - t4
     - as t1, segment 4
     - 103
     - 21.6
   * - t5
     - as t1, segment 5
     - 94
     - 19.7
   * - t6
     - as t1, segment 6
     - 83
     - 17.4
   * - t7
     - as t1, segment 7
     - 72
     - 15.1
   * - vfol
     - filter resistor to the follower's drain fingers
     - 40
     - 8.4
   * - foot, plate1 to plate7, decoder and gate nets
     - local
     - 5
     - 1.05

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
