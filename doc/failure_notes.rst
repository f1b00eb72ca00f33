Design failure notes
====================

Each note says what failed, in which run, why, and what was changed. The runs
were scratch simulations while the blocks were designed, unless a note names a
bench.

Deep n-well diode stops the transient
-------------------------------------

The first stack arm modelled the p-well to deep n-well junction of M3 with the
kit's ``sky130_fd_pr__model__parasitic__diode_pw2dn``. Every transient of the
arm, and a lone reverse-biased instance of the diode, stopped at about 2 ps
with "Timestep too small", and the model warns that IKR is too small. We
replaced the diode by an estimated 140 fF capacitor (800 um2 and 150 um of edge
at the kit's junction capacitance) from the M3 source to VDD. The drawn core's
extraction must take its place.

Gate caps split the swing unevenly
----------------------------------

The first gate caps (C2 of 0.8 pF, C3 of 0.2 pF) put 31 % of the swing on M1,
46 % on M2 and 23 % on M3 at 3.465 V and 0.72 V of output swing per arm. C3 is
the sensitive one, because a larger C3 lowers the impedance at M3's source. C2
of 0.58 pF and C3 of 0.29 pF give 33, 34 and 33 % in the stress bench at tt.
vg3 was raised from 0.895 to 0.92 of VDD so that M3 also gets its third of the
DC drop.

Gain short of the plan
----------------------

With a 200 ohm feedback resistor and the 41.5 mS pre-driver the whole driver
had 13.6 dB of gain at tt, 1.6 dB above the limit before any corner. The gain is
close to the pre-driver's transconductance times the stack's closed-loop
transimpedance, so Rf went to 355 ohm (17.5 dB at tt). The upper band edge fell
from 8.6 to 5.8 GHz and compression rose by 2.5 dB, because less of the output
current is lost in Rf.

Lower band edge near the limit
------------------------------

With a 29 pF interstage cap the lower band edge sat at 35 to 37 MHz at tt, set
by the cap against the pre-driver load and the closed-loop input resistance at
the M1 gate. Cc went to 45 pF, which brings it to 15 to 28 MHz over the corners.

Replica loop overstressed at power-up
-------------------------------------

In the first bias block the slices of M1 and M2 reached 3.16 V of VDS, 2.46 V
of VDG and 1.86 V of VGS while VDD ramped to 3.465 V in 2 us at ff and -40 C.
vg2 lags the supply through the divider, but the mirror already drove the
replica drain and vb1 to the rail. Four parts fix it: a cascode gated by vg2 in
the mirror's feed keeps the replica current off until vg2 is above about 1 V,
one PMOS clamp holds the replica drain within a threshold of vg2, a second one
bypasses the M2 slice past about 1.5 V, and 1 pF on the slices' middle node
stops the clamp's gate-to-well coupling from lifting it. The powerup bench now
reads at most 1.58 V of VDS (ss_cold) in the whole signoff run.

Noise figure over the stretch line
----------------------------------

With a 440 um pre-driver pair (41.5 mS per side) the noise figure was 8.14 dB
at ss_hot, against the 8 dB stretch line. The pair's width was held down to
keep the input match below -10 dB up to 3 GHz. We widened it to 600 um, which
gives 7.59 dB at ss_hot and 6.92 dB at tt. The differential input match is now
-14.9 dB at 1 GHz, -13.7 dB at 1.2 GHz and -7.6 dB at 3 GHz.

Source resistor temperature in .noise
-------------------------------------

Setting ``temp=16.85`` on the bench's 50 ohm source resistors made ngspice 45
compute their noise at 317 K. A sweep of the instance temperature showed a
noise temperature of 300.15 K plus the value given, whatever the circuit
temperature. The noise bench therefore leaves the source resistors at the
circuit temperature and the measurement refers their share of the output noise
to 290 K before the noise figure is taken.

Repeated last time point
------------------------

ngspice writes the last point of a transient twice, which the first version of
the data reader refused as time that does not increase. The reader now keeps
the later row of a repeated time point and still refuses time that goes back.

M1 over 1.8 V in the core alone
-------------------------------

The core's own stress bench drives the core through the pre-driver's 92 ohm
output resistance from a linear source. Without the pre-driver's compression in
front of it, the core reaches its own 1-dB point about 2 dB higher than the
whole driver does, and at ff_cold and 50 MHz M1 then peaked at 1.806 V of VDS.
M1 also has the largest DC drop of the stack at ff_cold (1.25 V), because fast
cold devices need the least VGS under vg2. We lowered vg2 from 0.6245 to 0.610
of VDD, which moves about 50 mV of DC drop from M1 to M2. The core alone then
peaks at 1.757 V (ff_cold, M1) and 1.743 V (ss_cold, M3) on the schematic, and
every whole-driver row still holds at the four corners.

Noise figure at the hot, low-resistance crossings
-------------------------------------------------

The crossings run gave 8.60 dB at ff, 85 C, 3.135 V and 8.87 dB at ss, 85 C,
3.135 V, both with low resistors and capacitors, against the 8 dB stretch line.
A breakdown of the .noise contributions at the slow crossing puts about a third
of the output noise in the pre-driver pair, a quarter in the on-chip 50 ohm
terminations, which low resistors make noisier, and most of the rest in the
pre-driver loads, M1 and Rf. A trial with a 20 mA tail and 150 ohm loads
lowered the two figures by only 0.25 to 0.3 dB (8.55 and 8.32 dB) for 16 mW
more, so it was not kept. The terminations set a floor of about 3.5 dB at
85 C on their own.

The behavioural model then split the figure at ss with low resistors and
capacitors into the pre-driver's own noise (5.9 times the 290 K source's
share at the output), the core and load (1.0 times) and the source, so the
pair had to get quieter. Runs of the model bench at that crossing with other
pair sizes gave 8.41 dB for a 900 um pair at 15 mA, 8.20 dB for 1200 um, and
7.88, 7.93 and 7.92 dB for 1200 um at 20 mA, 900 um at 25.5 mA and 1000 um at
22.5 mA. The last was kept, because at ss_hot it leaves the pair more headroom
than 25.5 mA through the loads, and it loses less input match than a 1200 um
pair (-10.5 dB differential at 1.2 GHz against -9.4 dB, in the pre-driver's
own S-parameters at that crossing). The crossings
run of 23:29 UTC then gave 7.90, 7.70 and 7.14 dB at the three hot crossings,
with no other row missed. The pair costs 25 mW more, and the lower pair output
resistance (R_D with the pair's r_o, 74 ohm against 92 ohm at tt) moves the
lower band edge up by about a third, to 37.0 MHz at ff_cold in the run of
00:23 UTC. The core's own stress bench now drives the core through 74 ohm.

Antiphase injection in the Rf-loop bench
----------------------------------------

The first run of the Rf-loop bench at tt showed a differential loop gain of
arm n that never reached 1. The differential runs inject -1 V and -1 A into
arm n, and Tian's formula assumes a unit injection, so arm n's records came out
with the wrong sign. The bench now divides each arm's records by its own
injection before the formula, and a test with a known loop gain injected in
antiphase covers it.

Rf loop crossing near the bottom of the sweep
---------------------------------------------

The Rf loop is AC coupled through Cfb and Cc, so its gain is band-pass and
crosses unity twice. The lower crossing lies at 3 to 4 MHz, close to the 1 MHz
start of the first sweep. The sweep now starts at 100 kHz, and the measurement
refuses a loop that is already above unity at the bottom of the sweep instead
of reading a margin there.

Bias cell taps and wells
------------------------

The first draw of the bias cell had n-taps only between the rows of the PMOS
mirror array, which left the middle of each 40 um finger more than 15 um from a
tap, and put the trim bits' thick-oxide n-wells closer than their 2 um spacing.
Four tap columns, mirrored about the array's centre, and one n-well under each
bit's three PMOS fixed both, at 4.8 um of extra width.

Resistors lost in the written GDS
---------------------------------

LVS first saw the poly resistors as generic poly resistors. A GDS written in
the Magic session that generated the resistors, or after its full DRC had left
another output style active, lacks the resistor's implant layer (RPM). The core
script now saves its cells and writes the GDS from a fresh Magic.

Substrate capacitance on an M3 source
-------------------------------------

The first merged extraction failed the core's stress row, 1.90 V at ss_cold,
where the same layout extracted finger by finger passed. Extracting the
hierarchy had put about 5 pF of substrate capacitance on n2n, the source and
well of arm n's M3, in place of VSS, which pushed 41 to 47 % of the swing onto
M3. The core is now flattened before extraction, and the merged netlist gives
the same peaks as the finger-by-finger one within 1 mV.

Merged fingers and mismatch
---------------------------

Magic's own parallel merge writes M=96 beside junction areas that are already
summed, which ngspice multiplies again, so the project merges the fingers
itself. Its first version wrote each merged device as one finger with m. The
whole run on that netlist gave an untrimmed current spread of 4.7 to 7.0 % (one
sigma) against 2.4 to 3.6 % on the schematic, and one sample needed the last
trim code. In ngspice every copy made with m shares one mismatch draw, so the
96 fingers of M1 got the offset of a single finger. The merged devices are now
written with their summed width and nf, like the schematic, and the untrimmed
error is back to at most 10.1 %.

Cfb fault after the core was drawn
----------------------------------

The planted fault that built Cfb at 5 pF patched only the schematic. Once the
core was simulated from its layout, the patch no longer applied to the split
schematic, and a schematic change alone would only have broken the match with
the layout. The slip is now planted in both views, Cfb drawn and written as 4
units (about 7 pF), and the layout is rebuilt in signoff's copy. A 3-unit
array did not connect with the script's wiring, which places the Rf tap at the
top edge of a 4-unit-high array.

M1 and M3 near 1.8 V at the crossings of the drawn core
-------------------------------------------------------

On the extracted core the swing shares move with temperature more than on the
schematic: at ss_cold M3 takes about 40 % of the swing, at ff and 85 C M1 takes
about 39 %. The crossings run put the core alone at 1.798 V (M1, ff with low
resistors and capacitors, 85 C, at 3.465 V) and 1.772 V (M3, ss_cold), 2 mV
from the limit. Raising vg3 from 0.920 to 0.925 of VDD and lowering vg2 from
0.610 to 0.600 moves DC drop from M1 and M3 onto M2, which is the least
stressed of the three. The core alone then peaks at 1.765 V (M1, ff at 85 C),
1.753 V (M3, ss_cold) and 1.692 V (M2, tt).

Model's upper band edge at ff_cold
----------------------------------

The first fit of the core's two-port had no path from drain to gate other than
Rf and Cfb. It reproduced the gain at 1 GHz within 0.15 dB at every corner, but
its reverse transfer was 7 to 11 % off between 3 and 5 GHz, and its upper band
edge came out 8.2 % above the transistors' at ff_cold. Composing the blocks'
simulated Y-parameters directly, without the fit, matched the whole driver's
band edge within 0.01 %, so the blocks themselves were sound. A capacitance
across the feedback path (the drawn Rf and its wiring, 6 to 12 fF) halved the
fit's error, and the band edge then agreed within 3.5 %.

Tail fault after the pre-driver change
--------------------------------------

The planted pre-driver fault, a tail written with a dropped digit, was first
made against the 1530 um tail. The 2250 um tail no longer matched its context,
so the patch was made again against the new line, and the figures it quotes
were taken again from the model bench on the patched copy at tt.

Untrimmed current read before the divider settled
-------------------------------------------------

The iq bench read the mid-scale current in the last 200 ns of the hold, 1 us
after the 2 us supply ramp. The divider's vg2 and vcm taps settle to 1 % in 550
to 1100 ns after the ramp (block_divider in doc/crossings.rst), with a time
constant near 450 ns, so at ss_hot the current was still rising by about 1 %
per 100 ns there. The whole run of 23:51 UTC read 11.34 % at ss_hot sample 6
from that window, while the same part's code-8 step later in the sweep read
about 2.5 % less error. The bench now takes the untrimmed current from the
mid-scale code's own step of the sweep, and prints the hold's reading as
iq_powerup_ma. A trial with the pre-driver's gate bias resistors at 8 kohm in
place of 20 kohm did not shorten the settling, so the divider is the slow
node, and the design was left as it is.

Stack stress after the pre-driver change
----------------------------------------

The quieter, stronger pre-driver compresses later, so the stack is driven to a
larger swing at the 1-dB point (op1db 14.69 dBm against 13.95 dBm at ss_cold).
The stress row at ss_cold and 3.465 V rose from 1.653 V to 1.749 V (M3 at
50 MHz), which is inside the specification's 1.8 V but above the plan's
1.65 V budget for the worst corner. For the same reason `make absmax` found
1.8 V 1.67 dB past input compression at ss_cold and 50 MHz, against 3.71 dB
before. Raising vg3 would move about 35 mV of M3's drop onto M2, which already
leads at tt and ss_hot, so it was not tried. The datasheet states the lower
absolute maximum input.

Untrimmed current spread
------------------------

The untrimmed current at code 8 misses the 5 % stretch line at every corner,
8.85 % at worst on the extracted core (ss_hot, sample 6, run of 00:23 UTC),
while the trim brings every part within 1.22 %. Three trials were run on the
schematic core, each with the iq bench over 20 mismatch samples at the four
corners, against the unchanged schematic at 7.74, 9.60, 10.07 and 8.29 % (tt,
ss_hot, ss_cold, ff_cold):

1. The NMOS mirror output 2.7 % wider, to centre code 8 between the corners:
   7.17, 7.22, 7.43 and 10.51 %. The centres moved, the spread did not.
2. Replica slices at 1/8 of M1 and M2 in place of 1/16, with the PMOS base
   and the trim units doubled to keep the ratio: 6.73, 8.70, 9.12 and 6.75 %,
   and the bias loop margin fell from about 80 to 72 degrees.
3. Trial 2 with the NMOS mirror, the follower sink and the pre-driver tail at
   L = 2 um: 6.82, 12.03, 9.19 and 5.81 %. The longer devices shift the ratio
   at ss_hot by several percent, so every sample there fell outside.

Sample 10 was the worst part at every corner in all four runs, so its offset
sits in a device that none of the trials touched, and halving the replica's
mismatch bought about 1 %. None was kept. The trim exists to take up this
spread, and the untrimmed figure stays reported.


Pre-driver centre cap open
--------------------------

The centre AC-ground cap of the pre-driver was first drawn as one row of five
30 um units, and LVS found five open capacitors. In a single row the MIM
generator takes neither plate out to the cell's edge, and the plate stubs had
been drawn only up to that edge. They now reach into each unit.

Pre-driver substrate left untied
--------------------------------

LVS reported the pre-driver's substrate as an untied net, because no guard ring
touched the vss metal. The tail's bottom guard ring is now joined to the vss bus
by metal1 tabs.

False tail capacitance from a dummy finger
------------------------------------------

The first pair row had its dummy fingers inside the pair's diffusion with their
gates on vss. LVS drops only dummies whose drain, gate and source are on one
net, so it refused them. With the dummy gates moved to the tail net LVS passed,
but Magic then put the tail's whole junction area (625 um2) on that one dummy,
which the merged extraction turned into about 1 pF of false capacitance on the
tail. The dummies are now separate two-finger devices with every terminal on
vss, outside the pair's diffusion.

Vias missing from the written GDS
---------------------------------

Via1 areas inset on both sides came out 0.16 um wide. Magic's own extraction
joined the metals through them, but no via cut reached the GDS, so signoff's
LVS found the pre-driver's dummy strips open. Every via area is now at least the
0.26 um of one cut.

Spacing at the pre-driver's guard rings and MIMs
------------------------------------------------

The dummy cells first abutted the pair's guard ring, which broke the diffusion,
contact and thick-oxide implant spacings, and the vss bus ran 1.0 um from the
centre cap's bottom plate (capm.11, capm.2b_a). The rings are now 1 um apart and
the bus keeps 1.6 um from the plate.

Resistor multipliers dropped in the merged extraction
-----------------------------------------------------

With the pre-driver and divider both extracted, the whole driver's gain at tt
fell to -19 dB and the pre-driver outputs sat at 76 mV. Magic names poly
resistors by the kit's per-width wrappers (res_high_po_5p73 and so on), and the
merged netlist wrote their parallel units with m. ngspice ignored that m, so
each 120 ohm load was one 960 ohm unit and the 2.5 ohm damping resistor one
130 ohm unit. A lone deck showed it: a res_high_po_5p73 with m=8 gave one unit's
resistance, the generic res_high_po with w=5.73 and m=8 gave the eighth, and the
wrapper's m was honoured as soon as any generic poly resistor in the deck carried
an m. That is why each block passed on its own, next to the other blocks'
schematics. layout/merge_fingers.py now writes these resistors as the generic
model with the wrapper's width, as the schematic does.

Noise figure of the drawn pre-driver
------------------------------------

With the pre-driver drawn (five 30 um units, 9.1 pF, for each input coupling
cap) the crossings run gave 8.10 dB at ss, 85 C, 3.135 V and low resistors,
against the 8 dB stretch line, and the stretch row nf_ff_hot fell to 7.90 dB.
Scratch runs of the noise bench on the schematics at that crossing showed the
coupling cap to be the lever: it forms a divider with the pair's
Miller-multiplied input capacitance. Five, six, eight and ten units gave 7.90,
7.76, 7.59 and 7.49 dB, while a tail of 25 mA gave 7.82 dB, 30 mA 7.72 dB,
and gate bias resistors of 50 or 100 kohm changed nothing. The caps are now
eight units (14.6 pF) a side, drawn as 2 x 4 arrays, which costs about 0.6 dB
of input match and 11,000 um2. On the three extracted blocks the crossing now
gives 7.78 dB and nf_ff_hot 7.58 dB.

g1 shorted to the feedback node in the turned Cc arrays
-------------------------------------------------------

To face the pre-driver, the Cc arrays were turned so that their bottom plates
(the arm input) join along the lower edge and their top plates (g1) along the
upper edge, with a metal4 riser between the Cfb and Cc arrays bringing g1 up.
The core's LVS then found g1 and the feedback node as one net (layout/core.tcl
alone, signoff/core.toml with lvs only). The riser started on the Cfb array's
last column strip, and the Cfb's top-plate strip, which is the feedback node,
runs to the very edge of the array at its top. The riser now starts 0.4 um
beyond the array's edge, and the g1 wire along the bottom reaches it there.

vdd shorted to vss in the first assembly
----------------------------------------

The first flat extraction of the assembled IP reported its vdd and vss ports
shorted. Extracting with one group of the top-level wiring left out at a time
pointed at the divider's vss column, which was drawn with its x and y
coordinates out of order, so one metal5 rectangle crossed the vdd strap along
the bottom. The rectangle is now written as x1 y1 x2 y2.

The divider's taps under its own vss strip
------------------------------------------

The first vg2 and vg3 routes rose on metal5 from the divider's tap bar over its
tap caps, and met the divider's metal5 vss strip along its top edge. vcm can
leave the bar under the divider's vss column on metal4, but vg2 and vg3 cannot
pass the tap caps on metal4, whose top plates are there. layout/divider.tcl now
brings vg3 and vg2 up to its top edge on metal5 itself, through breaks in the
vss strip, and the IP routes them on from there.

Saving the IP rewrote the blocks' cells
---------------------------------------

Saving the assembled IP with the blocks' own save procedure (``writeall``) tried
to write every block's cells again, through paths that no longer held from the
IP's folder, and wrote an empty GDS. layout/pinstack.tcl saves only its own top
cell, and a fresh Magic writes the GDS from the saved cells, as for the blocks.

Too few vias where the supply and output paths change layer
-----------------------------------------------------------

The paths were checked against the kit's current-density limits by hand, with
the via counts read from the GDS, and two changes of layer were short of cuts.
The pre-driver's 22.5 mA drops from metal5 to metal4 to pass under the right
vss rail, and the first drop was one column of four via4 cuts, 10 mA at the
kit's 2.49 mA a cut; it is now six columns (24 cuts, 60 mA). Each output's
20.5 mA (about 23 mA at compression) changes layer twice to pass under the
gate-bias lines, and each change was a 3 x 3 array, 22 mA; each is now 18 cuts
(45 mA).

Output risers over Rf took 2 % of the band
------------------------------------------

The first output risers climbed on metal5 straight over each arm's Rf and the
metal4 column of its feedback node, to reach the core's top edge beside the
arms. The ac bench on the three extracted blocks then gave 2.872 GHz at tt
against 2.939 GHz before the IP was assembled. The core's extraction put 5.2 fF
between each output and its feedback node, against 0.3 fF before, and the same
run with only those capacitors taken out of the netlist gave 2.930 GHz. The
capacitance across Rf lifts the feedback at high frequency. The risers now
climb from the middle of the output buses, clear of Rf, and pass under the
gate-bias lines on metal4, which gives 2.927 GHz.

Tail step through Cc on EN falling
----------------------------------

The first enable circuit switched the pre-driver tail's gate to vss through
20 kohm and held the stack on for 0.25 us after it. At tt the output common
mode rose 1.35 V in about 70 ns, most of it while the gate was still above
threshold, and Cc pushed g1 up 0.4 V. The output-stage current reached 166 mA,
the drains fell to 2.34 V, and the replica loop pulled nrep down to 0.1 V,
which put 1.90 V across the replica's M2 slice (scratch EN-cycle transient on
the schematic). Closing an 8 um switch across Rb alone did not help, because
the bias follower can only sink the 0.4 mA of its own sink. The tail's gate
now discharges at a constant 15 uA, the Rb bypass is 40 um wide, and a 0.75 mA
sink on vb1 is switched in from EN falling until the stack goes off. The
current now peaks at about 50 mA on EN falling.

Pre-driver tail charge drawn from vbn
-------------------------------------

On EN rising the tail's 7 pF gate charges from vbn, and through 12 kohm it drew
up to 100 uA, as much as IREF. vbn dipped, the npd and nfol mirrors followed
it, and the replica loop pulled nrep down to 0.47 V. The mirrors' output gates
now sit behind transmission gates with 0.6 pF hold capacitors, which open while
the tail's gate charges and close again before the Rb bypass opens. With vbn
out of the stack's path the tail's resistor could drop to 2 kohm, which brought
the turn-on at ss_hot from 0.86 to 0.64 us on the schematic.

Inner nodes floating up in standby
----------------------------------

With the stack off and no current, n1 settles where M1's and M2's leakages
balance, within a few tens of millivolts of vg2. An operating point with EN low
at 3.465 V put n1 at 1.77 to 1.87 V and nstack at 1.76 to 1.94 V over the four
corners, past 1.8 V across M1 and the replica's M1 slice. A 1 uA trickle took
n1 down to 1.42 to 1.59 V. Each arm and the replica now have a 5 uA trickle
from a vbn mirror, switched in by the standby signal, and nrep is tied to vg2.

Replica charge after a fast stack turn-off
------------------------------------------

With a 12 um vb1 pull-down the stack turned off in about 50 ns, but the PMOS
mirror kept delivering current into nrep while its 20 pF gate drifted up
through its diode, after the replica was off (about 16 pC by hand). nrep reached the
clamp's 3.05 V and clamp 2 lifted nstack to 2.2 V, over 1.8 V across the
replica's M1 slice. A 4 um PMOS now pulls the mirror's gate to VDD with the
stack.

Supply held up after EN falls
-----------------------------

Turn-off first took 1.05 us at ss_hot and 3.465 V, because the supply current
stayed near 0.4 mA for half a microsecond after the stack was off. The
sequencer's RC nodes fall slowly through mid-supply after EN falls and held the
inverters after them in their crowbar region. The node of the tail-settled delay
is now reset by a switch as soon as the tail enable falls, and the first
inverters after both RC nodes are 4 um long.

Power-up with EN tied high
--------------------------

With EN following VDD, the sequencer enabled the stack from the start of the
ramp, but below about 2 V the mirrors' NMOS pass switches could not carry vbn.
The pre-driver's outputs, with its tail still off, rose with VDD and carried
the M1 gates up through Cc and the closed Rb bypass, to 2.23 V of VGS on M1 at
ss_hot (powerup bench). A supply detector (an NMOS diode and a PMOS threshold,
about 2 V) now keeps the IP in standby until VDD has passed it, and the pass
switches are transmission gates. The power-up peak is back to 1.64 V.
