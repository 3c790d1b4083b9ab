====================
Badsel design notes
====================

Each failure met while designing is kept here with its cause and its fix.
Sections 1 to 7 hold figures from ``signoff sim signoff/badsel.toml BENCH
--corner CORNER`` on the schematic netlists of the first cut. They were run
on working copies while the first cut was sized and recorded in commits
7ec1ecc and d02eab8, and those working copies were not kept. Later sections
name their netlist, command and commit, or say that a run was not kept.

1. Pi bit with too much shunt capacitance
=========================================

The first 22.5-degree bit used 28 µm shunt switches and gave a 23.6-degree
step with 17 dB return loss at tt. The node already holds the series
switch's junction (26 fF) and the wire loads, so little switched
capacitance is needed to reach the 47 fF of the π. The shunt switches were
cut to 16 µm, which keeps ω²L(Coff + Cj) near 0.2 and gives 22.3 degrees
and 23 dB.

2. Wider series switch raised the reference loss
================================================

Widening the series switch of the 22.5-degree bit from 100 to 140 µm raised
its reference-state loss from 0.74 to 0.83 dB. The larger junction left
room for only 8.6 µm of shunt switch, whose 73-ohm on-resistance in series
with the end spiral loads both ports. The 100 µm series switch was kept.

3. Gate time constant too long
==============================

With gate resistors sized from the sheet resistance alone, τ came out at
1.71 ns at tt, because rhigh's contact resistance adds to each short
resistor. At ss_cold (rhigh wcs, −40 C) that would leave little of the 10 ns
settling limit. Every gate resistor was shortened to 0.74 of its length,
giving 1.25 to 1.31 ns at tt and 1.75 to 1.79 ns at ss_cold.

4. Every state gave the same noise figure
=========================================

The noise bench first printed 5.076 dB for all 16 states. After each
analysis the deck selected the plot noise1, which always held state 0. A
single-frequency .noise run makes only the spectrum plot and leaves it
current, so the deck now writes the current plot. The states now range from
3.7 to 5.5 dB at tt and 85 C.

5. T bits move with the junction corner
=======================================

At ss_hot the 180-degree step is 185.4 degrees and at ff_cold 174.6, and
the 90-degree step 92.4 and 86.8 (bench bits). The cascade RMS phase error
is 8.48 degrees at ss_hot and 9.56 at ff_cold against 8. The nodes of the T
sections are almost wholly junction capacitance, which moves +11 % at
ss_hot and −10 % at ff_cold, and the shunt branch factor of about 1.65
magnifies it.

Three attempts are recorded, each on the 180-degree bit alone (bits bench
conditions, tt, ss_hot and ff_cold).

===  ================================================  =====================
#    Change                                            180-degree step at
                                                       ss_hot / ff_cold
===  ================================================  =====================
1    first cut, spirals tuned at tt                    +5.4° / −5.4°
2    spirals and widths tuned on the three corners     +5.4° / −5.4°
     together                                          (no move)
3    series switches from 160/200 to 400/500 µm,       +8.5/−6.7° to
     spirals retuned at tt                             +6.0/−4.4°, with
                                                       return loss down to
                                                       8 dB at the widest
===  ================================================  =====================

Wider series switches put more of the step into the arms, whose
off-capacitance moves against the junctions, but they load the ports and
spoil the match long before the spread is halved. Neither spirals nor widths
reach the ±2.1-degree allocation in this topology. The row stays on the
pending list. What is left to try is a node capacitance split between
junction and overlap, and the 180-degree bit built from two cascaded
90-degree sections.

6. Outside wire loads carry the 180-degree step
===============================================

Removing the spiral leads of bit_180 in a copy moved its step by −8.4
degrees and the cascade RMS phase error at tt from 4.64 to 10.12 degrees.
The leads were therefore kept apart from the wiring inside the cores, and
only the latter will be dropped when a core is extracted.

7. Planted fault masked by the corners
======================================

The fault that draws a shunt switch of core_180 with half its fingers moves
the RMS phase error at tt from 4.64 to 12.84 degrees. signoff could not
count it as caught while rms_phase_error failed at ss_hot and ff_cold
without it. With the inner-node T the row passes at every corner, and the
fault, now drawn in the schematic and the layout alike, is caught (section
11).

8. Inner-node T on the schematic
================================

The first-cut topology was changed instead of its sizes (error budget,
section 3). Each shunt switch moved to the inner node, with its spiral from
the source to vss, and the switches went to 10 µm fingers. A scratch tuner
sized widths and spirals on tt, ss_hot and ff_cold together, and the
project's own benches then gave the figures below (commit 867ef70,
schematic).

=========================  ====================  ====================
Figure                     First cut             Inner-node T
=========================  ====================  ====================
180-degree step, ss_hot    185.39°               181.11°
180-degree step, ff_cold   174.61°               178.94°
90-degree step, ss_hot     92.42°                90.24°
90-degree step, ff_cold    86.76°                89.65°
RMS phase error, worst     9.56° (ff_cold)       4.31° (ff_cold)
Return loss, worst         12.7 dB (ss_hot)      12.3 dB (ss_hot)
=========================  ====================  ====================

The 180-degree bit alone stayed at 17.8 dB return loss at every corner.
Its delay state sits 18 dB down with a steady +85-degree angle over the
band, and no set of spirals moved it, so it was accepted against the
cascade row.

9. Extraction moved every step
==============================

Drawn and extracted with the schematic's sizes and spirals, the steps came
out far from their targets (``signoff sim signoff/core_NN.toml bit --corner
tt`` on the first drawing, a working copy recorded in commit cac38ac).

=====  ==========  ==========
Bit    Schematic   Extracted
=====  ==========  ==========
22.5   22.6°       25.6°
45     45.0°       54.4°
90     90.1°       127.3°
180    180.1°      314.1° (return loss 2.9 dB)
=====  ==========  ==========

Two effects add. The extracted netlist holds one device per finger, and the
kit's model gives each single-finger device the fringe capacitance of a
whole device, so Coff per micrometre rises from 0.13 to 0.23 fF and Cg from
1.09 to 1.48 fF (``signoff sim signoff/badsel.toml switches_180 --corner
tt``, with and without ``--schematic``, same working copy). The Metal1 over the source
and drain fingers of the generated switches adds 0.164 fF per micrometre
between the terminals, 41 fF across a 250 µm switch. The schematic's wire
estimate of 2 to 3 fF a node had neither. The two together roughly doubled
the bridging capacitance of every switch, which pushed the 180-degree bit's
middle arm near its parallel resonance.

The fix was made in two steps. The π cores draw their contacts over 70 %
of each finger, which cut the coupling of core_45 from 31.5 to 23.4 fF,
and only their spirals were retuned (22.5-degree bit 0.1965 to 0.176 nH
arm, 3.68 to 3.8 nH ends; 45-degree bit 0.360 to 0.28 nH, 1.86 to
2.0 nH). Their return loss alone fell to 17.3 and 14.4 dB at ss_hot,
which the cascade row can carry. The T cores were resized on a scratch
model of the extracted core (per-finger devices plus 0.164 fF/µm between
drain and source), redrawn and extracted, and their spirals were retuned on
the extracted netlist. The changes are listed below.

==========  ===========================  ===========================
Item        Before extraction            After
==========  ===========================  ===========================
core_90     M1, M2 250 µm, M3 190 µm     M1, M2 210 µm, M3 120 µm
bit_90      arms 0.475, shunt 0.435,     arms 0.416, shunt 0.564,
            ports 3.15 nH                ports 2.46 nH
core_180    M1, M2, M3 200 µm,           M1, M3 140 µm, M2 120 µm,
            M4, M5 220 µm                M4, M5 150 µm
bit_180     arms 0.625, middle 0.959,    arms 0.468, middle 0.832,
            shunts 0.565, ports 2.38 nH  shunts 0.703, ports 3.18 nH
==========  ===========================  ===========================

On the extracted cores the 180-degree step then lies between 179.76 and
180.18 degrees at the four corners and the cascade RMS phase error between
4.04 and 4.26 degrees (error budget, sections 4 and 7, from .ci/run on
d48bf8e). The reference
loss of the 180-degree bit at tt is 2.07 dB extracted, against 1.86 dB on
the schematic before the cores were drawn.

Every figure of this section came from the standard card read finger by
finger, which gives each extracted finger a whole device's fringe. That
reading is an artefact (section 14), and the sizes of this section were
replaced once the switches moved to the RF card (section 16). The figures
are kept as the record of that step.

10. Layout slips met while drawing
==================================

The problems below were met while writing the core scripts. Each was found
by DRC, LVS or the bit bench, and each fix is in the scripts.

* A Tcl procedure named ``switch`` shadowed the built-in command that the
  kit's generators use, and ``grid`` is a Magic command. They were renamed
  ``place_switch`` and ``on_grid``.
* ``magic::gencell`` with an instance name failed under ``-dnull`` ("Box
  tool must be present"). Cells are made with ``magic::gencell_makecell``
  and placed with ``getcell``, which also gives a true mirror where
  ``sideways`` after a move did not.
* Gate contacts on one side only (``topc 0``) broke pSD.i and pSD.j at the
  inverter. Both contacts were kept and each drain routed round the upper
  gate pad, which was grown to the Metal2 minimum area.
* A gate line ending part-way along a notched strap left gaps under
  0.21 µm (M2.b). Each gate line now covers the whole strap.
* The first π draft put in, sha and shb on the outer source fingers, which
  gave core_22 an 8.7-degree step error. Orientation 270 puts the drain
  halves on those nets, as in the schematic.
* With contacts over 70 % of a finger, the generator leaves the end vias on
  via-sized Metal1 (V1.c, V1.c1). Contact-width Metal1 is painted over each
  via half.
* The control bus of core_180 started at the inverter riser, right of R1,
  which left an M2.b gap and opened R1 in LVS. It now starts at whichever
  is further left.
* Magic writes rhigh without nSD and EXTBlock, and LVS then drops the
  resistor. ``layout/rhigh_layers.py`` copies each rhigh implant onto both
  layers in the GDS.
* A Magic script that stops on an error still exits 0 and writes no GDS, so
  the Makefile checks for the file.

11. Half-finger fault on the drawn core
=======================================

Once core_180 was extracted, the half-finger patch of the schematic alone
no longer moved any figure, because the sign-off simulates the layout, and
LVS would then have reported it instead. The patch now draws M4 with 7 of
its 15 fingers in the schematic and the layout script together, so LVS
still matches, and rms_phase_error rises to 13.4 to 14.2 degrees at the
four corners (the fault run of ``signoff run signoff/badsel.toml`` in
.ci/run on af9b313, extracted cores on the standard card). On the RF-card
cores the redrawn patch reads 6.49 to 9.89 degrees (section 20).

12. Model switch fits, first two tries
======================================

The model bench fits each Verilog-A switch to the two-port that the block
bench measures for that switch alone (extracted fingers, gate resistor to
an AC ground, 13.6 GHz). Two tries failed before the model met
model_agreement.

The first split the gate capacitance measured with drain, source and body
tied (202 fF off, 308 fF on for a 210 µm switch) half to the drain and half
to the source. Taking that gate network out of the measured off-state
two-port left a negative drain-source capacitance of −2.75 fF, so the
module refused it. The gate-to-body part (11.7 fF off) does not couple
drain to source. The bench now measures the gate's capacitance to drain
and source apart from its capacitance to the body, and the module carries
both. What is left between drain and source is then −0.02 to −0.22 fF. The
off-capacitance of these switches is almost wholly the series path through
the floating gate (for example 47.7 fF of a 210 µm switch), so the module
keeps coff only as that residue and lets it take either sign.

The second used the off-state junction in both states and gave a
phase_agreement_deg of 7.58 degrees at tt (``signoff sim
signoff/badsel.toml model --corner tt`` on a working copy before commit
8f0e2cf, standard card). Neither failed fit was kept. The model's steps
came out long in every bit (22.5-degree +0.77, 45 +1.38, 90 +2.44, 180
+3.54 degrees). An on channel adds its own charge to the body, 2 to
4 fF a side (in and mid of core_90 48.3 fF off and 52.5 fF on), so the
reference states held more capacitance than the model gave them. A trial
that also matched the small susceptance of the on channel (−17 fF across a
210 µm switch) moved the agreement only from 0.118 to 0.051 degrees. The
module therefore carries an off and an on junction on each side and no on
capacitance. The agreement is then 0.10 to 0.15 degrees at the four
corners (.ci/run on af9b313).

13. Control-bus fault, first draft
==================================

The first draft of the core_90 fault left out the Metal2 strap from the
control bus to the lower end of R3, to leave that gate resistor on another
net. Extraction still joined R3 to ctl, because the resistor's lower pad
sits on the bus itself. The patch now draws the ground strap of the bypass
capacitor one via too far, down onto the bus, and ties the bus to vss in
the schematic alike. The block bench still sees every switch as before,
while the 90-degree bit stays in its delay state, and the model bench at
tt gives 90.19 degrees (``signoff sim signoff/badsel.toml model --corner
tt`` on a copy of 8f0e2cf with the patch applied).

14. Switches on the kit's RF card
=================================

The kit's sg13_lv_nmos has a standard card and an RF card
(sg13g2_lv_nmos_psp_rf, taken with rfmode = 1). The RF card was fitted on
the kit's RF device, one device of ng fingers inside one substrate ring.
Every RF switch is therefore drawn as single-finger units, each inside its
own ring, and every simulation reads each unit as one RF-card device with
ng = 1. The kit's reading of the drawn switch and sign-off's reading of the
extracted fingers are then the same. The inverters stay on the standard
card. The terms that the RF card changes, read in the kit's
sg13g2_moslv_parm.lib, and what each does to these units (ng = 1,
pre_layout = 0, 10 µm fingers) are listed below. The figures come from the
finger-width table (error budget, section 3, ``signoff sim
design/records.toml fingers --corner tt`` on b42f0c1) and, for the merged
device and the standard card, from the block bench's deck run on a trial
switch of twelve 10 µm units at tt, a scratch copy that was not kept.

=============  ===============================  ===========================================
Term           RF card                          Effect on the units
=============  ===============================  ===========================================
dwq            −10 nm + 481 nm                  The charge model sees each finger 0.47 µm
                                                wider, so Cg per micrometre grows as the
                                                finger narrows (1.53 fF/µm at 4 µm, 1.42 at
                                                10 µm).
dlq            −15 nm, +40 nm for ng under 3    A unit's gate charge comes from a channel
                                                25 nm longer than a merged device's, so
                                                120 µm of units has 171 fF of gate on
                                                against 96 fF as one ng = 12 device.
cfrw           (1e−18 + pre_layout·3.9e−17)/ng  With pre_layout = 0 the outer fringe is all
                                                but gone. Coff is 0.133 fF/µm, against
                                                0.227 fF/µm per finger on the standard card.
rshg, rgo      3 Ω/sq, 40 Ω                     Gate resistance inside each unit, a few tens
                                                of ohms next to the rhigh resistor of tens
                                                of kilohms, so no network effect.
rbulko, rwello 0.002·ng/w                       200 Ω each for one 10 µm unit. Parallel
                                                units give 0.002/W, whatever the finger.
rjunso, rjundo 5000·l/w                         65 Ω in series with each junction of a 10 µm
                                                unit.
swnqs          5                                Non-quasi-static charge with five points. It
                                                adds internal nodes to every unit and makes
                                                each transient point about four times as
                                                costly.
=============  ===============================  ===========================================

Together the junction and bulk terms make the junction the lossiest element
of the circuit. A unit has its own source and drain diffusion (0.34 µm by
the finger, the least that holds a contact), so its junction is
0.43 fF/µm a side, against 0.25 fF/µm for the shared diffusions of the
earlier multi-finger switches, and it returns through the substrate network
with a Q of 5.6 at tt and 5.0 at ss_hot. The finger width was chosen from
the table of error budget section 3. Ron, Coff, the junction and its Q barely
move between 4 and 10 µm, and 10 µm fingers give the fewest devices, the
least gate capacitance and the least area, so every switch uses them
except the small shunt switches of core_22 (two 8 µm units).

The model switch follows the card. Its two junctions sit on one internal
bulk node with one resistance to the body, and the model bench solves
junctions and resistance exactly from the block bench's two-port in each
state. With a series resistance for each junction instead, the off switch
with one end grounded would come out 80 % too lossy.

15. Ringed units cost loss
==========================

The representation change alone, on a scratch copy of the cores of 7bdb82f
with every finger on the RF card and given a unit's own diffusions, gave
9.8 dB of worst loss, 5.9 dB of return loss and 7.3 degrees RMS at tt
(the sparams bench and post rerun on that copy, which was not kept). The first drawing of the units with the review's
starting sizes (commits 89059e0 and bf95793) lost 10.4 dB in state 0 at tt
(model bench, transistors), and the steps came out long (180-degree bit
203 degrees).

The cause is the reference state of the T bits. With the switches on, each
inner node of the 180-degree bit holds about 370 fF, most of it junction,
and its shunt spiral resonates that through the on-resistance of the shunt
switch. That branch has a Q of about 5, so the bit lost 5.1 dB at tt even
with its spirals retuned. The port spirals of the T bits can take over most
of the resonance, because they have no switch in series and keep the
spiral's Q of 15. On the same first-cut cores, spirals retuned with the port
spirals free cut the 180-degree reference loss from 5.10 to 4.18 dB and its
loss difference at ss_hot from 3.8 to 1.5 dB. The switches were then
resized on a nodal model built from one unit's block-bench admittance and
the extracted wiring per micrometre (a scratch script, not kept), and the
spirals were retuned on the Y-matrices of the extracted cores at the four
corners, which reproduce the bits bench exactly.

16. Resize on the extracted cores
=================================

The sizes before and after the resize are listed below.

==========  ===============================  ===============================
Item        First drawing                    Now
==========  ===============================  ===============================
core_22     M1 8 × 10 µm, M2 and M3          M1 2 × 10 µm, M2 and M3
            2 × 8 µm                         2 × 8 µm
core_45     M1 10 × 10 µm, M2 and M3         unchanged
            3 × 10 µm
core_90     M1, M2 14 units, M3 13 units     M1, M2 12 units, M3 9 units
core_180    M1, M2, M3 11 units, M4, M5 10   M1, M3 10 units, M2, M4, M5 9
bit_22      arm 0.203, ends 4.2 nH           arm 0.2142, ends 4.333 nH
bit_45      arm 0.429, ends 3.15 nH          arm 0.303, ends 2.331 nH
bit_90      arms 0.483, shunt 0.488,         arms 0.5217, shunt 0.5872,
            ports 50 nH                      ports 0.9889 nH
bit_180     arms 0.723, middle 0.836,        arms 0.5964, middle 1.023,
            shunts 0.525, ports 2.29 nH      shunts 0.6443, ports 1.646 nH
==========  ===============================  ===============================

The series switch of core_22 shrank to 20 µm, because its junctions are
most of the π's shunt capacitance and the larger switch overshot it. Its
30 Ω no longer shorts the 0.214 nH arm in the reference state, so the arm
and switch carry the step together, and the step moves by 0.7 degrees
over the corners. The gate time constant of core_180 was cut from 3.4 to
2.5 ns on commit b42f0c1. The bound on the gate path, Z0·ΣCg/τ under 0.06,
leaves room (0.020 for the 180-degree bit at ss_hot), and the 15 to 0 step at ss_cold
had taken 7.35 ns, which left the function bench's 8 ns holds only 0.6 ns
of window after settling. The cascade figures are in error budget section 7.

17. Drawing the units
=====================

The problems below were met while drawing the unit rows. Each was found by
DRC, LVS or extraction, and each fix is in the scripts.

* Ground bars painted only by the via procedure stopped 50 nm inside their
  edge, which left notches against the shunt plates (M3.b, M4.b), pin boxes
  outside their Metal5 and the vss plate of M2 open in LVS. Every metal of
  a bar is now painted over the whole bar, with the vias inset.
* Metal2 plates over the whole half of each unit covered the other
  terminal's contact column and added 0.12 fF per unit between drain and
  source. Metal2 stays on the via rows and only the Metal3 plate spans the
  half.
* A true mirror of a row needed units placed upside down, so place_units
  takes an optional orientation.
* About 90 % of the drain-source wiring of a row is the generator's own
  Metal1 strips (6.54 fF for four units with no plates, 7.20 fF with both
  plates), so the plates were not narrowed further.
* A 0.05 µm step where a ground bar met a via's grown Metal2 broke M2.b at
  the inverter, and the 6 µm MN1 of core_180 left a Metal3 notch (M3.b).
  The bar is drawn as tall as the via's Metal2, and one Metal3 block runs
  from the via to the strap.
* The 3.95 µm plates are wide metal and need 0.24 µm to other Metal2
  (Mn.e), so the gate straps and ground metal keep that spacing.
* The old schematic comment gave the 26 × 26 µm cap_cmim as 1.5 pF. It
  reads 1.02 pF at tt in a scratch AC deck, which was not kept.

18. Ground paths
================

Sign-off extracts capacitance only, so each ground path of the drawn cores
was estimated by hand as squares times the sheet resistance of Magic's
typical extraction (Metal1 0.110, Metal2 to Metal5 0.088 Ω/sq, 9 Ω a via
cut). The estimates were made on the first drawing of the units, and every
row has since kept its length or shortened, so they bound the present cores
from above. They are listed below.

=========  ===============================================  ==========
Core       Path                                             Resistance
=========  ===============================================  ==========
core_22    shunt vss plate to its pin                       0.38 Ω
core_22    shunt rings to their pin, via1 to via4           1.5 Ω
core_22    series rings to either pin, bridge and spine     0.19 Ω
core_22    one vss pin to the other                         0.28 Ω
core_45    shunt vss plate to its pin                       0.19 Ω
core_45    shunt rings to their pin, via1 to via4           1.05 Ω
core_45    series rings to either pin                       0.23 Ω
core_45    one vss pin to the other                         0.31 Ω
core_90    rings of M1, M2 to the nearest pin               0.18 Ω
core_90    rings of M3 to both pins                         0.22 Ω
core_90    one vss pin to the other                         0.32 Ω
core_180   rings of M4, M5 to the nearest pin               0.22 Ω
core_180   rings of M2 to both pins                         0.27 Ω
core_180   one vss pin to the other                         0.43 Ω
=========  ===============================================  ==========

The bypass capacitor and the inverter return on their own straps (4 to
10 Ω), which carry no RF current. The via arrays of the bars add under
0.05 Ω. The path of each core that carries its shunt-spiral current
(0.38, 0.31, 0.32 and 0.43 Ω) was put into its bit in two ways by
``python3 design/sensitivity.py ground tt`` on b42f0c1: at
the foot of each shunt spiral, and on a node that the core's vss and every
spiral of the bit share. The cost is at most 0.062 dB in a reference state
(180-degree bit, spiral feet) and 0.143 dB in a delay state (180-degree
bit, shared node), with steps moving by 0.21 degrees at most. The shared
return costs the delay state more, because there the junction and spiral
currents no longer cancel in the strap. The via paths under the shunt rows
of the π cores (1.5 and 1.05 Ω) carry only the junction current of the 16
and 30 µm shunt switches and were not put into the bench.

19. Stretch RMS phase error
===========================

The stretch row of 5 degrees is met at tt and ss_cold (3.9 degrees) and
missed at ss_hot and ff_cold (5.6 and 6.0 degrees, sparams, commit
b42f0c1). Three attempts are recorded.

===  ==============================================  ==============================
#    Change                                          Result
===  ==============================================  ==============================
1    spirals of all bits tuned on the extracted      5.6° ss_hot, 6.0° ff_cold,
     cores with the four corners' RMS, amplitude,    every locked row met (the
     match and loss together                         present design)
2    as 1, with the RMS held under 4.9 degrees       5.15° and 5.17°, but return
                                                     loss 9.97 dB, amplitude error
                                                     1.10 dB and worst loss
                                                     11.15 dB at ss_hot
3    switch widths of the 90 and 180-degree bits     4.7° at every corner, but
     chosen for the least step spread over the       amplitude error 1.35 dB at
     corners (nodal model of the units)              ss_hot, which fails its row
===  ==============================================  ==============================

Attempts 2 and 3 ran on the Y-matrices of the extracted cores and on the
nodal model of section 15, not through sign-off. The corner spread of the
steps comes from the junctions, which move about 11 % between ss_hot and
ff_cold and carry most of every node's capacitance on the RF card. Widths
that cancel that spread leave the reference states of the T bits up to
2.4 dB lossier than their delay states at ss_hot, and the amplitude row
then fails. The stretch row stays listed as missed at those two corners.

20. Benches on the RF card
==========================

The problems below were met once the switches moved to the RF card. All
were mended except the model's drift at 17.6 GHz, which is a limit of the
model and is stated in the datasheet.

* The linearity bench ran its 31 steps for 30 minutes at tt and was cut off
  by the sign-off time-out. The RF card costs about 9 s of CPU per
  nanosecond at small signal and 19 s near compression (scratch runs of
  six and seven steps). The staircase now stops at +8 dBm, well past the
  compression point, with its steps and accuracy as before.
* The function bench gave 6.0 degrees at ss_cold against 2.6 at tt, because
  the 180-degree bit's 15 to 0 settling (7.35 ns) ran into the measuring
  window at the end of its 8 ns hold. The gate time constant of core_180
  was cut to 2.5 ns (section 16) rather than lengthening every hold.
* The half-finger patch stopped applying once core_180 was resized. It was
  drawn again for 5 of the 9 units of M4, and on a patched copy
  rms_phase_error reads 6.50 to 9.89 degrees over the corners (sparams,
  commit c1d586b), which fails the row at ff_cold.
* The model's sweep check at 17.6 GHz grew from 0.83 degrees on the
  standard-card cores to 4.5 to 7.8 degrees (``make sweep`` on commit
  a4af41b), while it stays under 0.9 degrees at 9.6 and 13.6 GHz. The
  model fits each switch's junctions and shared bulk resistance as lumped
  elements at 13.6 GHz, and the RF card's junction, bulk and well network
  and its non-quasi-static channel change their weight above the band. No
  row reads the sweep, so the fit was left at 13.6 GHz and the datasheet
  gives the margin.
* The first .ci/run on the RF card (commit 0e6e65a) passed in 28 min 41 s
  but took 128.5 CPU-minutes against 120. Sign-off ran the four corners of
  the function bench side by side, each with its four decks in parallel,
  so twenty ngspice processes shared eight cores and every deck ran five
  times as long as alone. The decks then ran one after another inside
  their bench (design review, R9 and section 6), and later each code got
  its own short deck (section 27).
* After the resize the control-bus patch of core_90 still applied, but
  only with a fuzz of two lines, because the gate resistor comments beside
  its hunks had changed. It was drawn again against the present schematic
  and layout, and on a patched copy the model bench reads 90.6 degrees at
  tt against 1.5.
* The first redrawn control-bus patch lost its opening lines, because the
  shell truncated the file before the header was copied from it. Sign-off
  refused the patch ("must say in its first lines that it is a deliberate
  test bug") in .ci/run on 91f3a94. The header was put back from the
  previous version.

21. Spiral end capacitance of the 22.5-degree bit
=================================================

The spiral-tolerance record (``make spiral-tolerance`` on 6ee4714, picked
onto main as d333c8c, extracted cores) gives each spiral the largest
capacitance to vss that it may carry at each end with every other spiral
ideal. The end spirals of the 22.5-degree bit (xlpa and xlpb, 4.333 nH) may
carry only 4.09 and 4.37 fF, 0.94 and 1.01 fF per nH, and rms_phase_error
at ss_hot limits both. Every other spiral takes at least 2.7 fF per nH, and
the spirals of the T bits take 10 to 111 fF per nH.

The cause is the shunt arm's off state. The spiral is then in series with
the capacitance at sha, about 6.3 fF of switch junction and off-capacitance
and 4 fF of lead, where ω²LC is near 0.2. At ω²L = 3.16·10¹³ per farad the
arm loads the port like C/(1 − ω²LC), so its 10.3 fF look like about 15 fF,
and 4.1 fF more at sha bring that to about 26 fF. The end capacitance is
magnified by the arm's nearness to series resonance. In the on state the
switch shorts sha, and the capacitance there does little.

A resize was estimated by hand and not simulated. L stays, because it sets
the on-state branch at ωL = 370 Ω, and the shunt switch is narrowed so that
its junction and off-capacitance plus the spiral's end capacitance keep
today's node total. At about 0.40 fF/µm, absorbing 4.1 fF takes the switch
from 16 to about 6 µm. Its on-resistance then rises from about 39 to about
110 Ω at tt (scaled from 73 Ω at 8.6 µm, section 2), the on-state arm
resistance from 64 to 135 Ω with the spiral's 24.7 Ω, and the arm's shunt
conductance R/(R² + X²) from 4.5·10⁻⁴ to 8.7·10⁻⁴ S. That is about 0.1 dB
more loss an arm, 0.18 dB in the bit's delay state, about 0.1 dB of RMS
amplitude error against a margin of 0.20 dB at ss_hot, and about 0.2 dB of
noise figure against a margin of 0.72 dB.

Such a resize only absorbs what the bit tolerates today. A drawn 4.3 nH
spiral holds tens of femtofarads to the substrate (Magic finds 131 fF on
the kit's five-turn inductor2 cell), more than the whole node, so no switch
width can absorb it. The 22.5-degree bit needs a shunt arm of another form
before its spirals can be drawn, and until then the datasheet gives these
two spirals as the IP's tightest requirement.

22. Command benches that passed on a failed run
===============================================

The block bench and the model bench looked for errors in ngspice's standard
output only. A failed alterparam is reported on standard error, ngspice
still exits 0, and the run goes on with the old value, so the model and
transistor decks could both have run 16 equal states and printed an
agreement of 0. Every ngspice run of the package now goes through one
helper (badsel/ngspice.py) that fails on a non-zero exit or on a line of
trouble in either stream. The block bench checks that the gate sits at vdd
in the on state and at 0 in the off state, and fails if the on and off
admittances come out equal. The model bench fails if two states give the
same S21 or if state 8 lies more than 45 degrees from 180, in the model
and the transistor runs alike. The nominal figures did not move
(``signoff sim signoff/badsel.toml model --corner tt`` on 8786925, picked
onto main as b04013b: phase agreement 0.652384 degrees before and after).

Each switch of the block bench runs in its own ngspice process, and every
process of one mismatch sample had the same seed, so switches of like
width drew the same sequence (core_180_g2, g4 and g5 all +0.5129 % in
on-resistance in sample 1 of ``signoff sim design/records.toml parameters
--corner tt --samples 3``). Under a mismatch section each switch now gets
its own seed from the sample's seed, its core and its place, and the same
sample gives −0.356, +0.318 and −0.262 %. Headers without mismatch keep the
tool's seed, so a global draw stays the same in every process.

23. Yield from the corner spread
================================

The yield record took the MOS spread as ss_hot against ff_cold and the
rhigh spread as ss_cold against ss_hot, each as ±3σ. Those corners also
differ by 125 C and 0.24 V, and the samples then ran at 1.20 V with no
temperature, so the figure was neither a process yield nor labelled as a
corner spread. The record now draws the global process from the PDK's
statistical libraries (mos_tt_stat, res_typ_stat, cap_typ_stat) at tt,
1.20 V and 27 C, 100 draws, and the per-switch mismatch from 30 seeded
samples, and the model runs every pair of the two. A draw of the
statistical libraries moves the RF card too, because its parameters read
the same global terms as the standard card. Seed 1 moves the on-resistance
by +0.62 % and the gate resistors by −4.6 %, seed 2 by −2.57 % and
−11.2 % (``signoff sim design/records.toml process --corner tt --samples
2``).

24. Model fault as one slip
===========================

The control-bus fault of core_90 took a via and five schematic labels, two
of them the inverter's drains, so it was no single slip, and the block
figures that the model takes stayed unchanged by construction. It is
replaced by one slip drawn alike in schematic and layout: the end unit of
the shunt switch M3 is cut off both gate bars and its gate is strapped to
vdd on the top plate of C1 (tests/faults/shunt_unit_on_vdd_90.patch).

A first try strapped that unit's gate to vss. It passed DRC and LVS and
moved the block figures, but the agreement went only from 0.652 to 0.653
degrees at tt, because a grounded off unit looks almost like the model's
floating-gate off unit, and one unit less of on-resistance changes little.
With the gate on vdd the unit is on when the switch must be off, which the
model can't represent. On a patched copy of 29f81c1 (picked onto main as
97dd749), with ``signoff sim
signoff/badsel.toml model --corner C``, the block bench finds 8 units on
g3 (on-resistance 6.625 to 7.453 Ω and gate capacitance 128.2 to
113.9 fF at tt), and the phase agreement reads 23.8 degrees at tt, 22.2 at
ss_cold, 19.2 at ss_hot and 26.4 at ff_cold against 1.5. LVS matches on the
patched core (``signoff run signoff/core_90.toml --only drc,lvs``), and the
idle current at tt stays at 0.0373 µA.

25. Drawn spirals
=================

Every spiral of the bit netlists is now given as the kit's octagonal cell
(turn width, spacing, inner diameter, turns). spice/spiral.spice takes a
scale k on the drawn capacitance: k = 0 is the specification's spiral,
which sign-off uses, and k = 1 the drawn estimate. Each spiral was given
the least capacitance at which it still reaches a Q of 15 by its own
skin-depth estimate, with its inductance kept. The figure of merit is
k_max, the largest k at which every row taken holds at every corner with
the bits as signed off.

The shielding between turns was first taken as 0.30 of the edge term, a
guess. Magic on the kit's own inductor2 cells (``python3
design/spiral_cells.py`` on c4afd6d, design/spiral_cells.txt) keeps 0.085
of it on the straight facing sides and nearly all of it on the diagonal
ones, and one fraction of 0.534 fits both within 2.4 % on spirals of two or
more turns. The model now uses 0.534, and the hand count of whole cells
(winding, leads and underpasses) lies 5 to 12 % above Magic. Two traps were
met in that run. Magic reads the kit's fill-block layers (134/23 and
126/23) as metal, which drops every edge term, so they must be removed
before a spiral is extracted. The kit cell also raises the inner diameter
to its own minimum, so a requested diameter is not always the drawn one.

The inductance was not checked against the measured inductors of the
paper that gives the current-sheet expression, because its table could not
be read here. tests/test_spiral.py holds it instead against a hand count
of one geometry and against the paper's modified Wheeler expression within
5 % on five geometries. The capacitance is held against a hand count and
against Magic on six of the kit's cells within 15 %, and the ngspice
subcircuit against the Python equations within 0.1 %.

The attempts to raise k_max are listed below, all with the switch units
on the RF card. The first two run on the extracted cores, the third on the
schematic cores. The first is on main. The
other two were run on copies and their circuits were not landed.

=======  =======================================  =========================================
Attempt  Change                                   Result
=======  =======================================  =========================================
1        Least-capacitance geometry at Q 15 for   k_max = 0.031, limited by rms_phase_error
         every spiral, inductance kept            at ss_hot (``make spiral-view`` on
                                                  cf2217f). Sign-off figures unchanged.
2        Shunt spirals of the T bits widened so   The steps stop moving near 180 fF on the
         that their hot end balances the inner    90-degree bit (89.6 degrees at k = 1, tt)
         node, 100 to 260 fF, inductance kept     and near 220 fF on the 180-degree bit,
                                                  but return loss at k = 1 falls from 8.3
                                                  to 7.1 dB (90) and from 6.3 to 4.5 dB
                                                  (180), and the loss rises 0.2 to 1.4 dB.
3        22.5 and 45-degree bits with the shunt   Both bits keep working to k = 1 (steps
         switch at the signal node and the end    22.45 to 13.38 and 44.96 to 38.06 degrees
         spiral from its source to vss, resized   at tt), and recentred at k = 0.5 they stay
         (7 and 6 units of 10 µm) and retuned on  within about 4 degrees over k. The
         the schematic cores                      reference state loses 0.9 and 0.5 dB
                                                  more, and the corner spread of the
                                                  22.5-degree step grows from 1.4 to
                                                  5.7 degrees.
=======  =======================================  =========================================

Attempt 2 was run with the trial script of the spiral-view record on its
base runs (one bit at k = 1, tt, ss_hot and ff_cold) and was not kept.
Attempt 3 is ``python3 design/pi_form_study.py`` on ce99931, picked onto
main as c6591f8 (design/pi_form_study.txt). It builds copies of the
schematic cores with M2 and M3 reconnected under build/study, so its
figures are those of schematic cores, and the drawn cores in that form do
not exist. On the same schematic cores the present 22.5-degree bit reads
17.03 degrees at tt against 23.38 on the extracted core, so the study
compares the two forms with each other, not with the signed-off figures.

What bounds k_max is the reference state. Every drawn femtofarad on a node
that a spiral resonates in the reference state detunes that resonance, and
the present bits have no margin for it. The π bits fail the entry test of
the plan (89.0 fF of drawn spiral at each end of the 22.5-degree bit
against the 46.5 fF that its delay state needs), because their end spiral
runs from the signal node to the shunt switch. In the delay state that
spiral sits in series with the switch's off-capacitance and its own end
capacitance near series resonance, so with one bit at k = 1 the
22.5-degree step reads −11.1 degrees and the 45-degree step −23.9 degrees
(spiral-view record). The form of attempt 3 removes that resonance, but its
extra reference loss of about 1.4 dB for the two bits exceeds the noise
figure's margin of 0.72 dB at ss_hot. The T bits go next: their steps can
be balanced, but the drawn capacitance at the merged reference node then
costs return loss, whose margin is 1.5 dB. A bit set that reaches k = 1
therefore needs the π bits in the form of attempt 3, about 1 dB of loss
recovered elsewhere, and the reference resonances of every bit retuned at
k = 0.5 with their return loss held. None of that fits the present cores
and margins, so k_max stays at 0.031, and it is listed as unmet.

26. Vertical jumps in the sweep plot
====================================

The sweep plot drew vertical lines near 17 GHz, where the errors of states
14 and 15 pass 180 degrees and were wrapped to −180. Each state's error is
now unwrapped along frequency and kept within ±180 degrees at 13.6 GHz
(design/plots.py, with a test of a state that passes 180 degrees), so the
curves run on to about 205 degrees. The RMS panel still takes the wrapped
errors, as the row defines them.

27. Function and linearity benches within the time budget
=========================================================

The function bench ran four decks of four Gray codes, each code held 8 ns,
and took 14 to 18 minutes a corner. A 32-state top would have doubled that
and could not fit the CI budget. Every code now runs in its own deck, with
the pins held at the code from the operating point on, a 1 ns lead-in and a
13-period window, two decks at a time. A lead-in study bench (``signoff sim
design/records.toml lead_in``, four corners, on b5d4c35, picked onto main
as dc7563f) puts
every code within 0.0017 degrees and 0.003 % of its phase and amplitude
after a 4 ns lead-in at 1 ns, and within 0.023 degrees at 0.5 ns.

The change also showed that the old figure was biased. After the 8 to 0
edge, state 0 was still moving 0.15 degrees per nanosecond at the end of
its 8 ns hold at tt (−109.03 degrees at 9 ns, −108.88 at 10 ns), while from
its own operating point it sits at −108.56. That put a common offset of
about 0.3 degrees on every state error at tt and 0.05 to 0.09 degrees at
ff_cold. The worst state error now reads 1.93 degrees at tt and 5.76 at
ff_cold against 2.24 and 5.81 before (``signoff sim signoff/badsel.toml
function --corner C`` on ce85d06, picked onto main as 9a00518, and on
23e0935). A failed operating point is a second hazard. ngspice 45 then falls
back to a pseudo-transient start and still prints its "Initial Transient
Solution" line with no error, so each deck's log must hold exactly one such
line and no "Transient op" line, or the bench fails.

The linearity bench splits its staircase into four decks run side by side.
Each starts from the operating point, holds its first power for a 3 ns
lead-in, and checks in every run that the lead-in has settled to 0.02 dB.
Steps, hold, ramp, time step and window are unchanged. Input P1dB at tt
reads +1.26365 dBm against +1.26435 before, in about 4 minutes against 13.5
to 17, with 6 to 13 % more CPU time for the lead-ins. Both figures are
from the extracted cores on the RF card.

The compression plot of design/plots.py had stopped working before this
change, because it still called helpers of the old linearity post that no
longer existed. It now reads the new decks, and it was drawn once from a tt
run to check it.

28. The 11.25-degree bit
========================

The fifth bit is a shunt branch on the line at rfout: core_11's switch from
the line to node sh, and a spiral from sh to vss. With b0 low the switch is
on and the branch is the spiral, which leads. With b0 high the branch is
the off-capacitance in series with the spiral, which lags. The figures
below are from ``signoff sim signoff/core_11.toml bit --corner C``, with the
unit count and the spiral edited in a copy of 070651d for the scans, and on
35898b9 for the drawn core.

The first cut, six 10 µm units and a 1.4 nH spiral, gave a step of 8.98
degrees at tt on the schematic core, 2.3 degrees short. A scan of three to
twelve units and 1.0 to 1.4 nH showed that the step is set by the spiral
alone (13.1 degrees at 1.0 nH for three, six and twelve units), because the
off state stays close to the bare line. More units only lower the
reference loss, by about 0.2 dB from three to six units at 1.0 nH. The
spiral is now 1.0 nH and the core keeps six units.

The branch was also tried with the order turned round, the spiral from the
line to the switch and the switch's source on vss. It loses less (0.21 dB
in the reference state at tt with four units and 2.4 nH, against 0.61 dB),
but the off state then sits close to the series resonance of the spiral
and the switch's off and drain-junction capacitance. With the drawn
spiral's capacitance at half its estimate (k = 0.5) the step jumps from
12.5 to 28.4 degrees and the return loss falls to 5.2 dB, and at k = 1 the
step is lost. The switch-first order moves only from 11.8 to 8.4 degrees
over the same range, so it stays.

The first drawing of core_11 failed LVS. The single row is narrower than
the driver and C1 side by side, so the driver's Metal2 landed under the
gate resistor and the control bus never reached the inverter. The driver
now stands west of the gate strap and C1 east of it. The first inverter,
4 µm and 2 µm in one finger each, could not be drawn by the T cores'
driver script, so core_11 takes the T cores' driver (8 µm in two fingers
and 4 µm). The drawn bit reads 12.73 to 13.62 degrees over the four
corners, with 0.47 to 0.56 dB in the reference state and 17.1 dB or more of
return loss.

29. Recentring the five-bit steps
=================================

The four cores are shared with badsel, so badsel5 recentres its steps by
the spirals of its own bit netlists alone. The 32-state table at 13.6 GHz
was first taken with a scratch AC deck of the sparams bench's form, on the
extracted four-bit cores of 070651d and core_11 as a schematic, and one
constant shift per step was fitted to the least largest state error over
the four corners (a linear program over 128 state errors). The steps of
the bits alone change almost linearly with their arm spirals: 11.3 degrees
per unit of inductance scale for the 22.5-degree arm, 24.1 for the 45,
79 for the 90-degree arms and 155 for the three arms of the 180-degree bit
(each from a 3 or 10 % step at tt). Two rounds of fit and shift were
needed, because a shift of one bit moves the others' interaction.

=====  ==========================================  =====================  ===========
Round  Spirals                                      Largest state error    Fit says
                                                    at 13.6 GHz, AC        reachable
=====  ==========================================  =====================  ===========
0      badsel's, fifth bit 1.05 nH                  6.17° ff_cold          4.31°
1      22.5 arm 0.837, 45 arm 1.015, 180 arms       5.40° ss_hot           4.51°
       1.012 times, fifth bit 0.98 nH
2      22.5 arm 0.815, 45 arm 1.008, 90 arms        4.68° ss_hot           4.52°
       0.996, 180 arms 1.013 times, fifth bit
       1.0 nH
=====  ==========================================  =====================  ===========

With the drawn core_11 in place of its schematic the same table reads
4.72 degrees at ss_hot. The function bench, in transient, reads 5.17
degrees at ss_hot against the limit of 5.625 (``signoff sim
signoff/badsel5.toml function --corner ss_hot`` on 6d9a036), 0.45 degrees
above the AC table, so the fit's remaining freedom of about 0.2 degrees
was not used. The 22.5-degree arm of badsel5 is 0.175 nH against 0.214 nH
in badsel, the largest change.

30. Memory of the AC benches
============================

The first whole run of signoff/badsel5.toml (on 6d9a036) lost its sparams
deck at tt to the kernel's out-of-memory killer, so the three sparams rows
had no value there, and the planted fault of core_11 was reported as
catching nothing because its row failed without it. One sparams deck of
badsel5 held 5.1 GB. The cause was ``alterparam`` with ``reset`` before
each analysis. Every reset rebuilds the extracted netlist and keeps about
80 MB, 2.6 GB over the 32 runs of badsel and 5.1 GB over the 64 of
badsel5, and the four corners run side by side. The AC benches and the
model's decks now hold the pin sources at 0 V in the netlist and set the
code with ``alter`` on each source, and the port drive the same way, which
needs no reset. The deck then holds 0.12 GB and runs in 21 s instead of
49 s, and badsel's sparams and the five-bit noise figure read the same to
every printed digit (``signoff sim signoff/badsel.toml sparams --corner
tt`` and ``signoff sim signoff/badsel5.toml noise --corner ss_hot`` on
9f3691d). The line test case of the sparams bench steered its lines by a
parameter and now steers them by its pins through conductances, because
an ideal switch keeps its state from one operating point to the next and
ignored the new code.

31. Model across the sweep
==========================

The model agreed with the transistors within 0.9 degrees at 9.6 and 13.6
GHz, but was 6.18, 6.80, 7.81 and 4.47 degrees off at 17.6 GHz at tt,
ss_cold, ss_hot and ff_cold (``make sweep`` on a4af41b). Its switch then
held one shared bulk resistance and lumped junctions fitted at 13.6 GHz.
Two attempts closed it, each run with ``signoff sim design/records.toml
sweep --corner C`` on scratch commits of the model.

The first gave the model switch the RF card's own nodes: a junction and a
bulk resistance for each side, the bulk under the gate, the well contact to
the ring, and the card's internal gate resistance with its gate-to-bulk
capacitance, the resistances from the card's equations. The 17.6 GHz
figures fell to 1.24, 1.16, 0.69 and 1.90 degrees, the last still over
1.5. A comparison of each model core with its extracted core as a
multiport, gates and control inside, then found the cores already within
0.07 fF, and the 22.5-degree bit so close to resonance at 17.6 GHz that
0.05 fF at its shunt nodes moves its step by 1.1 degrees. The block bench
read the switch with its rhigh gate resistor in place but its gate
capacitance on copies without it, so the fit folded the resistor's charge
to the body (0.71 to 0.86 fF at each end) into the gate network and left a
coff of about −0.1 fF. That fold holds on the bench's floating gate but not
under a core's gate wiring. The second attempt reads a copy of the
resistor in the same bench and keeps its end capacitances beside Rg, fixed
during the fit. Every coff now fits to about 0 fF, and the sweep agrees
within 0.09 degrees at every corner and frequency for both tops (section
8 of the datasheet). A naive first try that added the resistor's charge on
top of the old fit doubled the error at the shunt nodes and was dropped.

OpenVAF compiled a state-dependent capacitance written as
``coff_low + on * (coff_high - coff_low)`` without error, but the module
then lost the floating-gate coupling in AC. Written as
``(1 - on) * coff_low + on * coff_high`` it works, and the committed module
holds no term of the first form.

32. The variant with two core_90 sections
=========================================

The later-work variant replaces the merged 180-degree bit with two whole
sections, each with its own drawn core_90, inverter and spirals, both on
b3 (spice/badsel_cascade.spice). With the product's 90-degree spirals in
both sections it lost 12.31 dB in state 0 at ss_hot, read a noise figure
of 13.21 dB and 9.01 degrees RMS at ff_cold (``signoff sim
design/cascade.toml sparams`` and ``noise`` on 340f8d8), because a fourth
series switch costs at least 1.2 dB at ss_hot. Three attempts on the
spirals of the two sections were made, each with sparams and noise at every
corner (noise at 85 C), on the commits named below. RMS phase error is in
degrees, the rest in dB, and the noise figure is the worst state's.

=======  ===================================  =========  =====  =====  =====  =====  =====
Attempt  Change (commit)                      Corner     RMS    RL     Loss   NF     Amp.
=======  ===================================  =========  =====  =====  =====  =====  =====
1        Arms of both sections 0.5217 to      tt         4.80   10.99  10.30  11.84  0.63
         0.5264 nH, the pair's step           ss_cold    5.52   11.21  10.88  13.15  0.73
         recentred between ss_hot and         ss_hot     8.07   12.17  12.31  13.21  0.95
         ff_cold (c9fce49)                    ff_cold    8.11   9.88   9.30   11.28  0.59
2        Attempt 1's arms, port spirals       tt         5.25   11.67  9.89   11.50  0.60
         2.16 nH outside and 1.09 nH at the   ss_cold    5.65   11.54  10.51  12.91  0.74
         junction, second section mirrored    ss_hot     7.65   10.66  12.10  12.96  1.05
         (bd8a559)                            ff_cold    5.45   13.31  8.64   10.81  0.45
3        All ten spirals free, the step       tt         4.92   10.15  10.07  11.32  0.54
         shared about 38 and 136 degrees      ss_cold    5.14   10.12  10.45  12.30  0.50
         (183a0c6)                            ss_hot     7.40   9.35   11.56  12.35  0.51
                                              ff_cold    7.80   9.35   9.18   10.74  0.62
=======  ===================================  =========  =====  =====  =====  =====  =====

Two equal sections can't meet the noise figure. Attempt 1 misses the RMS
phase error by about 0.1 degree at ss_hot and ff_cold, because the pair's
step spreads 9.1 degrees over the corners, and attempt 2 meets it but
reads 12.96 dB. A scratch model of the cascade built from core_90's
four-port at each corner and the other bits' S-parameters, which matched
the sparams bench to about 0.01 degree and 0.01 dB, put the best noise
figure at about 12.73 dB with both sections within 90 ± 10 degrees. That
figure is the model's, not a bench's. The noise figure falls below 12.5 dB
only when the first section is made short, and attempt 3 does so with an
arm of 0.080 nH, the smallest spiral allowed, because below that the
leads and wiring left out of the netlist would be of similar size. Its
sections are then 38 and 136 degrees, no longer two 90-degree sections.
Every row of the variant holds at every corner in attempt 3, but with less
margin than the product's merged bit (section 15 of the datasheet), so the
product keeps the merged bit. The first section's outer port spiral,
3.50 nH, reads only 2.33 nH effective in the drawn view at k = 1 and is the
variant's most sensitive spiral to drawn capacitance.

``make cascade`` first stopped after its first noise run, because its
record looked for lines starting with the bench and corner and a colon,
and the noise and mismatch benches print a qualifier after the corner.
The record now accepts a space or a colon there.

33. CI time with the five-bit top
=================================

The first .ci/run with badsel5 (on bd929ed, the two top configurations
side by side) passed every configuration in 21 min 1 s but took 135.2
CPU-minutes against 120. Up to twenty ngspice processes then shared the
eight cores, and each function deck of badsel5 took 16.7 s of CPU against
12.3 s alone, so running side by side cost more CPU than it saved in wall
time. The function decks now take a 0.5 ns lead-in instead of 1 ns, and
the configurations run one after the other. A lead-in study of badsel5
with 4 ns as the reference (``signoff sim design/records.toml lead_in5``
on bd929ed, with that bench added to the records file) puts every code within 0.022 degrees at ff_cold and
0.015 degrees at ss_cold at 0.5 ns, against 0.006 and 0.002 at 1 ns, a
twentieth of the function margin. badsel's function figures moved by at
most 0.02 degrees (1.92 and 5.73 degrees at tt and ff_cold, against 1.93
and 5.75). .ci/run on b0f3a93 then took 18 min 44 s and 104.0 CPU-minutes
(design review, section 6).

A shorter switching hold was also tried, 12 ns instead of 16 ns for both
steps. The step of badsel back from 15 to 0 at ss_cold still moved 0.886 degrees in
the last 4 ns of its hold, which the post takes as a failure to rest, so
the hold stays at 16 ns.

34. The bypass cap beside the ground spine
==========================================

In core_22 and core_45 the Metal5 bottom plate of the bypass cap, 21.2 µm
wide, stood 0.5 µm from the ground spine over a run of 21.2 µm, under the
0.6 µm that M5.f asks beside a line wider than 10 µm. The plate and the
spine are one vss polygon, joined through the strap below the cap, and the
kit's deck measures M5.f between the wide part of a metal and the rest of
it as two layers, which passes a gap inside one polygon: the sign-off's
DRC and the kit's run_drc.py, deep and flat, reported no error. The cap
and the inverter under it now stand 0.8 µm from the spine, which adds
11.5 µm² to core_22 and 12.6 µm² to core_45 and moves no extracted
capacitance of the RF nets by more than 4 aF (``signoff run
signoff/core_NN.toml --only pex`` before and after). layout/wide_space.py
measures these gaps inside one polygon on Metal1 to Metal5 with the kit's
values; the tests run it on the five drawn cores, and core_22's planted
fault (tests/faults/narrow_cap_gap.patch) puts the 0.5 µm gap back and is
caught by it.
