Drawn core
==========

The core (both stacks, their gate, coupling and feedback passives, and the bias
block with its trim) is drawn by one Magic Tcl script, layout/core.tcl, from the
kit's device generators, with every wire placed explicitly. `make layout` runs
it in batch, writes build/layout/core.gds and the merged extraction that the
benches simulate, and `make layout-png` draws doc/core_layout.png from the GDS.
Nothing built is committed. The pre-driver and the divider stay schematics with
their estimated wire loads.

.. image:: core_layout.png
   :width: 100%

Floorplan
---------

The core is 862 x 406 um (0.350 mm2, as signoff's lvs check reports it). The
stacks sit in the middle with their outputs at the top. Each arm's Cc (5 x 5
units) and Cfb (4 x 4 units) arrays lie to its own side, arm p on the left and
arm n mirrored on the right, so the two arms see the same wiring. The bias cell
sits below the n arm with its stack-facing pins on its west edge, which leaves
the lower left of the bounding box empty. Grouping those pins near the top of
that edge would let the cell sit closer to the stacks.

Supplies and outputs carry the 40 mA on metal4 and metal5. The current
densities were sized by hand and no tool has checked them.

Matching
--------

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
--------------

The kit's MIM generator draws units of at most 30 x 30 um, so Cc and Cfb are
arrays of 30 um units, written in the schematic with m. Each bottom plate faces
the node that tolerates its parasitic to the substrate: Cc's faces the
pre-driver output (about 90 ohm), Cfb's faces the M1 gate, and C2 and C3 have
theirs on VSS.

Extraction
----------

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

Magic names the resistors with the kit's per-width models
(res_high_po_0p35 and so on). In the kit's combined models these give the same
resistance as the generic res_high_po of the same width and length (checked at
tt for every size in the core), and signoff's LVS holds their lengths to the
schematic's within 1 %.

Deep n-well junction
--------------------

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
------------

tests/faults/m3_no_deepwell.patch draws one M3 half without its deep n-well, so
its p-well joins the substrate and its source is shorted to VSS. The core
configuration's lvs check catches it.
