Design review
=============

The plan was reviewed before any circuit work by reviewers who saw only the
specification and the plan. They worked cases by hand against the SKY130 model
cards and simulated nothing. A second pass over the plan added case S1. Each
finding below was fixed in the plan without easing a limit, and names the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A diode-connected replica runs at VDS = VGS (0.65 V) while M1 sits at
       1.0 to 1.3 V. DIBL of the 0.15 um device puts 15 to 26 % more current in
       M1 at tt and up to 51 % more at ff_cold, so trim code 0 is still 7 to
       26 % high on a +2 sigma sample.
     - serious
     - The replica is a 1/16 slice of M1 under a 1/16 slice of M2 whose gate
       is on vg2, so the M1 slice sees node 1's VDS. A thick-oxide follower from
       the replica drain sets vb1.
     - iq rows at every corner and 20 mismatch samples, bias_loop row
       (loop.pm_deg)
   * - R2
     - A 5 to 10 pF feedback blocking cap opens the Rf loop at 13 to 50 MHz and
       the gain rises toward open loop there (23.7 dB at 13 MHz against
       18.5 dB at 1.2 GHz at tt), so the upper edge taken from the peak falls
       to 80 MHz.
     - serious
     - Cfb of 29 pF with Rf of 355 ohm (10 ns), and Cc of 45 pF. Band edges
       are taken 3 dB below the largest gain from 1 MHz to 20 GHz.
     - ac rows gain, f_high, f_low and flatness (gain at 1 GHz within 1 dB of
       the peak, a project row) at every corner, and the planted fault that
       draws Cfb at about 7 pF, which the flatness row catches
   * - R3
     - With Rb of 5 kohm the M1 gate settles in 50 to 500 ns, and a 300 ns
       ramp to 3.465 V couples the rising drains onto it, so VGS1 peaks near
       2.1 V.
     - serious
     - Rb under 1 kohm. The 1 GHz benches start from a converged operating
       point. A power-up bench ramps VDD over 2 us.
     - powerup rows (project), iq from a power-up transient
   * - R4
     - With 20 kohm gate bias resistors the upper gates stop following below
       17 MHz, so at 15 to 25 MHz M3 takes most of the swing and peaks at 1.80
       to 1.85 V.
     - moderate
     - Gate bias resistors of 110 kohm (gates follow down to 2.5 MHz). The
       stress bench also drives at 50 MHz.
     - stress rows, the largest over 1 GHz and 50 MHz
   * - R5
     - C2 and C3 sized from C_gs alone put 54 % of the swing on M1 at slow gm,
       and VDS1 reaches 1.66 V.
     - moderate
     - C2 and C3 from the full form of equation 3.10 of A Fully Differential,
       Wide Band, 4-Stacked RF Driver for Photonic Modulators (section 3.2),
       then set by simulation for equal thirds.
     - stress rows, and the swing shares that the stress bench prints
   * - R6
     - With bodies at VSS, VBS3 reaches -3.0 V at the swing peak, outside the
       nfet_01v8 model's range (-1.95 V).
     - moderate
     - M3 sits in its own deep n-well with its p-well on its source.
     - stress_vbs and powerup_vbs rows (project, at most 1.95 V)
   * - R7
     - A 35 mS pair can't meet the noise figure, and ngspice heats the 50 ohm
       source to the corner temperature, which flatters the figure when hot.
     - moderate (stretch row)
     - A 1000 um pre-driver pair at 11.25 mA per side (about 69 mS at tt). The
       noise figure refers the source resistors' share to 290 K.
     - nf row at every corner
   * - R8
     - tone.gain_db against the generator EMF reads 6 dB below the gain at the
       pins and fails 12 dB at every corner.
     - moderate
     - tone.gain_db is the differential load voltage over the differential pin
       voltage, as ac.gain_db.
     - function_typical and function rows
   * - R9
     - Slow ramps, long settling and the extracted core could make the p1db and
       stress transients 4 to 15 minutes each.
     - moderate
     - Short bias time constants, benches that start from the operating point,
       20-cycle amplitude steps with the last 10 read.
     - CI wall time, recorded in the README
   * - S1
     - Compression and stress were run at code 8 while the part is used at its
       trimmed code. A corner drawing 42.4 mA at code 8 meets +8.2 dBm there,
       but trimmed to 40.3 mA the class-A ceiling falls 0.44 dB and it
       compresses near +7.8 dBm.
     - serious
     - Every deck bench runs the trim search at its operating point first and
       runs at the chosen code. Code 8 is kept only for the untrimmed figure.
     - p1db_trimmed and stress_trimmed rows (project), which hold the
       current at the code each bench ran at within 5 % of 40 mA

Review of the whole driver on the schematic
-------------------------------------------

The first complete driver was then read as netlists and waveforms, run at the
crossings of the specification's ranges and with the package varied, and the
next two work items were read against the kit and signoff's rules. Cases C1 to
C9 came out of that. The fixes below were made while the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The noise figure and the gain move with the crossings, and the error
       budget stated neither. At ff, 85 C, 3.135 V with low resistors and
       capacitors the noise figure is 8.60 dB, and the gain runs from 15.96 to
       22.78 dB over the crossings.
     - moderate (stretch row; the gain row holds)
     - Block benches and `make crossings` at six crossings, written to
       doc/crossings.rst. The error budget states the gain spread and the
       noise figure there. The ff crossing is kept as a stretch row with `at`.
       A quieter pre-driver pair (1000 um at 22.5 mA, chosen with the
       behavioural model's noise split) brought every crossing under 8 dB.
     - doc/crossings.rst, the nf_ff_hot row (project, stretch)
   * - C2
     - K is unchanged by a lossless pad or bond wire, and mu sits at 1.06 to
       1.08 at every corner, so neither says anything about the package.
     - moderate
     - The fixture takes the bond wire and pad as parameters. K and mu are
       also judged with the bond wire at 0.3 and 1 nH and the pad at 100 and
       300 fF.
     - k_package and mu_package rows (project), every corner
   * - C3
     - The core's schematic held ideal capacitors (wire loads and an estimated
       140 fF p-well to deep n-well junction), which LVS refuses.
     - serious for the layout
     - Both are gone from the core's schematic. The extracted core carries its
       wiring capacitance and the junction as Magic's overlap capacitance
       between the p-well and the deep n-well (doc/layout.rst).
     - core LVS; ac and stress at tt with and without the junction
       (doc/layout.rst)
   * - C4
     - The stack is held to 1.8 V only up to compression. At ss_cold, 3.465 V
       and 50 MHz M3 reaches 1.86 V about 4 dB past it.
     - moderate (outside the specification's row)
     - The datasheet gives an absolute maximum input level from a stress
       sweep run past compression.
     - the datasheet's absolute maximum ratings, from `make absmax` at the
       four corners at 3.465 V, driven at 1 GHz and 50 MHz
   * - C5
     - The two M3 devices have their bodies on different sources, so
       interleaving them puts two isolated p-wells in one deep n-well.
     - serious
     - Each M3 is split in two halves in four deep n-wells, A B B A; M1 and M2
       are interdigitated with the replica slices at the centroid.
     - core DRC and LVS
   * - C6
     - Parking a row that the extraction misses in the pending list would
       contradict the rule that a row once met fails CI when missed.
     - serious
     - Every row met on the schematic was run on the extracted core before the
       layout went into the whole-driver configuration.
     - every row, extracted
   * - C7
     - The Rf loop of each arm was shown stable only by K and mu at the ports,
       which cannot see an oscillation of the stacked gates inside the loop.
     - serious
     - A loop bench breaks the loop between Rf and Cfb and measures it by
       Tian's method, in differential and common mode.
     - rf_loop and rf_loop_package rows (project), every corner
   * - C8
     - Extraction writes one device per finger, about 700 MOS against about
       40, and the whole run would pass 30 minutes.
     - serious
     - The project's own extraction merges parallel fingers and is given to
       signoff as the core's extracted netlist.
     - CI wall time, recorded in the README
   * - C9
     - `at` sets only temperature, supply and parameters, so most crossings
       cannot be kept as rows, and a layout fault must be rebuilt in signoff's
       copy of the project.
     - moderate
     - Crossings that a locked corner reproduces with `at` became rows; the
       rest are listed. The layout fault's entry rebuilds the layout.
     - doc/crossings.rst, the layout fault

Review of the model and the quieter pre-driver
----------------------------------------------

The behavioural model, the wider pre-driver pair and the runs behind the
datasheet were read against the plan's budgets. Nothing here eases a limit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With the stronger pre-driver, a Cfb drawn at 7 pF lifts the gain below
       60 MHz by about 2 dB but no longer pulls the upper band edge under
       1.2 GHz, so the planted Cfb fault passed every row.
     - moderate
     - A flatness row (gain at 1 GHz within 1 dB of the peak, the plan's tt
       budget) holds the gain rise that R2 describes, and the Cfb fault now
       fails it.
     - flatness row (project), every corner; the Cfb fault
   * - M2
     - The stack reaches a larger swing at compression, so the stress at ss_cold
       and 3.465 V is 1.749 V, above the plan's 1.65 V worst-corner budget,
       and 1.8 V is reached 1.7 dB past input compression at 50 MHz.
     - moderate (inside the specification's row)
     - None in the circuit. The datasheet gives the absolute maximum input
       level that `make absmax` finds.
     - stress rows; the datasheet's absolute maximum ratings
   * - M3
     - The divider's vg2 and vcm taps settle in 550 to 1100 ns after a supply
       ramp, against the plan's 100 ns for every bias, so the iq bench's
       reading at the end of its hold was not settled at ss_hot.
     - moderate
     - The untrimmed current is read in the mid-scale code's own settled step.
       The 1 GHz benches start from the operating point, which the
       p1db_start row checks.
     - iq rows; p1db_start row; block_divider in doc/crossings.rst

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The landed design was then read as netlists, layout scripts, extraction and
waveforms, CI was rerun on a clean clone, and held-out runs were made on the
extracted core. Every binding row held. D1 to D4 and D8 were fixed while the
pre-driver and divider were drawn, D9 when the IP was assembled, and D5 to D7
when the enable mode was built. D10 and D11 are stated in the README and the
datasheet with no circuit change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A pending row blamed signoff's LVS for holding resistor lengths to the
       schematic's within 1 %, which it does for every size, so nothing was
       open.
     - moderate
     - The row was removed.
     - signoff/pending
   * - D2
     - layout/core.tcl was 1,274 lines, 600 of them one procedure drawing the
       bias cell, so a change to the bias cell meant reading the stack's
       script.
     - moderate
     - The bias cell moved to layout/core_bias.tcl and the shared helpers to
       layout/common.tcl. The split core's extraction equals the earlier one
       element for element, and a run of every bench at tt on it (signoff sim,
       2026-12-21 02:28 UTC) gave every figure of the last sign-off's tt
       column.
     - core configuration (LVS); the rows at tt
   * - D3
     - The extracted core lost 40 % of the upper band edge against its
       schematic, and no record said which parasitic costs what.
     - minor
     - `make extraction-steps` runs the ac bench with each block's extraction
       added in turn, and the error budget gives the result at every corner.
     - error budget, Where the upper band edge goes
   * - D4
     - The stress margin at compression was 51 mV and the absolute maximum input
       at 50 MHz 1.7 dB past compression.
     - moderate (every row met)
     - An overdrive-safe input is later work; nothing was eased. With the three
       blocks extracted the worst stress is 1.715 V (ss_cold, 3.465 V), and
       `make absmax` reaches 1.8 V 3.8 dB past input compression at 1 GHz and
       1.6 dB past it at 50 MHz.
     - stress rows; `make absmax` and the datasheet
   * - D5
     - Pulling vb1 to VSS in standby fights the replica loop, which then sinks
       3 to 10 mA, and pulling nrep to VSS puts vg2 across the replica's M2
       slice.
     - serious
     - Standby opens the follower's drain, pulls vb1 low, switches the npd
       and nfol mirrors at their output gates, pulls the PMOS mirror's gate to
       VDD and keeps the vbn diode on. nrep is tied to vg2, and 5 uA trickles
       hold n1 of each arm and the replica's middle node, which leakage alone
       lifts to within a few tens of millivolts of vg2 (up to 1.87 V at
       3.465 V). In the run of `make signoff` of 2026-12-21 09:52 UTC the
       standby current is 0.246 to 0.381 mA and no 1.8 V device passes
       1.517 V in standby at 3.465 V.
     - rows standby_current and standby_vds, _vgs, _vdg, _vbs of
       signoff/pinstack.toml; ip_standby_current of signoff/ip.toml
   * - D6
     - The pre-driver tail's step reaches the M1 gates through Cc on both
       enable edges (VGS1 about 1.7 V falling, VDG1 about 2.6 V rising).
     - serious
     - The sequencer brings the stack up first and the tail 0.12 to 0.19 us
       later, and on EN falling ramps the tail down before the stack goes off
       0.29 to 0.48 us later. A 40 um switch across each Rb holds the M1 gates
       on the bias follower while the tail moves, the tail's gate discharges
       at a constant 15 uA, and a 0.75 mA sink keeps the follower conducting on
       EN falling. Through an EN cycle at 3.465 V no 1.8 V device passes
       1.693 V with the input idle or 1.695 V with it at 1-dB compression (run
       of 09:52). The planted fault that takes both enables straight from EN
       gives 2.046 V of VGS at ss_hot and is caught.
     - rows enable_* and enable_rf_* of signoff/pinstack.toml and ip_enable_*
       of signoff/ip.toml; fault tests/faults/enable_unordered.patch
   * - D7
     - M3's gate charge pulls g3 and n2 down about 0.6 V for about 50 ns when
       the stack turns on.
     - serious
     - The Rb bypass stays closed, and keeps most of the RF drive off the M1
       gates, until 0.31 to 0.56 us after EN rises, well after the stack's
       current is up. The stress through EN cycles at compression is read over
       the whole transition.
     - rows enable_rf_vds, _vgs, _vdg and turn_on of signoff/pinstack.toml;
       ip_enable_rf_* and ip_turn_on of signoff/ip.toml
   * - D8
     - A circuit fault that patches only a drawn block's schematic never
       reaches the extracted netlist, so the faults check fails.
     - serious (CI)
     - The tail fault now draws and writes the tail as one row of 45 fingers in
       both the script and the schematic, and its entry rebuilds the layout.
       In the sign-off run it fails the gain row at tt and ss_hot (10.47 and
       9.90 dB).
     - faults check of signoff/pinstack.toml and signoff/predriver.toml
   * - D9
     - The assembled IP's wiring would be judged by one row that cannot fail,
       and the core's inputs face its output edge.
     - moderate to serious
     - The core's Cc arrays take their inputs on their bottom edges, and the
       pre-driver sits under the stacks with its outputs facing them, the pair
       mirrored on metal5 along the channel between the two blocks.
       signoff/ip.toml runs DRC, LVS, the LEF check and, on the IP extracted
       flat, the tone gain at tt, stress at compression at tt and ss_cold, mu
       with the package varied at tt and ss_hot, and the Rf loop at tt and
       ff_cold. In the run of `make signoff` of 2026-12-21 07:02 UTC they gave
       21.57 dB, 1.7147 V, 1.0060 and 78.60 degrees, against 21.59 dB,
       1.7150 V, 1.0061 and 78.60 degrees on the blocks joined ideally in the
       same run. A planted fault crosses the
       pre-driver's outputs on their way to the core, and LVS catches it.
     - signoff/ip.toml (spec, lvs, lef and faults checks)
   * - D10
     - A code held while supply and temperature move leaves the stack current
       up to 8.4 % over 40 mA (held-out runs, IP extracted flat).
     - minor (every row met)
     - The trim procedure says to trim again after either moves.
     - Trim procedure
   * - D11
     - EN falling at ff, 85 C, 3.465 V, outside the enable rows' corners,
       briefly takes M1's VDS to 1.821 V (held-out run, IP extracted flat).
     - minor (every row met)
     - Stated in the datasheet.
     - Absolute maximum ratings; Enable and standby
