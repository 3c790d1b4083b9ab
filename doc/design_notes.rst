====================
Badsel design notes
====================

Each failure met while designing is kept here with its cause and its fix.
Figures are from the schematic netlists.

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
the RMS phase error at tt from 4.64 to 12.84 degrees. signoff still cannot
count it as caught, because rms_phase_error already fails at ss_hot and
ff_cold without it. The fault stays on the pending list until the row
passes at every corner.
