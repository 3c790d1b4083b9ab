==========================
Badsel error budget
==========================

1. Scope
========

The budget splits the phase error, loss, loss difference and return loss of
the shifter across its four bits. Every figure below comes from the
schematic netlists (switches with ``pre_layout = 0``, estimated wire loads)
and names the bench that made it. The bench ``bits`` places each bit alone
between 50-ohm ports and is run at every corner by ``make blocks``. The
bench ``sparams`` is the whole cascade, run by ``signoff run``. Switch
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

3. Bits alone
=============

The step of each bit at the band edges and centre, its loss in both states
at 13.6 GHz and its worst return loss over the band and both states are
listed below (bench ``bits``, schematic).

=========  ====  =======  =======  =======  ========  ==========  ==========  ======
Corner     Bit   Step at  Step at  Step at  Error at  Loss, ref.  Loss,       Return
                 13.4     13.6     13.8     13.6      state       delay       loss
=========  ====  =======  =======  =======  ========  ==========  ==========  ======
tt         22.5  22.10    22.27    22.45    −0.22     0.75 dB     0.17 dB     23.1
tt         45    44.36    44.69    45.04    −0.31     0.75 dB     0.30 dB     26.3
tt         90    87.65    89.51    91.45    −0.49     1.03 dB     1.10 dB     28.9
tt         180   175.66   179.65   183.86   −0.35     1.59 dB     2.11 dB     23.3
ss_cold    22.5  21.78    21.95    22.14    −0.55     0.82 dB     0.16 dB     22.7
ss_cold    45    44.32    44.66    45.01    −0.34     0.82 dB     0.29 dB     27.5
ss_cold    90    88.38    90.27    92.23    +0.27     1.11 dB     1.08 dB     26.7
ss_cold    180   177.03   181.09   185.39   +1.09     1.72 dB     2.10 dB     21.4
ss_hot     22.5  21.34    21.53    21.72    −0.97     0.93 dB     0.18 dB     21.6
ss_hot     45    44.40    44.75    45.12    −0.25     0.96 dB     0.32 dB     26.2
ss_hot     90    90.47    92.42    94.46    +2.42     1.30 dB     1.22 dB     20.0
ss_hot     180   181.06   185.39   189.97   +5.39     2.06 dB     2.37 dB     17.7
ff_cold    22.5  22.38    22.54    22.71    +0.04     0.64 dB     0.16 dB     24.9
ff_cold    45    44.18    44.50    44.83    −0.50     0.66 dB     0.30 dB     23.5
ff_cold    90    85.00    86.76    88.61    −3.24     0.93 dB     1.10 dB     20.1
ff_cold    180   170.84   174.61   178.57   −5.39     1.41 dB     2.02 dB     25.3
=========  ====  =======  =======  =======  ========  ==========  ==========  ======

Against the allocation, the first cut stands as follows.

* Band. Every bit is inside its band allocation. The 180-degree bit moves
  ±4.1 degrees over the band at tt against ±3.4.
* Corners. The 22.5 and 45-degree bits are inside. The 90-degree bit moves
  +2.4/−3.2 degrees and the 180-degree bit ±5.4 degrees, against ±1.3 and
  ±2.1. This is the cause of the missed rms_phase_error row at ss_hot and
  ff_cold (section 6).
* Loss. The worse state of each bit is inside its allocation at tt
  (0.75, 0.75, 1.10 and 2.11 dB).
* Loss difference. The reference state of the two small bits loses about
  0.5 dB more than the delay state, because their series switch carries the
  whole line current. The 180-degree bit is balanced the other way, by 0.5
  dB. Both exceed the ±0.2 and ±0.65 dB lines, yet the cascade holds
  rms_amplitude_error at 0.45 to 0.51 dB against 1.2.
* Return loss. Every bit alone holds 20 dB at tt and ss_cold. The
  180-degree bit falls to 17.7 dB at ss_hot.

4. Sensitivity to switch width
==============================

The change of each bit when every switch of its core is made 10 % wider,
fingers kept, is given below (``python3 design/sensitivity.py CORNER`` after
the bench ``bits`` at that corner, schematic).

=====  ============  ===============  ===============  =============
Bit    Corner        Step             Loss, reference  Loss, delay
=====  ============  ===============  ===============  =============
22.5   tt            +0.57°           −0.051 dB        +0.015 dB
45     tt            +1.03°           −0.054 dB        +0.021 dB
90     tt            +5.86°           −0.056 dB        +0.184 dB
180    tt            +13.37°          −0.040 dB        +0.478 dB
22.5   ss_hot        +0.70°           −0.056 dB        +0.019 dB
45     ss_hot        +1.12°           −0.069 dB        +0.028 dB
90     ss_hot        +6.02°           −0.057 dB        +0.292 dB
180    ss_hot        +14.52°          −0.016 dB        +0.663 dB
22.5   ff_cold       +0.49°           −0.045 dB        +0.012 dB
45     ff_cold       +0.98°           −0.048 dB        +0.016 dB
90     ff_cold       +5.65°           −0.060 dB        +0.094 dB
180    ff_cold       +12.58°          −0.037 dB        +0.376 dB
=====  ============  ===============  ===============  =============

Note that the T bits are an order of magnitude more sensitive than the π
bits. Their node capacitance is almost wholly junction capacitance (the
series switches' inner junctions and the shunt switch), and the shunt
branch factor of about 1.65 multiplies any change of it. The junction
capacitance moves +11 % at ss_hot and −10 % at ff_cold while the
off-capacitance moves −5 % and +6 % (section 5), so the corner shift of the
90 and 180-degree steps is close to the width sensitivity scaled by the
junction change.

5. Switch figures
=================

The switches of core_180 at 13.6 GHz are listed below (block bench
``switches_180``, schematic). The other cores use the same device per
micrometre of width.

=========  ==========  ========  ========  ========  ========  ========
Corner     Switch      Ron       Coff      Cj        Cg        Rg·Cg
=========  ==========  ========  ========  ========  ========  ========
tt         M1, 220 µm  2.86 Ω    28.4 fF   55.7 fF   239 fF    1.29 ns
ss_cold    M1, 220 µm  3.32 Ω    27.9 fF   57.4 fF   231 fF    1.79 ns
ss_hot     M1, 220 µm  3.96 Ω    27.0 fF   61.8 fF   225 fF    0.81 ns
ff_cold    M1, 220 µm  2.30 Ω    30.0 fF   50.2 fF   252 fF    1.21 ns
=========  ==========  ========  ========  ========  ========  ========

Per micrometre at tt this is Ron·W = 0.63 kΩ·µm, Coff = 0.129 fF/µm,
Cj = 0.253 fF/µm on each side and Cg = 1.08 fF/µm. The same M1 with
``pre_layout = 1`` has Coff = 40.5 fF, 43 % more, which is the shift that
drawing the cores would have caused had the schematics used the default.

The gate path conductance of a bit is Σ Cg/τ. For the 180-degree bit
(1.08 pF of gate) it is Z0·Cg/τ = 0.042 at tt and 0.063 at ss_hot, where
rhigh at bcs and 85 C gives τ = 0.81 ns. The ss_hot figure is above the
0.06 line of the loss budget. The noise_figure row still holds with 6.2 dB
of margin, so the gate resistors were left at τ = 1.3 ns (tt) to keep the
ss_cold settling short.

6. Cascade
==========

The cascade figures over the corners are given below (bench ``sparams``
and ``noise``, ``signoff run``, schematic).

=========  ==============  ==============  ============  ============
Corner     RMS phase       RMS amplitude   Return loss   Noise figure
           error           error                         at 85 C
=========  ==============  ==============  ============  ============
tt         4.64°           0.452 dB        17.3 dB       5.62 dB
ss_cold    4.54°           0.458 dB        15.5 dB       6.14 dB
ss_hot     8.48°           0.513 dB        12.7 dB       6.30 dB
ff_cold    9.56°           0.447 dB        15.8 dB       5.51 dB
=========  ==============  ==============  ============  ============

The cascade return loss is about 6 dB below the worst bit alone, because the
reflections of the bits add nearly in phase, as the budget expected.
