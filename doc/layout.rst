Drawn blocks
============

Every block of the driver is drawn by its own Magic Tcl script from the kit's
device generators, with every wire placed explicitly: layout/core.tcl draws the
stacks and their arm passives and places the bias cell of layout/core_bias.tcl,
layout/predriver.tcl draws the pre-driver and layout/divider.tcl the divider.
The rectangles, via stacks and generator placements that they share are in
layout/common.tcl. `make layout` runs each script in batch, writes
build/layout/BLOCK.gds and the merged extraction that the benches simulate, and
`make layout-png` draws the pictures below from the GDS. Nothing built is
committed.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (mm2)
     - Budget (mm2)
     - Wiring capacitance (pF)
     - Devices matched by LVS
   * - core
     - 862 x 406
     - 0.350
     - 0.35
     - 15.4
     - 58
   * - pre-driver
     - 316 x 172
     - 0.054
     - 0.06
     - 3.89
     - 13
   * - divider
     - 395.5 x 342
     - 0.135
     - 0.15
     - 9.88
     - 45

Sizes and areas are as signoff's lvs check reports them, and the wiring
capacitance is its pex figure, from the run of `make signoff` of 2026-12-21
03:43 UTC. Each block has a configuration of its own (signoff/core.toml,
signoff/predriver.toml, signoff/divider.toml) with DRC, LVS and a row on the
block alone, and signoff/pinstack.toml runs every row of the whole driver on the
three extractions, joined by the ideal top level.

Core
----

.. image:: core_layout.png
   :width: 100%

Floorplan
~~~~~~~~~

The core is 862 x 406 um (0.350 mm2, as signoff's lvs check reports it). The
stacks sit in the middle with their outputs at the top. Each arm's Cc (5 x 5
units) and Cfb (4 x 4 units) arrays lie to its own side, arm p on the left and
arm n mirrored on the right, so the two arms see the same wiring. The bias cell
sits below the n arm with its stack-facing pins on its west edge, which leaves
the lower left of the bounding box empty. Grouping those pins near the top of
that edge would let the cell sit closer to the stacks.

Supplies and outputs carry the 40 mA on metal4 and metal5. The current
densities were sized by hand and no tool has checked them.

The core's inputs leave on the top strips of its Cc arrays, the edge that faces
the outputs, and its bias pins sit on the bias cell's west edge.

Matching
~~~~~~~~

M1 and M2 of both arms are drawn as 12 units of 8 fingers per arm in an
A B B A order along their rows, with the replica slices (6 fingers each) at the
centre of the rows, so the replica sees the same gradients as the devices it
copies.

M3 of each arm has its p-well on its own source, so the two M3 cannot share a
well. Each is split in two halves of 48 fingers, each half in its own deep
n-well, placed A B B A. The cost of that is:

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
   * - Four deep n-wells of 34.7 x 11.39 um
     - 1581
   * - The same with their n-well rings
     - 1731
   * - The whole M3 row with its three 6.3 um gaps (158.5 x 12.19 um)
     - 1932

The PMOS mirror is an array of 5 x 21 units of 40/4 um, one finger each. Its 55
active units (8 reference, 32 base, 1, 2, 4 and 8 trim) fill the middle three
rows, each group point-symmetric about the centre unit (trim bit 0), and the
outer ring and the two ends of the middle row are dummies with gate, source and
drain on VDD.

MIM capacitors
~~~~~~~~~~~~~~

The kit's MIM generator draws units of at most 30 x 30 um, so Cc and Cfb are
arrays of 30 um units, written in the schematic with m. Each bottom plate faces
the node that tolerates its parasitic to the substrate: Cc's faces the
pre-driver output (about 90 ohm), Cfb's faces the M1 gate, and C2 and C3 have
theirs on VSS.

Extraction
~~~~~~~~~~

The extraction is capacitance only and flat. signoff's pex check finds
15.4 pF of wiring capacitance. Magic writes one device per finger, about 870
MOS in all, and the whole-driver benches run about ten times slower on that.
layout/merge_fingers.py therefore joins the fingers that share their gate, body
and diffusion nets into one device of the summed width with nf, as the
schematic writes it, and keeps every capacitor. signoff checks that this
netlist matches the schematic. When the merge was chosen, the core's own stress
bench gave the same peak voltages on it as on Magic's netlist of single
fingers, within 1 mV at tt, ss_cold and ff_cold, in 1 min 49 s for the four
corners against about 13.5 min for each corner.

The merged devices are written with nf and not with m on purpose. In ngspice
every copy made with m shares one mismatch draw, so 96 fingers written as m=96
get the offset of a single 5 um finger. Twelve fixed-seed draws of one 480 um
device at tt gave a current spread of 0.43 % as w=480 nf=96, 0.52 % as 96
separate fingers and 4.46 % as m=96.

signoff's LVS holds the resistor lengths and widths to the schematic's within
1 %, like every other size.

Deep n-well junction
~~~~~~~~~~~~~~~~~~~~

Each M3 half's p-well forms a junction with its deep n-well, which is tied to
VDD. The schematic used to carry it as an estimated 140 fF capacitor, which LVS
refuses, so the schematic now has none and the extraction carries it. Magic's
extraction rules give p-well over deep n-well an overlap capacitance of
0.12 fF/um2, with no perimeter term and no bias dependence, between the M3
source net and VDD. That is about 38 fF for each half and 76 fF for each arm,
where the extracted core has 76 fF (n2p) and 73 fF (n2n) to VDD with the wiring
included. The kit's p-well to deep n-well diode gives 108 fF for each half at
the 1.1 V of reverse bias in operation (84 fF of area and 24 fF of sidewall),
so the extracted rows carry about a third of the physical junction.

Its effect was shown by ac and stress runs at tt (signoff sim on the extracted
core, with the two n2 to VDD capacitors left out, as extracted, and set to the
kit diode's 217 fF for each arm):

.. list-table::
   :header-rows: 1

   * - Junction at n2
     - Gain at 1 GHz (dB)
     - Upper band edge (GHz)
     - Peak VDS at compression, 3.465 V (V)
   * - none
     - 18.69
     - 3.428
     - 1.5840
   * - as extracted
     - 18.71
     - 3.415
     - 1.5839
   * - the kit diode's value
     - 18.74
     - 3.375
     - 1.5838

The junction lowers the upper band edge by at most 53 MHz and moves the peak
stress by less than 1 mV, so the rows do not depend on how it is represented.

Layout fault
~~~~~~~~~~~~

tests/faults/m3_no_deepwell.patch draws one M3 half without its deep n-well, so
its p-well joins the substrate and its source is shorted to VSS. The core
configuration's lvs check catches it.

Pre-driver
----------

.. image:: predriver_layout.png
   :width: 60%

The pre-driver is mirrored about its vertical axis, the p side on the left.
From the bottom up it holds the input termination with its centre cap, the vss
bus, the tail, the pair, the output lines, the loads and the vdd bus, with a
2 x 4 array of input coupling units on each side. inp, inn and vss are on the
bottom edge, outp, outn and vdd on the top edge, where the two outputs leave
side by side toward the core, and vcm and vbn enter on the left edge.

The pair is one row of 200 fingers, 100 for each device, in groups of half a
device each, placed A B B A about a tail strip on the axis, so both devices
share one centroid and one tail node. Each end of the row has a two-finger dummy in its own guard ring
with every terminal on vss, which LVS drops. A dummy inside the pair's
diffusion would share the tail strip, and Magic would then put the tail's whole
junction area on it (see the failure notes). The tail lies under the pair in
five rows of 90 fingers. Each 120 ohm load is eight 5.73 um units, and the 16
units of both loads alternate p and n in one row, so a gradient along the row
moves both loads alike.

Each input coupling cap is eight 30 um MIM units (14.6 pF). It forms a divider
with the pair's input capacitance, which Miller multiplies, so a larger cap puts
more of the signal on the gates while the pair's own noise stays. At the slow,
hot, low-resistance crossing the noise figure on the schematics went from
7.90 dB with five units to 7.59 dB with eight and 7.49 dB with ten, while the
worst input reflection up to 1.2 GHz at tt went from -10.4 dB to -9.7 dB with
ten. Eight units is the compromise. The bottom plates face the pair's gates,
about 170 fF a side to the substrate. vcm and vbn are kept off the coupling
caps, where they would load the inputs through the top plates. The centre cap
is five units (9.1 pF).

The pre-driver's own configuration holds its gain from the input pins into the
core's input at 1 GHz, loaded by the core, to at least -2 dB. The stack gives at
least 14.0 dB from its input to the load at every corner and crossing run so
far, so that keeps the whole gain above 12 dB. The drawn block gives 5.98 dB at
tt, 5.80 dB at ss_hot, 7.71 dB at ss_cold and 5.48 dB at ff_cold.

Divider
-------

.. image:: divider_layout.png
   :width: 60%

The string is 40 equal units of res_high_po (5.73 um wide, 4 um long,
299 ohm each), so each tap is a ratio of unit counts: vg3 at 37/40 (0.925 of
VDD), vg2 at 24/40 (0.600) and vcm at 23/40 (0.575). Each unit has its own
heads, so the schematic writes the units one by one, as they are drawn. The
units form one row with a shorted dummy at each end, and the three units above
vg3 and the sixteen above vg2 each have their centroid within half a unit of
the row's centre, so a linear gradient leaves both ratios alone. Each segment's
units are chained through alternate heads, so one metal3 track a side carries a
segment's links.

The tap caps are 16 units each (29.1 pF) above the string, and the 100 pF decap
is 55 units below it, with the 52 units of the 2.5 ohm damping resistor in a
row under the decap. vdd and vss are wide metal5 rails.

The divider's own configuration holds vg3/VDD within 0.920 to 0.930 and
vg2/VDD within 0.595 to 0.605 at every corner and over 20 fixed-seed mismatch
samples at tt. A ratio error of 0.005 moves a tap by 17 mV at 3.465 V, a third
of the stress margin at ss_cold when the string was drawn (51 mV). The corners
leave the ratios exact, because every unit moves alike and the taps carry no DC,
and mismatch moves them by at most 0.0008.

Merged extraction
-----------------

Every block is extracted flat and capacitance only, and layout/merge_fingers.py
joins the fingers that share their gate, body and diffusion nets into one
device, as described for the core. Magic names the poly resistors by the kit's
per-width wrappers (res_high_po_5p73 and so on), whose m ngspice ignores unless
some generic poly resistor in the same deck carries an m. The merge therefore
writes them as the generic res_high_po with the wrapper's width, which is what
the wrapper instantiates and what the schematics write.
