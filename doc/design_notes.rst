====================
Badsel design notes
====================

Each failure met while designing is kept here with its cause and its fix.
Sections 1 to 7 hold figures from the schematic netlists of the first cut,
and later sections name their netlist.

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
out far from their targets (bench ``bit`` of each core configuration, tt).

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
1.09 to 1.48 fF (switches_180 on both netlists). The Metal1 over the source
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
4.04 and 4.26 degrees (error budget, sections 4 and 7). The reference
loss of the 180-degree bit at tt is 2.07 dB extracted, against 1.86 dB on
the schematic before the cores were drawn.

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
four corners (``signoff sim`` of sparams on a patched copy, extracted).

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
phase_agreement_deg of 7.58 degrees at tt (model bench). The model's steps
came out long in every bit (22.5-degree +0.77, 45 +1.38, 90 +2.44, 180
+3.54 degrees). An on channel adds its own charge to the body, 2 to
4 fF a side (in and mid of core_90 48.3 fF off and 52.5 fF on), so the
reference states held more capacitance than the model gave them. A trial
that also matched the small susceptance of the on channel (−17 fF across a
210 µm switch) moved the agreement only from 0.118 to 0.051 degrees. The
module therefore carries an off and an on junction on each side and no on
capacitance. The agreement is then 0.10 to 0.15 degrees at the four
corners.

13. Control-bus fault, first draft
==================================

The first draft of the core_90 fault left out the Metal2 strap from the
control bus to the lower end of R3, to leave that gate resistor on another
net. Extraction still joined R3 to ctl, because the resistor's lower pad
sits on the bus itself. The patch now draws the ground strap of the bypass
capacitor one via too far, down onto the bus, and ties the bus to vss in
the schematic alike. The block bench still sees every switch as before,
while the 90-degree bit stays in its delay state, and the model bench at
tt gives 90.19 degrees (``signoff sim`` of model on a patched copy).
