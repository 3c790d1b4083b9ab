==========================
Badsel error budget
==========================

1. Scope
========

The budget splits the phase error, loss, loss difference and return loss of
the shifter across its four bits. Every figure below names the bench and
the netlist that made it. All four cores are drawn, so the sign-off
configuration simulates them extracted, one device per finger with the
wiring capacitance that Magic finds, while the spirals, their leads and the
wires between bits stay SPICE models. The bench ``bits`` places each bit
alone between 50-ohm ports and is run at every corner by ``make blocks``.
The bench ``sparams`` is the whole cascade, run by ``signoff run``. Switch
figures come from the block benches ``switches_22`` to ``switches_180``,
also run by ``make blocks``.

2. Allocation
=============

The allocation that the bits were sized to is given below. Phase and return
loss are worst over band and corners.

======  ===========  ============  =====================  ==============  ============
Bit     Phase, band  Phase,        Loss at tt,            Loss difference Return loss
                     corners       worse state            ff_cold to      alone
                                                          ss_hot
======  ===========  ============  =====================  ==============  ============
22.5    ±0.4°        ±0.6°         0.8 dB                 ±0.2 dB         20 dB
45      ±0.7°        ±1.1°         1.0 dB                 ±0.2 dB         20 dB
90      ±1.7°        ±1.3°         1.8 dB                 ±0.4 dB         20 dB
180     ±3.4°        ±2.1°         2.8 dB                 ±0.65 dB        20 dB
======  ===========  ============  =====================  ==============  ============

With the four bit errors of one sign, the RMS error over 16 states is
sqrt((Σe² + (Σe)²)/4). The bit totals above give 6.5 degrees against the
limit of 8, and the band dispersion of a line reference alone sets a floor
of about 3.6 degrees.

The return-loss column does not add up to the cascade row by itself. Four
reflections of 0.1 (20 dB) in phase give 0.4, which is 8.0 dB, below the
limit of 9 (design review, R15). The cascade return loss is therefore
judged only by the ``sparams`` bench at every corner (section 7).

3. Inner-node T
===============

The 90-degree bit is one T and the 180-degree bit two T sections that share
the middle arm. Each series arm is a spiral bridged by a series switch, and
each shunt arm is a switch from the inner node to a node sh, with the shunt
spiral from sh to vss. With the switches on, the series spirals are
shorted, the inner node and sh merge, and the shunt spiral resonates their
fixed capacitance. With the switches off, the arms are the spirals in
parallel with the off-capacitance, and the inner node sees the drain
junction of the shunt switch and, through its off-capacitance, the source
junction behind the inductive sh node.

In the first cut the shunt switch sat behind the spiral, its drain junction
at sh and its source on vss. A femtofarad at sh then added 0.68 degrees of
step, all of it in the delay state, against 0.13 at the inner node (section
5). The junctions grow 11 % at ss_hot and shrink 10 % at ff_cold, so the
180-degree step moved ±5.4 degrees. In the inner-node T the two junctions
of the shunt switch sit at the inner node and at sh, where they pull the
step in opposite directions, and in the reference state both join the node
that the spiral resonates, so the reference state gains lag as they grow.
What is left of the junction lag at the inner node is offset by the
off-capacitance of the switches, which moves the other way (−3 % at ss_hot,
+3 % at ff_cold, section 6). Once drawn, about 0.16 fF per micrometre of
fixed metal between the source and drain fingers bridges every switch, and
it dilutes the corner shift further.

4. Bits alone
=============

The step of each bit at the band edges and centre, its loss in both states
at 13.6 GHz and its worst return loss over the band and both states are
listed below (bench ``bits``, extracted cores).

=========  ====  =======  =======  =======  ========  ==========  ==========  ======
Corner     Bit   Step at  Step at  Step at  Error at  Loss, ref.  Loss,       Return
                 13.4     13.6     13.8     13.6      state       delay       loss
=========  ====  =======  =======  =======  ========  ==========  ==========  ======
tt         22.5  22.62    22.86    23.12    +0.36     0.70 dB     0.23 dB     18.3
tt         45    44.87    45.44    46.05    +0.44     0.67 dB     0.49 dB     15.5
tt         90    88.63    90.07    91.58    +0.07     1.29 dB     0.96 dB     28.6
tt         180   176.02   180.02   184.33   +0.02     2.07 dB     2.08 dB     24.7
ss_cold    22.5  22.40    22.65    22.92    +0.15     0.75 dB     0.23 dB     18.0
ss_cold    45    44.89    45.47    46.08    +0.47     0.72 dB     0.49 dB     15.2
ss_cold    90    88.67    90.11    91.62    +0.11     1.37 dB     0.95 dB     26.8
ss_cold    180   175.95   179.95   184.27    −0.05    2.21 dB     2.09 dB     24.0
ss_hot     22.5  21.97    22.24    22.52     −0.26    0.86 dB     0.25 dB     17.3
ss_hot     45    44.98    45.58    46.22    +0.58     0.85 dB     0.55 dB     14.4
ss_hot     90    88.92    90.37    91.90    +0.37     1.60 dB     1.01 dB     22.0
ss_hot     180   176.11   180.18   184.60   +0.18     2.59 dB     2.18 dB     20.8
ff_cold    22.5  22.84    23.07    23.32    +0.57     0.61 dB     0.21 dB     19.3
ff_cold    45    44.65    45.20    45.79    +0.20     0.59 dB     0.45 dB     16.7
ff_cold    90    88.10    89.54    91.05     −0.46    1.16 dB     0.95 dB     22.4
ff_cold    180   175.78   179.76   184.04    −0.24    1.85 dB     2.03 dB     20.7
=========  ====  =======  =======  =======  ========  ==========  ==========  ======

Against the allocation, the bits stand as follows.

* Corners. Every bit is inside its allocation. From ss_hot to ff_cold the
  180-degree step stays within +0.18 and −0.24 degrees and the 90-degree
  step within +0.37 and −0.46.
* Band. The 180-degree bit moves ±4.2 degrees over the band at tt against
  ±3.4, because the finger metal bridges its arms and sharpens their
  resonance. The other bits are inside. The cascade still holds 4.3
  degrees RMS (section 7).
* Loss. The worse state of each bit is inside its allocation at tt (0.70,
  0.67, 1.29 and 2.08 dB).
* Loss difference. The 180-degree bit is balanced to 0.01 dB at tt. The
  reference state of the 90-degree bit loses 0.33 dB more than its delay
  state, and that of the small bits 0.2 to 0.5 dB more, because their
  series switch carries the whole line current.
* Return loss. The 90 and 180-degree bits hold 20 dB at every corner. The
  22.5 and 45-degree bits fell to 17.3 and 14.4 dB at ss_hot once drawn
  (design notes, section 9).

5. Lag per femtofarad
=====================

The lag that each state gains when 1 fF is added at one node of a bit, and
the change of its step, is given below (``python3 design/sensitivity.py
node CORNER`` after the bench ``bits``). Nodes in and sh1 and m1 stand for
their mirror images out, sh2 and m2.

=========  ====  ====  ==========  ==========  ========
Netlist    Bit   Node  Reference   Delay       Step
=========  ====  ====  ==========  ==========  ========
first cut  90    mid   0.122°      0.229°      +0.108°
first cut  90    shm   0.000°      0.723°      +0.723°
first cut  180   m1    0.119°      0.247°      +0.128°
first cut  180   sh1   0.000°      0.683°      +0.683°
schematic  90    mid   0.116°      0.197°      +0.082°
schematic  90    shm   0.113°      0.002°      −0.111°
schematic  180   m1    0.118°      0.255°      +0.137°
schematic  180   sh1   0.117°      0.010°      −0.107°
extracted  90    mid   0.118°      0.216°      +0.099°
extracted  90    shm   0.114°      0.018°      −0.096°
extracted  180   m1    0.125°      0.239°      +0.114°
extracted  180   sh1   0.123°      0.099°      −0.024°
=========  ====  ====  ==========  ==========  ========

All rows are at tt. The first-cut rows ran on commit 8420a1b with this
script; the schematic rows on the inner-node schematic of commit 867ef70
(series switches 200 and 250 µm). At the port nodes every netlist gains
0.12 degrees in both states and the step moves by less than 0.02. At
ss_hot and ff_cold the extracted figures differ from those at tt by at
most 0.01 degrees per femtofarad.

6. Sensitivity to switch width
==============================

The change of each bit when every switch of its core is made 10 % wider,
fingers kept, is given below (``signoff sim design/schematic.toml bits
--corner CORNER``, then ``python3 design/sensitivity.py width CORNER
schematic``, schematic cores at the drawn sizes, spirals tuned for the
extracted cores).

=====  ============  ===============  ===============  =============
Bit    Corner        Step             Loss, reference  Loss, delay
=====  ============  ===============  ===============  =============
22.5   tt            +0.54°           −0.046 dB        +0.014 dB
45     tt            +0.89°           −0.047 dB        +0.036 dB
90     tt            +1.64°           −0.109 dB        −0.051 dB
180    tt            +3.84°           −0.203 dB        −0.065 dB
22.5   ss_hot        +0.66°           −0.050 dB        +0.018 dB
45     ss_hot        +0.96°           −0.057 dB        +0.046 dB
90     ss_hot        +1.65°           −0.109 dB        −0.025 dB
180    ss_hot        +3.69°           −0.204 dB        −0.031 dB
22.5   ff_cold       +0.47°           −0.042 dB        +0.011 dB
45     ff_cold       +0.85°           −0.042 dB        +0.028 dB
90     ff_cold       +1.65°           −0.114 dB        −0.072 dB
180    ff_cold       +4.02°           −0.210 dB        −0.098 dB
=====  ============  ===============  ===============  =============

The first-cut T bits moved +5.9 and +13.4 degrees for the same change at
tt. The switches of core_180 at 13.6 GHz are listed below (block bench
``switches_180``, extracted devices without the core's wiring). Switches
are named after their gate net.

=========  ===========  ========  ========  ========  ========  ========
Corner     Switch       Ron       Coff      Cj        Cg        Rg·Cg
=========  ===========  ========  ========  ========  ========  ========
tt         g1, 140 µm   4.26 Ω    31.8 fF   34.8 fF   207 fF    3.36 ns
ss_cold    g1, 140 µm   4.78 Ω    31.5 fF   35.8 fF   202 fF    4.75 ns
ss_hot     g1, 140 µm   5.82 Ω    30.9 fF   38.6 fF   198 fF    2.13 ns
ff_cold    g1, 140 µm   3.46 Ω    32.8 fF   31.3 fF   215 fF    3.08 ns
tt         g4, 150 µm   3.98 Ω    34.0 fF   39.0 fF   221 fF    3.37 ns
=========  ===========  ========  ========  ========  ========  ========

Per micrometre at tt the extracted device gives Ron·W = 0.60 kΩ·µm,
Coff = 0.227 fF/µm, Cj = 0.249 fF/µm and Cg = 1.48 fF/µm. The same
switch on the schematic, one device of 14 fingers, gives 0.13 and
1.09 fF/µm, so the finger-by-finger model adds about 70 % to Coff and
36 % to Cg, and the gate time constant grows from 2.5 to 3.4 ns. On top of
Coff come 0.164 fF/µm of finger metal. The gate-path conductance of the
180-degree bit, Z0·ΣCg/τ, is 0.024 at ss_hot against the 0.06 line.

7. Cascade
==========

The cascade figures over the corners are given below (benches ``sparams``
and ``noise``, extracted cores).

=========  ==============  ==============  ============  ============
Corner     RMS phase       RMS amplitude   Return loss   Noise figure
           error           error                         at 85 C
=========  ==============  ==============  ============  ============
tt         4.26°           0.313 dB        14.0 dB       5.86 dB
ss_cold    4.05°           0.377 dB        12.9 dB       6.60 dB
ss_hot     4.04°           0.553 dB        11.0 dB       6.70 dB
ff_cold    4.11°           0.265 dB        12.8 dB       5.65 dB
=========  ==============  ==============  ============  ============

The RMS phase error is worst at the band edges at every corner, where the
dispersion of the line references dominates. At 13.6 GHz no state is off
by more than 1.4 degrees at tt.

8. Crossings
============

The shortest bench of each block was run once at the crossings that the
specification's ranges allow (``make crossings``, which records its
commands and figures in design/crossings.txt, commit cac38ac, extracted
cores). Slow and cold is the sign-off corner ss_cold itself. The crossing
corners are listed below.

==============  =======  =======  ======  ==========  ==========
Corner          Process  Supply   Temp.   rhigh       MIM
==============  =======  =======  ======  ==========  ==========
ff_hot_low      ff       1.08 V   85 C    bcs         bcs
ss_passive_bcs  ss       1.08 V   85 C    bcs         bcs
ff_passive_wcs  ff       1.32 V   −40 C   wcs         wcs
==============  =======  =======  ======  ==========  ==========

Their figures are given below, with ss_cold from ``signoff run``.

==============  ============  ============  ===========  ===========  ==========
Corner          180-degree    90-degree     RMS phase    Return loss  Settling,
                step          step          error                     0 to 15
==============  ============  ============  ===========  ===========  ==========
ss_cold         179.95°       90.11°        4.05°        12.9 dB      4.56 ns
ff_hot_low      179.68°       89.65°        4.29°        14.8 dB      3.82 ns
ss_passive_bcs  180.18°       90.37°        4.04°        11.0 dB      2.79 ns
ff_passive_wcs  179.78°       89.55°        4.05°        12.7 dB      7.35 ns
==============  ============  ============  ===========  ===========  ==========

Every block works and every row holds at the crossings. The longest
settling comes with fast switches and slow gate resistors (ff_passive_wcs),
where the low threshold and the longest gate time constant meet, and it
leaves 2.6 ns against the limit. No crossing was added as a row. The
ss_passive_bcs case differs from ss_hot only in the MIM corner, which
touches the supply bypass alone, and gives the same AC figures.
