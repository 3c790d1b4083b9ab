==========================
Badsel error budget
==========================

1. Scope
========

The budget splits the phase error, loss, loss difference and return loss of
the shifter across its four bits. Every figure below names the bench and
the netlist that made it. All four cores are drawn, so the sign-off
configuration simulates them extracted, one RF-card device for every
ringed single-finger unit, with the wiring capacitance that Magic finds,
while the spirals, their leads and the wires between bits stay SPICE
models. The bench ``bits`` places each bit alone between 50-ohm ports, and
the bench ``sparams`` is the whole cascade. Switch figures come from the
block benches ``switches_22`` to ``switches_180``, run with ``bits`` at
every corner by ``make blocks``. Unless a table says otherwise, its figures
come from ``signoff sim signoff/badsel.toml BENCH --corner CORNER`` on
commit b42f0c1.

2. Allocation
=============

The allocation that the bits were resized to on the RF card is given
below. Phase and return loss are worst over band and corners.

======  ===========  ============  =====================  ==============  ============
Bit     Phase, band  Phase,        Loss at tt,            Loss difference Return loss
                     corners       worse state            at ss_hot       alone
======  ===========  ============  =====================  ==============  ============
22.5    ±0.7°        ±0.4°         1.1 dB                 0.4 dB          16 dB
45      ±0.9°        ±0.3°         1.2 dB                 0.3 dB          12 dB
90      ±1.6°        ±1.3°         2.7 dB                 0.9 dB          13 dB
180     ±3.5°        ±1.8°         4.2 dB                 1.9 dB          15 dB
======  ===========  ============  =====================  ==============  ============

The loss lines follow from the unit. Its junction is 0.43 fF/µm a side with
a Q of 5.6 at tt and 5.0 at ss_hot (section 3). The review found that a
series switch whose junctions are resonated costs at least 0.9 dB at tt and
1.2 dB at ss_hot at its best width (design review, R18). The four bits hold seven series
switches. State 0, with every bit in its reference state, is the lossiest
state at every corner, and its loss at ss_hot (10.9 dB) sets the noise
figure. At 85 C and 290 K a passive network of loss L has
F = 1 + (358/290)(L − 1), so the 12.5 dB limit allows 11.65 dB.

With the four bit errors of one sign, the RMS error over 16 states is
sqrt((Σe² + (Σe)²)/4). The band and corner totals above give 6.1 degrees
against the limit of 8. The amplitude error of the cascade is about half
the root sum square of the loss differences, 1.1 dB at ss_hot against 1.2,
and the cascade gives 1.00 dB there (section 8).

The return-loss column does not add up to the cascade row by itself. Four
reflections of 0.1 (20 dB) in phase give 0.4, which is 8.0 dB, below the
limit of 9 (design review, R15). The cascade return loss is therefore
judged only by the ``sparams`` bench at every corner (section 8).

3. Finger width
===============

The finger width was chosen on the figures of a 120 µm switch made of
single-finger units of each width, each with the drawn unit's diffusion
scaled to its finger and one rhigh gate resistor (``signoff sim
design/records.toml fingers --corner CORNER``, design/fingers.py). Coff is
taken with both ends at AC ground, fc is 1/(2π·Ron·Coff), the junction is
the drain's with the source grounded, and rbulk is the shared bulk
resistance that the model fits. The area counts the unit from ring stripe
to ring stripe.

=========  ======  =====  ========  ========  =======  =======  =====  =======  ========  ========
Corner     Finger  Units  Ron       Coff      fc       Cj       Cj Q   rbulk    Cg on     Area
=========  ======  =====  ========  ========  =======  =======  =====  =======  ========  ========
tt         4 µm    30     5.25 Ω    16.89 fF  1795 GHz 52.2 fF  5.5    23.5 Ω   183.8 fF  238 µm²
tt         6 µm    20     5.12 Ω    16.34 fF  1902 GHz 51.8 fF  5.6    23.2 Ω   176.9 fF  220 µm²
tt         8 µm    15     5.03 Ω    16.08 fF  1966 GHz 51.5 fF  5.6    23.1 Ω   173.3 fF  211 µm²
tt         10 µm   12     4.97 Ω    15.94 fF  2010 GHz 51.3 fF  5.6    22.9 Ω   170.9 fF  205 µm²
ss_hot     4 µm    30     7.26 Ω    16.38 fF  1338 GHz 57.8 fF  4.9    22.9 Ω   173.1 fF  238 µm²
ss_hot     6 µm    20     7.05 Ω    15.85 fF  1425 GHz 57.3 fF  5.0    22.7 Ω   166.7 fF  220 µm²
ss_hot     8 µm    15     6.90 Ω    15.60 fF  1478 GHz 57.1 fF  5.0    22.5 Ω   163.3 fF  211 µm²
ss_hot     10 µm   12     6.79 Ω    15.46 fF  1515 GHz 56.9 fF  5.0    22.4 Ω   161.1 fF  205 µm²
=========  ======  =====  ========  ========  =======  =======  =====  =======  ========  ========

Between 4 and 10 µm the junction and its Q do not move, while Ron, Coff, Cg
and area all fall a little with the wider finger, because the RF card's
per-finger width offset (dwq) weighs less. The 10 µm finger also gives the
fewest devices for the transient benches, so every switch uses it, except
the 16 µm shunt switches of core_22, which are two 8 µm units.

4. Inner-node T
===============

The 90-degree bit is one T and the 180-degree bit two T sections that share
the middle arm. Each series arm is a spiral bridged by a series switch, and
each shunt arm is a switch from the inner node to a node sh, with the shunt
spiral from sh to vss. With the switches on, the series spirals are
shorted, the inner node and sh merge, and the shunt and port spirals
resonate their fixed capacitance. With the switches off, the arms are the
spirals in parallel with the off-capacitance, and the inner node sees the
drain junction of the shunt switch and, through its off-capacitance, the
source junction behind the inductive sh node.

The two junctions of the shunt switch still pull the step in opposite
directions (section 6: +0.16 degrees per femtofarad at the inner node and
−0.09 at sh). On the RF card the junctions of a unit are about three times
its off-capacitance, so the off-capacitance no longer offsets the corner
shift of the junctions, and the balance is weaker than on the earlier
cores. From ss_hot to ff_cold the 180-degree step now moves from +0.79 to
−2.72 degrees about 180 and the 90-degree step from +0.65 to −1.76 (section
5), against +0.18 and −0.24 for the 180-degree bit before. The spirals were
tuned on the cascade figures of the four corners together, which leaves
the 180-degree bit 0.8 degrees short at tt. Widths that cancel the spread
leave the reference states of the T bits far lossier than their delay
states and fail the amplitude row (design notes, section 19).

5. Bits alone
=============

The step of each bit at the band edges and centre, its loss in both states
at 13.6 GHz, its worst return loss over the band and both states, and the
complex difference |S11 − S22| in the delay state at 13.6 GHz are listed
below (bench ``bits``, extracted cores). The magnitudes of S11 and S22 agree
within 0.001 in both states of every bit at every corner.

=========  ====  =======  =======  =======  ========  ==========  ==========  ======  =========
Corner     Bit   Step at  Step at  Step at  Error at  Loss, ref.  Loss,       Return  |S11−S22|
                 13.4     13.6     13.8     13.6      state       delay       loss    delay
=========  ====  =======  =======  =======  ========  ==========  ==========  ======  =========
tt         22.5  22.74    23.38    24.07    +0.88     1.08 dB     0.57 dB     16.8    0.0003
tt         45    44.06    44.81    45.62    −0.19     1.15 dB     1.02 dB     13.3    0.0003
tt         90    88.09    89.66    91.25    −0.34     2.68 dB     2.20 dB     15.8    0.0001
tt         180   176.06   179.18   182.47   −0.82     4.16 dB     3.09 dB     16.4    0.0009
ss_cold    22.5  22.45    23.09    23.78    +0.59     1.08 dB     0.60 dB     16.5    0.0003
ss_cold    45    44.05    44.82    45.64    −0.18     1.24 dB     1.06 dB     13.1    0.0003
ss_cold    90    88.36    89.92    91.51    −0.08     2.85 dB     2.26 dB     15.2    0.0001
ss_cold    180   176.30   179.45   182.79   −0.55     4.48 dB     3.16 dB     16.3    0.0009
ss_hot     22.5  22.26    22.92    23.65    +0.42     1.07 dB     0.69 dB     16.3    0.0003
ss_hot     45    44.14    44.96    45.83    −0.04     1.46 dB     1.21 dB     12.4    0.0003
ss_hot     90    89.10    90.65    92.23    +0.65     3.29 dB     2.48 dB     13.4    0.0001
ss_hot     180   177.46   180.79   184.32   +0.79     5.28 dB     3.42 dB     15.2    0.0009
ff_cold    22.5  23.04    23.64    24.30    +1.14     1.07 dB     0.49 dB     17.2    0.0003
ff_cold    45    43.69    44.39    45.14    −0.61     0.97 dB     0.88 dB     14.2    0.0003
ff_cold    90    86.65    88.24    89.86    −1.76     2.36 dB     2.00 dB     16.1    0.0001
ff_cold    180   174.33   177.28   180.40   −2.72     3.50 dB     2.83 dB     18.8    0.0010
=========  ====  =======  =======  =======  ========  ==========  ==========  ======  =========

Against the allocation, the bits stand as follows.

* Corners and band. Every bit is inside its allocation of section 2. The
  22.5-degree step sits 0.4 to 1.1 degrees long at every corner, because
  the cascade shortens it by about 2 degrees (state 1 at tt reads 21.4
  degrees, section 8), and the spirals were tuned on the cascade.
* Loss. The reference state is the worse one in every bit. At ss_hot the
  90 and 180-degree bits lose 0.81 and 1.86 dB more in their reference
  states, because those states resonate the most junction capacitance.
* Return loss. The bits alone hold 12.4 dB or more. The cascade holds
  10.5 dB at every corner.
* Symmetry. Mirrored nets of each extracted core agree within 0.4 % (in
  and out of core_22 3.349 and 3.338 fF, of core_180 15.050 and
  15.049 fF).

6. Lag per femtofarad
=====================

The lag that each state gains when 1 fF is added at one node of a bit, and
the change of its step, is given below (``python3 design/sensitivity.py
node tt`` after the bench ``bits``). Nodes in, sh1 and m1 stand for their
mirror images out, sh2 and m2.

====  ====  ==========  ==========  ========
Bit   Node  Reference   Delay       Step
====  ====  ==========  ==========  ========
90    in    0.111°      0.110°      −0.001°
90    mid   0.110°      0.275°      +0.165°
90    shm   0.104°      0.011°      −0.093°
180   in    0.112°      0.120°      +0.008°
180   m1    0.109°      0.270°      +0.161°
180   sh1   0.108°      0.014°      −0.094°
====  ====  ==========  ==========  ========

A femtofarad at the inner node adds about 0.16 degrees to the step, and one
at sh takes 0.09 away. On the earlier standard-card cores the same figures
were +0.114 and −0.024 for the 180-degree bit (commit cac38ac).

7. Sensitivity to switch width
==============================

The change of each bit when every switch of its core is made 10 % wider,
units kept, is given below (``signoff sim design/schematic.toml bits
--corner tt``, then ``python3 design/sensitivity.py width tt schematic``,
schematic cores at the drawn sizes, spirals tuned for the extracted
cores).

=====  ============  ===============  ===============
Bit    Step          Loss, reference  Loss, delay
=====  ============  ===============  ===============
22.5   +1.07°        +0.001 dB        +0.029 dB
45     +1.07°        −0.039 dB        +0.068 dB
90     +2.78°        −0.173 dB        −0.139 dB
180    +5.35°        −0.228 dB        +0.038 dB
=====  ============  ===============  ===============

The switches of core_180 at 13.6 GHz are listed below (block bench
``switches_180``, extracted devices without the core's wiring, ``make
blocks``). Switches are named after their gate net.

=========  ==========  ========  ========  ========  ========  ========
Corner     Switch      Ron       Coff      Cj        Cg        Rg·Cg
=========  ==========  ========  ========  ========  ========  ========
tt         g4, 90 µm   6.64 Ω    11.93 fF  38.6 fF   129 fF    2.50 ns
ss_cold    g4, 90 µm   7.45 Ω    11.83 fF  39.5 fF   125 fF    3.51 ns
ss_hot     g4, 90 µm   9.09 Ω    11.57 fF  42.7 fF   122 fF    1.56 ns
ff_cold    g4, 90 µm   5.39 Ω    12.45 fF  34.7 fF   137 fF    2.32 ns
=========  ==========  ========  ========  ========  ========  ========

Per micrometre at tt a unit gives Ron·W = 0.60 kΩ·µm, Coff = 0.133 fF/µm,
Cj = 0.43 fF/µm and Cg = 1.44 fF/µm. The drawn metal between drain and
source adds 0.18 fF/µm. The gate-path conductance of the 180-degree bit,
Z0·ΣCg/τ, is 0.020 at ss_hot against the 0.06 line.

8. Cascade
==========

The cascade figures over the corners are given below (benches ``sparams``,
``noise`` and ``function``, extracted cores, .ci/run on 0ef0019).

=========  ==========  ==========  ===========  ===========  ============  ============
Corner     RMS phase   RMS ampl.   Return loss  Worst loss   Noise figure  Function,
           error       error                    13.6 GHz     at 85 C       worst state
=========  ==========  ==========  ===========  ===========  ============  ============
tt         3.89°       0.614 dB    10.5 dB      8.91 dB      10.46 dB      1.93°
ss_cold    3.93°       0.733 dB    10.5 dB      9.48 dB      11.73 dB      2.34°
ss_hot     5.58°       1.003 dB    10.6 dB      10.92 dB     11.78 dB      4.07°
ff_cold    6.02°       0.493 dB    10.5 dB      7.79 dB      9.84 dB       5.75°
=========  ==========  ==========  ===========  ===========  ============  ============

The RMS phase error is worst at the band edges at every corner. At ss_hot
and ff_cold the corner shift of the two T bits adds to the band dispersion,
and the stretch row of 5 degrees is missed there (design notes, section
19). The noise row runs at 85 C at every corner, which is why ss_cold,
with its slow devices and wcs passives, comes within 0.05 dB of ss_hot.

9. Spread between readings
==========================

The drawn switches can be read three ways by the kit's cards: the RF card
with one device a unit (signed off), the RF card with all units of a switch
merged into one device of their total ng and summed areas (the kit's
reading if the units shared one ring), and the standard card with one
device a unit. ``python3 design/readings.py CORNER`` reruns the finished
sparams and noise runs of commit b42f0c1 with the extracted netlist
rewritten, and gives the figures below. The spread is a representation
check beside the allocation of section 2, not a line of it (design review,
R19).

=========  ========  ========  ========  ========  ========  ========  ========  ========
Corner     Reading   Bit 1     Bit 2     Bit 4     Bit 8     RMS       Worst     Noise
                                                             phase     loss      figure
=========  ========  ========  ========  ========  ========  ========  ========  ========
tt         RF units  21.38°    44.62°    89.98°    179.04°   3.90°     8.91 dB   10.46 dB
tt         merged    20.60°    44.48°    79.67°    171.55°   15.21°    14.82 dB  15.88 dB
tt         standard  26.05°    49.97°    97.29°    195.61°   23.62°    6.49 dB   7.77 dB
ss_hot     RF units  20.47°    44.34°    90.77°    180.99°   5.58°     10.92 dB  11.78 dB
ss_hot     merged    20.23°    45.04°    81.11°    174.79°   12.69°    16.34 dB  16.90 dB
ss_hot     standard  25.16°    49.36°    96.19°    197.31°   25.11°    8.08 dB   8.88 dB
=========  ========  ========  ========  ========  ========  ========  ========  ========

The return loss reads 10.5, 7.9 and 10.7 dB at tt and 10.6, 8.9 and 8.6 dB
at ss_hot in the same order. Bit 1 to bit 8 are the relative phases of
states 1, 2, 4 and 8 at 13.6 GHz. The standard card gives every unit
lossless junctions and a whole device's fringe, so it reads less loss and
longer steps, and the merged reading loses 5 to 6 dB more through its one
bulk return.

10. Noise of a passive network
==============================

The noise bench is checked against the noise factor of a passive network,
F = 1 + (T/290 K)(L − 1) with L = (1 − |S22|²)/|S21|², taken from the same
state's S-parameters at the same temperature (``python3
design/noise_check.py ss_hot`` after the sparams and noise runs of commit
b42f0c1, 85 C). The measurement package holds the formula with tests on
resistive networks of known loss.

=====  ============  ============  ============
State  Noise bench   Formula       Difference
=====  ============  ============  ============
0      11.783 dB     11.704 dB     0.079 dB
15     8.091 dB      8.091 dB      0.0001 dB
=====  ============  ============  ============

Both agree within 0.1 dB, so the gate resistors, the bulk and junction
resistances of the RF card and the spirals all make their thermal noise.
State 0 reads 0.08 dB above the formula. In that state the on switches
carry 83 % of the output noise at tt (design review, section 4), and their
channels show a little more than thermal noise.

11. Crossings
=============

The shortest bench of each block was run once at the crossings that the
specification's ranges allow (``make crossings``, which records its
commands and figures in design/crossings.txt, commit 0d65fa8, extracted
cores on the RF card). Slow and cold is the sign-off corner ss_cold itself.
The crossing corners are listed below.

===================  =======  =======  ======  ==========  ==========
Corner               Process  Supply   Temp.   rhigh       MIM
===================  =======  =======  ======  ==========  ==========
ff_hot_low           ff       1.08 V   85 C    bcs         bcs
ss_cold_passive_bcs  ss       1.08 V   −40 C   bcs         bcs
ff_passive_wcs       ff       1.32 V   −40 C   wcs         wcs
===================  =======  =======  ======  ==========  ==========

An earlier passive crossing (ss at 85 C with rhigh and MIM at bcs) differed
from ss_hot only in the MIM corner, which touches the supply bypass alone,
and repeated its AC figures, so the slow passive crossing is now taken cold.
Its figures are given below with those of ss_cold, whose settling comes
from ``make corners-record`` (design/corners.txt, commit 0d65fa8).

===================  ============  ============  ===========  ===========  ==========  ==========
Corner               180-degree    90-degree     RMS phase    Return loss  Settling,   Settling,
                     step          step          error                     0 to 15     15 to 0
===================  ============  ============  ===========  ===========  ==========  ==========
ss_cold              179.45°       89.92°        3.92°        10.5 dB      3.38 ns     6.18 ns
ff_hot_low           177.48°       88.81°        6.08°        10.1 dB      2.65 ns     2.50 ns
ss_cold_passive_bcs  179.47°       89.92°        3.94°        10.5 dB      2.21 ns     3.97 ns
ff_passive_wcs       177.27°       88.24°        6.01°        10.5 dB      5.59 ns     3.68 ns
===================  ============  ============  ===========  ===========  ==========  ==========

Every block works and every row holds at the crossings. The slowest step
from 0 to 15 comes with fast switches and slow gate resistors
(ff_passive_wcs), where the low threshold and the longest gate time
constant meet, and it leaves 4.4 ns against the limit. The slowest step
back from 15 to 0 is at ss_cold (6.18 ns), where the highest threshold and
the slowest gate resistors meet. The limit applies to the step from 0 to
15 alone. No crossing was added as a row.

12. Five-bit mode
=================

The five-bit top badsel5 places the 11.25-degree bit at rfout, after the
45-degree bit, and keeps the four cores of badsel. Its own bit netlists
carry only their spirals, recentred on the 32-state table (design notes,
section 29). The bits alone at every corner are listed below as step,
loss in the reference and delay states, and worst return loss over the
band and both states (``signoff sim signoff/badsel5.toml bits --corner C``
on 340f8d8, extracted cores, switch units on the RF card).

=========  ================  ================  ================  ================  ================
Corner     11.25             22.5              45                90                180
=========  ================  ================  ================  ================  ================
tt         13.22°, 0.50 /    21.66°, 0.89 /    45.00°, 1.15 /    89.33°, 2.68 /    181.18°, 4.16 /
           0.12 dB, 17.3 dB  0.59 dB, 16.1 dB  1.02 dB, 13.4 dB  2.19 dB, 15.9 dB  3.13 dB, 16.4 dB
ss_cold    13.10°, 0.52 /    21.50°, 0.88 /    45.01°, 1.24 /    89.59°, 2.85 /    181.48°, 4.48 /
           0.13 dB, 17.2 dB  0.61 dB, 15.9 dB  1.06 dB, 13.2 dB  2.25 dB, 15.2 dB  3.20 dB, 16.3 dB
ss_hot     12.73°, 0.56 /    21.53°, 0.88 /    45.16°, 1.46 /    90.32°, 3.29 /    182.90°, 5.28 /
           0.14 dB, 17.0 dB  0.71 dB, 15.1 dB  1.21 dB, 12.5 dB  2.47 dB, 13.5 dB  3.47 dB, 15.2 dB
ff_cold    13.62°, 0.47 /    21.71°, 0.89 /    44.57°, 0.97 /    87.93°, 2.36 /    179.19°, 3.47 /
           0.11 dB, 17.6 dB  0.50 dB, 17.0 dB  0.87 dB, 14.4 dB  1.99 dB, 16.1 dB  2.87 dB, 18.7 dB
=========  ================  ================  ================  ================  ================

The lines that the fifth bit adds to the budget are given below.

================  =======================================================
Line              11.25-degree bit
================  =======================================================
Phase             about 2° long alone (12.73 to 13.62°), because the
                  cascade shortens it by about as much
Loss              0.47 to 0.56 dB in the reference state, within the
                  0.65 dB that the noise figure leaves at ss_hot
Return loss       17.0 dB or more alone. A lossless shunt susceptance that
                  gives 11.25° reflects at least sin 5.625° = 0.098 (20.2
                  dB) in each state with opposite signs, so no neighbour
                  cancels it in both, and the branch resistance adds the
                  rest. At rfout it meets only the 45-degree bit.
================  =======================================================

The return-loss line is judged on the cascade. With the fifth bit at
rfout the 32-state cascade holds 10.53 dB at tt, 10.45 dB at ss_cold, 10.43
dB at ss_hot and 10.23 dB at ff_cold, against 10.54, 10.49, 10.59 and 10.50
dB for badsel (``signoff sim signoff/badsel5.toml sparams --corner C`` on
6d9a036, and on 070651d for badsel, whose four-bit top is that of f5cbdd1). A first cut at rfin gave 8.69 dB at
ff_cold in the review of the five-bit plan (design review, E2), so the
place at rfout stands. State 0 loses 11.18 dB at ss_hot, 0.26 dB more than
badsel, and the noise figure reads 12.01 dB there (``signoff sim
signoff/badsel5.toml noise --corner ss_hot`` on 6d9a036).
