Drawn blocks and the assembled IP
=================================

Every block of the driver is drawn by its own Magic Tcl script from the kit's
device generators, with every wire placed explicitly: layout/core.tcl draws the
stacks and their arm passives and places the bias cell of layout/core_bias.tcl,
layout/predriver.tcl draws the pre-driver and layout/divider.tcl the divider.
layout/pinstack.tcl places the three blocks as their scripts built them, wires
them and puts the IP's pins on its edge. The rectangles, via stacks and
generator placements that the scripts share are in layout/common.tcl. `make
layout` runs each script in batch and writes build/layout/CELL.gds, the merged
extraction that the benches simulate and the IP's LEF (layout/lef.tcl), and
`make layout-png` draws the pictures below from the GDS. Nothing built is
committed.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (mm2)
     - Budget (mm2)
     - Wiring capacitance (pF)
     - Devices matched by LVS
   * - IP (pinstack)
     - 1375 x 520
     - 0.715
     - 1.0
     - 30.3
     - 116
   * - core
     - 864.3 x 452.1
     - 0.391
     - 0.35
     - 15.6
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
     - 9.90
     - 45

Sizes and areas are as signoff's lvs check reports them, and the wiring
capacitance is its pex figure, from the run of `make signoff` of 2026-12-21 07:02 UTC. Each
block has a configuration of its own (signoff/core.toml,
signoff/predriver.toml, signoff/divider.toml) with DRC, LVS and a row on the
block alone. signoff/pinstack.toml runs every row of the whole driver on the
three extractions, joined by the ideal top level, and signoff/ip.toml runs DRC,
LVS, the LEF check and the rows that the wiring between the blocks could break
on the assembled IP, extracted flat. The core's bounding box grew from 0.350 to
0.391 mm2 when the IP was assembled, because its bias cell moved down into the
lower right corner to leave the middle of its lower edge to the pre-driver, and
its outputs were brought up to its top edge. The pre-driver sits inside that
bounding box, so the IP's area is the figure that counts.

The assembled IP
----------------

.. image:: pinstack_layout.png
   :width: 100%

Floorplan and pins
~~~~~~~~~~~~~~~~~~

The core sits in the middle with its outputs on the top edge. Its Cc arrays
take their inputs on their bottom edges, so the pre-driver sits under the
stacks on the core's axis, with its two outputs on its top edge facing them.
The divider and its decap sit on the left, and the bias cell fills the core's
lower right corner, so the reference, trim and enable pins leave on the right
edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Width (um)
   * - OUTP, OUTN
     - top, 126 um apart
     - metal5
     - 6
   * - INP, INN
     - bottom, 196 um apart, under the pre-driver's inputs
     - metal4
     - 4
   * - IREF, TRIM3 to TRIM0
     - right, on the bias cell's east pins
     - metal4
     - 1
   * - EN
     - right, 23 um above TRIM3
     - metal4
     - 1
   * - VSS
     - left and right, the inner rail of each side
     - metal5
     - 15
   * - VDD
     - left and right, the outer rail of each side
     - metal5
     - 15

The two rails of each side run the IP's full height. The inner vss rails are
joined by a metal5 strap along the bottom edge and the outer vdd rails by a
second strap below it, so either side can supply the IP. The inputs, the
reference and the trim pins cross under the rails and straps on metal4. The
LEF abstract (build/layout/pinstack.lef, written by Magic from the drawn cell)
gives every pin on its metal and hides the rest of the cell under
obstructions, and signoff's LEF check holds it to the layout.

Wiring between the blocks
~~~~~~~~~~~~~~~~~~~~~~~~~

The pre-driver's outputs reach the core's inputs as a mirrored pair on
metal5, 4 um wide. Each rises 13 um from the pre-driver's top edge, runs
346 um along the channel between the pre-driver and the core, and rises
39 um into the middle of its Cc input strip, which is metal4 and metal5 along
the Cc array's bottom edge. The Cc arrays are 700 um apart, centre to centre,
so the pair cannot be shorter without moving them, but it stays away from the
outputs, which leave on the opposite edge, and both runs are exact mirror
images. In the IP's extraction drivep carries 2681 fF and driven 2695 fF,
against 2638 and 2645 fF for the same nets in the pre-driver's and the core's
own extractions, so the pair adds 43 and 50 fF.

The enable sequencer's two outputs for the pre-driver, the tail enable (ent)
and the stack-off signal (ensb), leave the core on metal4 at the edge of its
sequencer area, level with the pre-driver's ports on its right edge, so the IP
joins each pair with a 2 um bridge. EN enters on metal4 at the right edge and
reaches the core's en port under both rails.

vg3 and vg2 leave the divider on metal5 at its top edge, through breaks in
its vss strip, and run along the IP's top edge to the core's gate-bias lines,
vg2 dropping to metal4 to pass under vg3. vcm leaves the divider's tap bar on
metal4 under its vss column, runs down the gap beside the core and under the
core's left half into the pre-driver's left edge. vbn leaves the bias
cell's east edge and runs under the bias cell and the pre-driver on metal3 to
the pre-driver's left edge. vcm and vbn enter the pre-driver on metal5 over
its vdd bus, as inside the block.

Current density
~~~~~~~~~~~~~~~

The limits are those of the SKY130 technology LEF that the kit ships with its
high-density standard cells (the layer sections' DCCURRENTDENSITY and
ACCURRENTDENSITY entries, at a junction temperature of 90 C): 6.8 mA per um of
width on metal3 and metal4 and 10.17 mA per um on metal5 for the average
current, 14.9 and 22.34 mA per um for the RMS current, and 0.48 mA for each
via3 cut and 2.49 mA for each via4 cut. The currents are the supply bench's
idle currents (benches/supply.sp in signoff/ip.toml, signoff sim at the four
corners, 2026-12-21 07:08 UTC): the VDD pins carry at most 24.3 mA, the outputs
40.4 mA together (20.5 mA each, 0.4 mA of it in the termination through the
choke's 1 ohm), and the VSS pins at most 64.5 mA. At compression the
output stage draws about 5 mA more. The via counts are read from the GDS.

.. list-table::
   :header-rows: 1

   * - Path
     - Current (mA)
     - Drawn
     - Limit (mA)
   * - VSS rail, one side taking all
     - 64.5
     - metal5, 15 um
     - 153
   * - VDD rail, one side taking all
     - 24.3
     - metal5, 15 um
     - 153
   * - vss strap along the bottom
     - 64.5
     - metal5, 10 um
     - 102
   * - vdd strap along the bottom
     - 24.3
     - metal5, 12 um
     - 122
   * - core's vss bus, stacks to either rail
     - 40.4
     - metal3 and metal4, 6 um each
     - 81.6
   * - core's vss bus where the bias drops cross it
     - 40.4
     - metal3, 12 um
     - 81.6
   * - core's vss bus into the right rail
     - 40.4
     - 504 via3 and 27 via4 cuts
     - 67 (via4)
   * - core's vss bus into the divider's vss column
     - 40.4
     - metal3, 12 um; 1044 via3 and 63 via4 cuts
     - 81.6 (metal3)
   * - pre-driver vss to the strap
     - 22.5
     - metal5, 16 um
     - 163
   * - pre-driver vdd feed
     - 22.5
     - metal5, 7 um; metal4 under the vss rail, 7 um; 24 via4 cuts at each change
     - 48 (metal4)
   * - core's vdd track to the bias cell
     - under 2
     - metal3, 2 um
     - 13.6
   * - OUTP, OUTN, each
     - 20.5
     - metal5 and metal4, 6 um; 18 via4 cuts at each change
     - 40.8 (metal4)

Each vss row assumes that the whole current leaves by one side, although
both sides share it. The outputs are the tightest case: each arm's 20.5 mA
(about 23 mA at compression) is half of what its 6 um of metal4 under the
gate-bias lines may carry, and its RMS current at compression (about 27 mA) is
a fifth of metal4's RMS limit. The first output risers had one 3 x 3 array of
via4 cuts at each change of layer, 22 mA, which the hand check above found;
they now have 18 cuts.

Core
----

.. image:: core_layout.png
   :width: 100%

Floorplan
~~~~~~~~~

The stacks sit in the middle with their outputs at the top. Each arm's Cc
(5 x 5 units) and Cfb (4 x 4 units) arrays lie to its own side, arm p on the
left and arm n mirrored on the right, so the two arms see the same wiring. The
Cc arrays take their inputs (the bottom plates) along their bottom edges,
toward the pre-driver, and their top plates along their top edges, where a
metal4 riser in the gap between the Cfb and Cc arrays brings g1 up from the
Cfb's bottom edge. The outputs rise from their buses up the middle of the core
to its top edge, on metal5 and on metal4 under the gate-bias lines.

Turning the Cc arrays and bringing the outputs up cost 0.4 % of the upper band
edge at tt (2.939 to 2.927 GHz, signoff sim of the ac bench on the three
extracted blocks). The first output risers ran over Rf and its feedback node
and put 5 fF across Rf, which alone took 2 % off the edge (2.872 GHz), so the
risers were moved to the middle.

The bias cell sits in the lower right corner under the n arm's Cc, its east
pins on the core's right edge. Its west pins face a channel beside the
pre-driver: each bias net drops from the replica on metal4 to its own metal3
track under the vss bus, runs along it to the channel, and goes down on metal4
to its pin, so metal4 only crosses metal3. The vdd track runs on to the core's
right edge, where the IP's vdd rail joins it.

The vss bus under the arrays is metal3 and metal4, 6 um each, out to both of
the core's edges, where the IP's vss rails take the stacks' current.

Enable mode
~~~~~~~~~~~

The enable sequencer (layout/core_enable.tcl) is a cell of its own, 71 x 161 um,
placed upside down between the pre-driver and the bias cell so that its supply
straps face the core's vss bus and vdd track above it. Its three delay
resistors stand in a strip along its west side, its two MIM pairs over its 55
transistors, and its pins are on metal4 only, so the core routes over it on
metal5. Its east pins (en, ens, track, trackb, sink) cross the bias cell's drop
channel on metal3, level with the bias cell's own pins, and its west pins
(ent, ensb, hold) run up a channel beside the pre-driver. hold, ensb and vbn
run along a metal3 corridor under the pre-driver's drive pair to the Rb
bypasses and the n1 trickles.

Each Rb bypass (40/0.5 um, four fingers) sits under its arm's g1 wire beside
Rb, its drains straight up into g1. In the core's flat extraction it adds 0.2
and 0.6 fF of g1p and g1n to vss (340.35 and 340.78 fF against 340.14 and
340.20 fF before) and 4.2 fF of g1 to vb1 from its own interleaved strips, 6 to
7 fF in all against about 3.7 pF on each node. The n1 trickle switches sit at the end of
the M1 rows, and the n1 buses are extended on metal2 to them only. The bias
cell's 16 new devices share its west column with the old follower, sink and
mirror-output devices, and the two 0.6 pF hold capacitors of the mirror gates
sit over the lower rows of the PMOS mirror array.

In the pre-driver the tail's gate feed now carries vbt, and the seven devices
that switch and ramp it sit in one row above the left end of outn, more than
8 um from it and from the pair. Their ent and ensb ports are on the block's
right edge. The new wiring adds 0.06 fF to gp and 0.014 fF to each output.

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
