==========================================================
Badsel: four-bit passive phase shifter, 13.4 to 13.8 GHz
==========================================================

1. Design
=========

Badsel is a four-bit passive phase shifter IP on IHP SG13G2 for the
receive path of a Ku-band beamformer. It gives 16 states of 22.5 degrees
from 13.4 to 13.8 GHz between 50-ohm ports and draws no bias current, so
its loss is the noise figure that it adds ahead of the array combiner.

Each bit is an embedded-switch filter. Its sg13_lv_nmos switches and lumped
spirals form the network, and the off-capacitance of the switches is every
filter capacitor, so the core holds no capacitor but the cap_cmim supply
bypass. With its pin low a bit is a direct line, and with its pin high a
low-pass section that delays the signal by the bit's step. The 22.5 and
45-degree bits are π sections. The 90-degree bit is a T, and the 180-degree
bit two T sections, in which each shunt switch sits at the inner node with
its spiral to vss, so that the steps hold over the corners. One CMOS
inverter a bit drives every switch gate of that bit through its own rhigh
resistor. Every switch is a row of single-finger units, each inside its own
substrate ring, so that the PDK's RF transistor model reads the drawn
switch exactly as sign-off simulates it.

The switch, resistor and inverter core of each bit is drawn by a Magic Tcl
script and extracted. The spirals stay outside the cores as lumped models
with a Q of 15, so every figure in this datasheet marked "extracted" comes
from the extracted cores, one RF-card device a unit, with the spirals,
their leads and the wires between bits as SPICE models.

2. Block diagram
================

The bits are placed in the order below, so that the two π bits, which
match best, face the ports.

::

        b0        b3        b2        b1          state pins
        |         |         |         |
       inv       inv       inv       inv          one inverter a bit, on vdd
        | rhigh   | rhigh   | rhigh   | rhigh     one resistor a switch gate
  rfin --[ 22.5 ]--[ 180  ]--[  90  ]--[  45  ]-- rfout
           pi        2 T       T        pi        low-pass form when the pin is 1

3. Pins
=======

The top cell ``badsel`` (spice/badsel.spice) has the pins below.

=======  ======  =====================================================
Pin      Kind    Description
=======  ======  =====================================================
rfin     RF      port 1, 50 ohm, held at 0 V DC by the port spirals
rfout    RF      port 2, 50 ohm, held at 0 V DC by the port spirals
b0       input   22.5-degree bit, 1 adds the delay
b1       input   45-degree bit
b2       input   90-degree bit
b3       input   180-degree bit
vdd      supply  inverters only
vss      ground  RF ground, substrate and inverters
=======  ======  =====================================================

State n is the word b3 b2 b1 b0, and its ideal phase is n × 22.5 degrees
behind state 0. The RF pins are DC-grounded through the bits' port spirals,
so a signal that carries a DC level must be AC-coupled.

The requirements on the pins are listed below. Every bench drives the state
pins to the rails through 100 ohm with 100 ps edges, and the figures of
section 5 hold for that drive.

==================  ===========================================================
Item                Requirement
==================  ===========================================================
State pin levels    0 V and vdd, driven by CMOS logic on the same vdd
State pin edges     100 ps in every bench; at most 1 ns (estimate, not simulated)
Floating state pin  not allowed
RF port ESD         provided by the integrator
==================  ===========================================================

Each state pin drives one plain inverter, and every switch gate of the bit
hangs on that inverter's output through its rhigh resistor. A pin that
floats or rests between the rails leaves the inverter near mid-rail, where
it draws crowbar current from vdd and leaves every switch of the bit half
on, so the bit's phase and loss are undefined. A slow edge holds the bit in
that condition for its own length and adds about that length to the
settling, so an edge of 1 ns keeps the slowest settling (6.18 ns, section 5)
inside 10 ns. That bound is an estimate and was not simulated. The RF ports
carry no ESD protection, because any protection device would load the
50-ohm line and change the match and the steps. ESD protection of rfin and
rfout belongs to the integrator, and its capacitance must be counted with
the port spirals (section 11).

4. Operating conditions
=======================

The circuit is specified over the conditions below. The four sign-off
corners combine them as listed in section 5.

=========================  ======================================
Condition                  Range
=========================  ======================================
Supply vdd                 1.08 to 1.32 V (sg13_lv devices)
Temperature                −40 to 85 °C
State pins                 CMOS levels, 0 V and vdd
Source and load impedance  50 ohm
RF input level             −10 dBm in the transient benches
=========================  ======================================

The sign-off corners are listed below. Each corner also sets the rhigh and
MIM corners of the PDK.

=========  =======  ======  =======  ==================
Corner     Process  vdd     Temp     rhigh, MIM
=========  =======  ======  =======  ==================
tt         tt       1.20 V  27 °C    typical
ss_cold    ss       1.08 V  −40 °C   wcs, wcs
ss_hot     ss       1.08 V  85 °C    bcs, wcs
ff_cold    ff       1.32 V  −40 °C   bcs, bcs
=========  =======  ======  =======  ==================

5. Electrical characteristics
=============================

The table below gives every row of the specification with its limit, its
typical figure (tt) and its worst corner. Every figure comes from
.ci/run (``signoff run signoff/badsel.toml``) on commit 95f47d9 in a clean
clone with an empty HOME.
Phase error is taken against ideal steps relative to state 0, amplitude
error about the mean loss of the 16 states, and every error is untrimmed.
The function bench runs every code in its own deck, with the pins held at
that code from the operating point on, and takes its phase over 13 periods
after a 0.5 ns lead-in. A deck whose operating point failed fails the bench.
The transitions between codes are timed by the switching bench, in both
directions.

==================================  ===========  ==========  ================  =========  =========
Parameter                           Limit        Typical     Worst corner      Source     Bench
==================================  ===========  ==========  ================  =========  =========
RMS phase error, 13.4 to 13.8 GHz   ≤ 8°         3.89°       6.02° ff_cold     extracted  sparams
Worst state error, transient        ≤ 11.25°     1.92°       5.73° ff_cold     extracted  function
RMS amplitude error, 13.6 GHz       ≤ 1.2 dB     0.614 dB    1.003 dB ss_hot   extracted  sparams
Noise figure, worst state, 85 °C    ≤ 12.5 dB    10.46 dB    11.78 dB ss_hot   extracted  noise
Return loss, every state, band      ≥ 9 dB       10.5 dB     10.49 dB ss_cold  extracted  sparams
Settling, word 0 to 15, 5°          ≤ 10 ns      3.38 ns     3.38 ns tt        extracted  switching
Sigma of state 8, 30 samples        ≤ 2°         0.015°      tt only           extracted  mismatch
Static supply current               ≤ 1 µA       0.037 µA    tt only           extracted  idle
Model against transistors, phase    ≤ 1.5°       0.045°      0.065° ss_cold    model      model
Input P1dB (stretch)                ≥ +5 dBm     +1.26 dBm   tt only           extracted  linearity
RMS phase error (stretch)           ≤ 5°         3.89°       6.02° ff_cold     extracted  sparams
==================================  ===========  ==========  ================  =========  =========

The worst corner is taken over the four sign-off corners. Inside the
operating conditions of section 4, the RMS phase error is largest at the
ss process, 85 °C and 1.32 V, just under the limit. That condition lies
outside the sign-off corners and the crossings record, so no figure from
a recorded run is given for it.

The two stretch rows are missed (section 16). Further figures without a
limit are listed below.

==================================  ================  ==================  =========  =========
Parameter                           Typical (tt)      Other corners       Source     Bench
==================================  ================  ==================  =========  =========
Insertion loss, 13.6 GHz            6.66 to 8.91 dB   10.92 dB ss_hot     extracted  sparams
Settling, word 15 to 0              3.38 ns           6.18 ns ss_cold     extracted  switching
Noise figure, best state, 85 °C     7.59 dB           8.09 dB ss_hot      extracted  noise
==================================  ================  ==================  =========  =========

The settling in both directions and the input compression point were run
once at each sign-off corner (``make corners-record``, which records its
commands and figures in design/corners.txt, commit 0d65fa8, extracted
cores). The settling was also run at the crossings of the specification's
ranges (``make crossings``, design/crossings.txt, same commit), and the
slowest of those is listed with them. The compression bench runs state 15,
which ``make compression`` found the worst of the 16 states at tt on the
earlier standard-card cores (section 7). The other states were not run at
these corners.

=======================  =================  =================  ==========
Corner                   Settling, 0 to 15  Settling, 15 to 0  Input P1dB
=======================  =================  =================  ==========
tt                       3.38 ns            3.38 ns            +1.26 dBm
ss_cold                  3.38 ns            6.18 ns            +2.67 dBm
ss_hot                   1.91 ns            3.09 ns            +1.03 dBm
ff_cold                  3.38 ns            2.35 ns            +1.48 dBm
ff_passive_wcs crossing  5.59 ns            3.68 ns            not run
=======================  =================  =================  ==========

The slowest step from 0 to 15 takes 5.59 ns, at the crossing of fast
switches with slow gate resistors (ff_passive_wcs), and the slowest step
back from 15 to 0 takes 6.18 ns at ss_cold. Both lie inside the 10 ns that
the specification allows for the step from 0 to 15. The settling time is
resolved to one window of two carrier periods (0.147 ns). The circuit
compresses first at ss_hot (+1.03 dBm) and last at ss_cold (+2.67 dBm).

The mismatch row draws the PDK's mismatch libraries at tt: each transistor
gets its own threshold, mobility, width and length offset, and each rhigh
gate resistor and the cap_cmim bypass their own value. The libraries do not
vary junction areas, the drawn wiring or the spirals, so the row's sigma
covers none of those. The switch junctions are taken from the drawn
diffusion and follow only the global corner.

The worst insertion loss of the 16 states at 13.6 GHz is always that of
state 0: 8.91 dB at tt, 9.48 dB at ss_cold, 10.92 dB at ss_hot and 7.79 dB
at ff_cold. The noise figure follows the loss, because the circuit is
passive, and at ss_hot it agrees with the available loss at 85 C within
0.08 dB (error budget, section 10).

The figures depend on how the PDK's models read the drawn switches. Read
with the RF card one device a unit, as signed off, the circuit gives the
figures above. If the units of each switch were read as one merged RF
device, as the PDK would read a switch inside one ring, the loss would
rise by 5 to 6 dB and the RMS phase error to 12.7 to 15.2 degrees, and the
standard card read unit by unit gives 23.6 to 25.1 degrees with 2 to 3 dB
less loss (error budget, section 9). That spread between the PDK's own
cards is the model uncertainty of this IP. The signed-off reading is the
one that the PDK's RF device was fitted on, one finger inside one ring, so
it is the reading to design with, and the other two bound how far a
different model of the same drawing would move the figures.

6. States at 13.6 GHz
=====================

The 16 states at tt and 13.6 GHz are listed below (sparams bench, commit
b42f0c1, extracted cores).

=====  ==========  ==========  ========  ========  ========
State  Phase (°)   Error (°)   IL (dB)   S11 (dB)  S22 (dB)
=====  ==========  ==========  ========  ========  ========
0          0.00       0.00      8.913     −20.1     −19.7
1         21.38      −1.12      8.396     −14.5     −16.9
2         44.62      −0.38      8.620     −18.8     −16.6
3         65.52      −1.98      8.067     −13.6     −15.4
4         89.98      −0.02      8.351     −18.4     −20.7
5        111.89      −0.61      7.784     −16.4     −20.3
6        135.86      +0.86      8.034     −18.7     −21.2
7        158.31      +0.81      7.510     −17.3     −18.4
8        179.04      −0.96      8.152     −12.3     −20.6
9        202.75      +0.25      7.323     −30.7     −18.7
10       224.85      −0.15      7.831     −12.3     −21.3
11       247.98      +0.48      6.956     −23.3     −21.7
12       268.48      −1.52      7.788     −11.1     −19.7
13       292.84      +0.34      6.898     −25.1     −25.6
14       313.03      −1.97      7.503     −10.9     −16.2
15       338.04      +0.54      6.662     −22.9     −16.8
=====  ==========  ==========  ========  ========  ========

The noise figure of each state at 85 °C ranges from 8.09 dB (state 15) to
11.78 dB (state 0) at ss_hot and from 7.59 to 10.46 dB at tt.

7. Typical curves
=================

Every plot below was drawn by ``make plots`` on commit a4af41b, whose
circuit is that of b42f0c1 (design/plots.py), from the extracted cores.

.. figure:: plots/phase.png

   Relative phase of the 16 states against frequency, tt.

.. figure:: plots/loss.png

   Insertion loss and return loss of the 16 states against frequency, tt.

.. figure:: plots/noise.png

   Noise figure of each state at 13.6 GHz and 85 °C, ss_hot and tt.

.. figure:: plots/switching.png

   Output phase at 13.6 GHz while the word steps from 0 to 15, tt.

.. figure:: plots/compression.png

   Output power and gain of state 15 against input power at 13.6 GHz, tt.
   ``make compression`` found state 15 the worst of the 16 on the earlier
   standard-card cores (design/compression_tt.txt, commit 85cf861). It has
   not been run on the RF card, where one state takes about 14 minutes.

8. Wide sweep
=============

The model carries the sweep from 9.6 to 17.6 GHz in 0.2 GHz steps for all
16 states of badsel and all 32 of badsel5 at the four corners (``make
sweep`` on 54f18ca, whose only uncommitted change was to README.md, which
the run does not read; recorded in design/sweep.csv and design/sweep5.csv with relative
phase, phase error, loss and return loss of each state and frequency, and
in design/sweep_check.txt). Outside the band the steps drift far from
their ideal values, as a filter shifter's do, and the RMS phase error
reaches 107 to 111 degrees at the ends of the sweep.

.. figure:: plots/sweep.png

   Phase error of the 16 states at tt and RMS phase error at each corner,
   model, 9.6 to 17.6 GHz. The shaded band is 13.4 to 13.8 GHz.

Each state's error is drawn continuously over frequency and lies within
±180 degrees at 13.6 GHz, so states 14 and 15 run past 180 degrees near
17 GHz. The RMS curves take the errors wrapped into ±180 degrees, as the
row defines them.

The same run compared the model with the transistors at both ends of the
sweep and at its centre. The worst difference of relative phase over the
states is listed below for both tops, so that the sweep can be read with
that margin.

=========  =======================  =======================
Corner     badsel, 9.6 / 13.6 /     badsel5, 9.6 / 13.6 /
           17.6 GHz                 17.6 GHz
=========  =======================  =======================
tt         0.054 / 0.045 / 0.032°   0.056 / 0.050 / 0.034°
ss_cold    0.045 / 0.065 / 0.037°   0.046 / 0.071 / 0.040°
ss_hot     0.082 / 0.030 / 0.037°   0.086 / 0.038 / 0.038°
ff_cold    0.058 / 0.029 / 0.035°   0.059 / 0.034 / 0.037°
=========  =======================  =======================

The model switch carries the RF card's own junction, bulk and gate
network, and the gate resistor's charge to the body at each end, so the
model holds across the whole sweep (section 13). Before that change the
model was 4.5 to 7.8 degrees off at 17.6 GHz (design notes, section 31).

9. Yield
========

A Monte Carlo on the model gives the RMS phase error over 13.4 to 13.8 GHz
at tt, 1.20 V and 27 C (``make yield`` on commit 3c17e71, recorded in
design/yield.txt). The global process is drawn from the PDK's statistical
libraries (mos_tt_stat, res_typ_stat and cap_typ_stat), one draw a seed and
the same in every switch and core, and it moves the RF card as well as the
standard card. Each switch also draws its own mismatch from the PDK's
mismatch libraries with its own seed. The block benches simulated 100
global draws and 30 mismatch samples, and the model was run for all 3000
pairs, with the two deviations of each switch figure added. Each mismatch
sample is therefore used 100 times. The spirals, their leads, the drawn
wiring and the junction areas stay at their nominal values, because the
PDK's libraries do not vary them. The spreads are listed below as sigma in
shares of the nominal figure, medians over the switches.

=======================  ==============  ==============
Figure                   Process σ       Mismatch σ
=======================  ==============  ==============
On-resistance            5.006 %         0.338 %
Junction, off            2.452 %         0.195 %
Junction, on             2.300 %         0.152 %
Bulk resistance, off     0.472 %         0.328 %
Gate capacitance, on     0.927 %         0.687 %
Gate resistor            7.981 %         2.685 %
=======================  ==============  ==============

The results are listed below.

==========================  ==================  ==================
Figure                      Process alone       Process and
                                                mismatch
==========================  ==================  ==================
Samples                     100                 3000
Nominal                     4.012°              4.012°
Mean                        4.655°              4.655°
σ                           0.594°              0.591°
Worst sample                6.229°              6.284°
Within 8°                   100 of 100          3000 of 3000
==========================  ==================  ==================

The spread of the sign-off corners is wider than this process spread,
because it adds temperature and supply, and it is covered by the rows
themselves (section 5).

10. Layout
==========

Each core is drawn by its script in layout/ (``make layout``) and signed
off in its own configuration (signoff/core_NN.toml): no DRC error, an LVS
match and the step error of its bit alone on the extracted core at every
corner. Every switch is a row of 10 µm single-finger units (8 µm in the
shunt switches of core_22), each in its own substrate ring, with ground
bars on Metal1 to Metal5 outside the rows and vss pins on Metal5 at both
ends of the core. The kit's deck measures the spaces beside wide lines
(M1.e, M1.f, Mn.e, Mn.f) between a metal's wide part and the rest of it as
two layers, which passes a gap inside one polygon (design notes, section
34); layout/wide_space.py measures those gaps on Metal1 to Metal5 of every
core in the tests. The areas and wiring come from ``signoff run
signoff/core_NN.toml`` on commit b42f0c1, on 35898b9 for core_11 and on
93a11f7 for core_22 and core_45.

=========  ==========  ===========  ====================
Core       Area        Wiring       Step error, worst
=========  ==========  ===========  ====================
core_11    1158 µm²    66 fF        2.37° ff_cold
core_22    1156 µm²    64 fF        1.14° ff_cold
core_45    1782 µm²    125 fF       0.61° ff_cold
core_90    2660 µm²    274 fF       1.76° ff_cold
core_180   3801 µm²    394 fF       2.72° ff_cold
=========  ==========  ===========  ====================

.. figure:: plots/layout_core_11.png

   core_11: shunt switch of six 10 µm units from sig to sh, its driver west
   of the gate strap and the bypass east of it.

.. figure:: plots/layout_core_22.png

   core_22: series switch of two 10 µm units, two shunt switches of two
   8 µm units.

.. figure:: plots/layout_core_45.png

   core_45: series switch of ten units, two shunt switches of three units.

.. figure:: plots/layout_core_90.png

   core_90: series switches of twelve units, shunt switch of nine units.

.. figure:: plots/layout_core_180.png

   core_180: series switches of ten, nine and ten units, shunt switches of
   nine units.

11. Spirals
===========

The spirals are outside the IP, and the integrator draws them as the PDK's
octagonal inductor2 cells on TopMetal2, all with a spacing of 2.1 µm. Every
figure of this datasheet holds for the specification's spirals, a series
inductance and resistance with a Q of 15 at 13.6 GHz and no capacitance.
The netlists give each spiral by its cell geometry, whose inductance is the
current-sheet expression of Mohan, Hershenson, Boyd and Lee ("Simple
accurate expressions for planar spiral inductances"). Each geometry is the
one with the least capacitance that still reaches a Q of 15 by its own
skin-depth estimate (TopMetal2 at 11 mΩ per square, 3 µm thick).

A drawn spiral also has capacitance to the substrate along its length and
between its turns. The drawn view of spice/spiral.spice estimates it from
the kit's Magic coefficients, with the shielding between turns fitted to
Magic's extraction of the kit's own cells (design/spiral_cells.txt), and
spreads it over a ladder of four sections. It is scaled by k, where k = 0
is the specification's spiral and k = 1 the estimate, and its series
resistance then follows TopMetal2's temperature coefficient of 3800 ppm/K.
The table below gives each spiral's geometry, its inductance L, its series
inductance L_eff at 13.6 GHz in the drawn view (from −1/Y21), its own Q,
its estimated capacitance to the substrate C, and the ranges over which
every row taken holds with every other spiral as specified (``make
spiral-tolerance`` on e523e27, design/spiral_tolerance.txt, searched to
2 %, extracted cores with every switch unit on the RF card). The largest C is a capacitor to vss at each end (at the hot end
alone for a spiral with one end on vss), and the inductance scale
multiplies L and its series resistance together. A scale marked + held at
the search's ceiling. The geometry columns come from ``python3 -m
badsel.spiral table spice/bit_*.spice`` (design/spirals.txt).

=====  ======  ========  =======  ======  ======  ======  =====  ======  =======  =============
Bit    Spiral  Nodes     w (µm)   d (µm)  L       L_eff   Q      C       Largest  Inductance
                         / turns          (nH)    (nH)    own    (fF)    C (fF)   scale
=====  ======  ========  =======  ======  ======  ======  =====  ======  =======  =============
22.5   xls     in-out    13 / 1    95.04  0.2142  0.2119   15.4    43.6    47.72  0.50 to 1.53 
22.5   xlpa    in-sha    4 / 5     86.72  4.3336  2.2279   18.0   124.2     4.07  0.40 to 1.33 
22.5   xlpb    out-shb   4 / 5     86.72  4.3336  2.2279   18.0   124.2     4.35  0.31 to 1.35 
45     xls     in-out    12 / 1   125.79  0.3030  0.2976   15.8    52.3    78.84  0.82 to 1.17 
45     xlpa    in-sha    5 / 4     73.37  2.3309  1.8854   17.5    99.7     7.36  0.41 to 1.49 
45     xlpb    out-shb   5 / 4     73.37  2.3309  1.8854   17.5    99.7     6.26  0.41 to 1.43 
90     xlsa    in-mid    8 / 2     64.32  0.5217  0.5136   15.2    60.4    27.78  0.90 to 1.10 
90     xlsb    mid-out   8 / 2     64.32  0.5217  0.5136   15.2    60.4    30.19  0.91 to 1.09 
90     xlp     shm-vss   8 / 2     71.53  0.5872  0.5763   15.7    63.9    37.31  0.84 to 1.19 
90     xlfa    in-vss    6 / 3     55.67  0.9890  0.9440   15.2    70.8    98.80  0.62 to 3.32 
90     xlfb    out-vss   6 / 3     55.67  0.9890  0.9440   15.2    70.8   110.06  0.51 to 4.00+
180    xlsa    in-m1     8 / 2     72.54  0.5965  0.5851   15.8    64.4    25.68  0.92 to 1.08 
180    xlsm    m1-m2     6 / 3     57.50  1.0231  0.9739   15.4    71.9    10.25  0.95 to 1.04 
180    xlsb    m2-out    8 / 2     72.54  0.5965  0.5851   15.8    64.4    19.11  0.93 to 1.08 
180    xlp1    sh1-vss   8 / 2     77.68  0.6443  0.6305   16.1    66.9    32.93  0.84 to 1.18 
180    xlp2    sh2-vss   8 / 2     77.68  0.6443  0.6305   16.1    66.9    35.37  0.83 to 1.20 
180    xlfa    in-vss    5 / 3     87.49  1.6460  1.4913   15.4    81.8    66.69  0.66 to 4.00+
180    xlfb    out-vss   5 / 3     87.49  1.6460  1.4913   15.4    81.8    98.41  0.49 to 4.00+
=====  ======  ========  =======  ======  ======  ======  =====  ======  =======  =============

The rows taken are rms_phase_error, rms_amplitude_error and return_loss at
every corner and noise_figure at ss_hot. The function row was taken through
its stand-in, the worst state error at 13.6 GHz of the AC data, and the
other rows were not taken. The ranges hold for one spiral at a time, and
errors on several spirals add up.

The drawn capacitance of every spiral exceeds these ranges. The largest k at
which every row holds at every corner, k_max, is 0.031 (``make
spiral-view`` on cf2217f, design/spiral_view.txt, extracted cores on the RF
card), and rms_phase_error at
ss_hot fails first. Taken corner by corner, rms_phase_error holds to
k = 0.039 at tt and ss_cold, 0.031 at ss_hot and 0.047 at ff_cold. The 22.5-degree bit sets it: its end spirals run from
the signal node to the shunt switch, they hold 124 fF each against the
4.07 fF that each end tolerates, and with that bit alone at k = 1 its step
reads −11.1 degrees. A resistance of up to 1 kΩ in series with every spiral
capacitor, as a lossy substrate would give, moves the figures at k_max by
less than 0.1 degree and 0.03 dB. The design notes (section 25) give the
three attempts made to raise k_max and what bounds it. Until the bits are
re-formed, the spirals must be drawn with the capacitance that the table
allows, which the kit's cells cannot give for the end spirals of the two
small bits.

12. Temperature drift
=====================

The relative phase and the loss of every state move with temperature,
because the on-resistance, the junctions and the rhigh gate resistors do.
The table below gives them at 13.6 GHz on the extracted cores, every
switch unit on the RF card, at the tt process and 1.20 V (``make drift`` on commit b63abb7, design/drift.txt).
The phase is that behind state 0, and the change is the value at 85 C
less that at −40 C.

=====  ========  ========  ========  =======  =======  =======  =======  =======
State  Phase (degrees)                        Loss (dB)
-----  -------------------------------------  ----------------------------------
\      −40 C     27 C      85 C      Change   −40 C    27 C     85 C     Change
=====  ========  ========  ========  =======  =======  =======  =======  =======
0          0.00      0.00      0.00    +0.00     8.34     8.91     9.62    +1.28
1         21.81     21.38     20.97    -0.84     7.75     8.40     9.18    +1.43
2         44.67     44.62     44.55    -0.12     8.07     8.62     9.29    +1.22
3         65.95     65.52     65.10    -0.85     7.46     8.07     8.81    +1.35
4         89.58     89.97     90.37    +0.80     7.91     8.35     8.89    +0.98
5        111.90    111.89    111.92    +0.03     7.29     7.78     8.39    +1.10
6        135.23    135.85    136.53    +1.30     7.66     8.03     8.50    +0.84
7        158.13    158.31    158.56    +0.43     7.07     7.51     8.05    +0.98
8        178.39    179.05    179.88    +1.48     7.80     8.15     8.58    +0.77
9        202.43    202.77    203.28    +0.85     6.95     7.32     7.79    +0.85
10       224.19    224.87    225.67    +1.48     7.50     7.83     8.23    +0.73
11       247.61    247.99    248.54    +0.94     6.61     6.96     7.39    +0.78
12       267.31    268.49    269.86    +2.55     7.51     7.79     8.12    +0.60
13       291.93    292.85    294.03    +2.10     6.62     6.90     7.25    +0.63
14       311.76    313.04    314.58    +2.82     7.31     7.50     7.74    +0.43
15       337.04    338.05    339.34    +2.30     6.44     6.66     6.94    +0.50
=====  ========  ========  ========  =======  =======  =======  =======  =======

Over the 125 C the relative phase moves between −0.85 degrees (state 3) and
+2.82 degrees (state 14), and the loss of every state rises, by 0.43 dB
(state 14) to 1.43 dB (state 1). The RMS phase error over 13.4 to 13.8 GHz
is 4.44 degrees at −40 C, 3.89 at 27 C and 4.48 at 85 C. A beamformer that
calibrates at one temperature keeps this drift.

13. Model
=========

The model is a Verilog-A switch (model/switch.va, module
``badsel_switch``) and a control inverter (model/driver.va, module
``badsel_driver``), compiled by OpenVAF with ``make model`` into
build/model. The model cores (model/cores.spice) have the drawn topology
with a model switch in place of each transistor switch, and the bits and
spirals are those of spice/ unchanged.

The switch is Ron between drain and source when on. When off, drain and
source couple mostly through the floating gate, so the gate network carries
most of the off-capacitance (Cg to drain and source, Cgb to the body, Rg to
the control net), and coff holds only the small residue beside it. The
body side has the RF card's own nodes. Each junction reaches its own inner
bulk node, which joins the bulk under the gate and the well contact to the
ring through the card's resistances, and the gate has the card's internal
resistance and its capacitance to the bulk under the channel. The
resistances come from the card's equations for the unit geometry, in
parallel over the units, and the capacitances are fitted. The state
follows the gate voltage through a tanh, since OpenVAF has no event
functions.

Every figure of a switch is taken at the corner from the block bench on
the same netlist that sign-off simulates. The switch is simulated alone
with its gate resistor, at 13.6 GHz, and its gate network is taken out of
the measured two-port (badsel/model.py). The gate resistor's own
capacitance to the body at each end is read from a copy of the resistor in
the same bench and kept beside Rg. The drawn wiring capacitance of
each core is copied from the extracted netlist. The model bench then
simulates the model and the transistors for every state of the top (16
or 32) and prints phase_agreement_deg. ``python3 -m badsel.model bench
badsel5`` runs it on the five-bit top, whose model cores include core_11.

``make cards`` writes the switch cards and wiring of each corner to
build/model/CORNER.lib. A deck run from the project root uses the model as
below.

::

    * Badsel model, state 5 at 13.6 GHz
    .control
    pre_osdi build/model/switch.osdi
    pre_osdi build/model/driver.osdi
    .endc
    .include build/model/tt.lib
    .include model/cores.spice
    .include spice/badsel.spice

    vb0  b0  0 1.2
    vb1  b1  0 0
    vb2  b2  0 1.2
    vb3  b3  0 0
    vsup vdd 0 1.2
    vin  src 0 dc 0 ac 1
    rin  src rfin 50
    rout rfout 0 50
    xshifter rfin rfout b0 b1 b2 b3 vdd 0 badsel

    .control
    ac lin 1 13.6e9 13.6e9
    print vp(rfout)*180/pi db(2*v(rfout))
    .endc
    .end

The model is fitted at 13.6 GHz. It holds within 0.09 degrees of the
transistors at 9.6, 13.6 and 17.6 GHz at every corner, for both tops
(section 8). It has no temperature or
supply dependence of its own, so a card set is valid only at its corner,
and it has no noise or large-signal behaviour beyond the smooth state
function. The 16 states at tt are also written as Touchstone files by
``make touchstone`` (build/touchstone/state00.s2p to state15.s2p), from the
transistor sparams bench on the extracted cores.

14. Five-bit mode
=================

The second top cell ``badsel5`` (spice/badsel5.spice) gives 32 states of
11.25 degrees. It places an 11.25-degree bit at rfout, after the 45-degree
bit, and keeps the four drawn cores of badsel. The fifth bit is a shunt
branch on the line: core_11, a switch of six ringed 10 µm units with its
own inverter, rhigh gate resistor and bypass, in series with a 1.0 nH
spiral to vss. With b0 low the switch is on and the branch is the spiral,
which leads. With b0 high the branch is the off-capacitance in series with
the spiral, which lags by the step. The bit has no series switch, so it
costs about 0.26 dB in state 0 at ss_hot. Its own bit netlists give the
other four bits spirals that recentre the five steps on the 32-state
table (error budget, section 12).

The pins rfin, rfout, vdd and vss are those of badsel. The state pins are
given below, and state n is the word b4 b3 b2 b1 b0, with an ideal phase
of n × 11.25 degrees behind state 0.

=======  ======  =====================================================
Pin      Kind    Description
=======  ======  =====================================================
b0       input   11.25-degree bit, 1 adds the delay
b1       input   22.5-degree bit
b2       input   45-degree bit
b3       input   90-degree bit
b4       input   180-degree bit
=======  ======  =====================================================

The rows of the five-bit mode are those of the specification over 32
states, with the function rows held to half the step and settling timed
from word 0 to 31. The table gives each row at every corner from .ci/run
(``signoff run signoff/badsel5.toml``) on commit 95f47d9 in a clean clone,
all on the extracted cores with every switch unit on the RF card, except
model_agreement, which compares the Verilog-A model with them.

=========================  ===========  ========  ========  ========  ========
Row                        Limit        tt        ss_cold   ss_hot    ff_cold
=========================  ===========  ========  ========  ========  ========
function                   ≤ 5.625°     3.58°     3.82°     5.14°     4.02°
rms_phase_error            ≤ 8°         4.73°     5.11°     6.86°     5.62°
rms_amplitude_error        ≤ 1.2 dB     0.58 dB   0.71 dB   0.99 dB   0.45 dB
noise_figure, 85 C         ≤ 12.5 dB    10.64 dB  11.96 dB  12.01 dB  10.01 dB
return_loss                ≥ 9 dB       10.53 dB  10.45 dB  10.43 dB  10.23 dB
insertion loss, worst      none         9.14 dB   9.72 dB   11.18 dB  8.05 dB
settling, 0 to 31          ≤ 10 ns      3.38 ns   3.38 ns   1.91 ns   3.38 ns
phase_sigma_180            ≤ 2°         0.015°    tt only   tt only   tt only
supply_current             ≤ 1 µA       0.040 µA  tt only   tt only   tt only
model_agreement            ≤ 1.5°       0.050°    0.071°    0.038°    0.034°
input_p1db (stretch)       ≥ +5 dBm     +1.28     tt only   tt only   tt only
=========================  ===========  ========  ========  ========  ========

These rows hold at the four sign-off corners. At the ss process and 85 °C
with vdd of 1.20 V or more, the RMS phase error of the five-bit mode
exceeds 8 degrees at the top of the band, so the mode is not specified over
the whole supply range. Sign-off runs the ss process at 85 °C only at
1.08 V, and the crossings record holds no five-bit case, so no figure from
a recorded run is given for those conditions.

The worst state error of the function bench, 5.14 degrees at ss_hot, is
0.42 degrees above the 32-state AC table at 13.6 GHz, and it leaves 0.48
degrees against half the step. core_11 is signed off in its own
configuration (section 10), and the fifth bit alone reads 12.73 to 13.62
degrees, 0.47 to 0.56 dB in its reference state and 17.0 dB or more of
return loss over the corners.

15. 180-degree bit of two sections
==================================

The later-work variant of the four-bit top replaces the merged 180-degree
bit with two whole sections on b3, each with its own drawn core_90,
inverter and spirals (spice/badsel_cascade.spice). Its spirals were
retuned in three attempts (design notes, section 32). With equal 90-degree
sections the noise figure stays above the limit (12.96 dB at ss_hot at
best), so the recorded variant shares the step about 38 and 136 degrees.
The comparison below takes the variant from ``make cascade`` on 0ef532d
(design/cascade.txt) and the product from the same benches of
signoff/badsel.toml on 070651d, whose four-bit top is that of f5cbdd1, and
from .ci/run on b0f3a93 for the noise figure. All figures are on the extracted cores.

======================================  ======================  ======================
Figure                                  Merged bit (product)    Two sections (variant)
======================================  ======================  ======================
180-degree step at 13.6 GHz, corners    177.30 to 180.81°       175.51 to 181.05°
180-degree step over band and corners   174.34 to 184.34°       171.37 to 185.58°
Loss, reference / delay, tt             4.16 / 3.09 dB          4.85 / 5.54 dB
Loss difference, ss_hot                 1.86 dB                 0.20 dB
Return loss of the bit alone, worst     15.19 dB                7.06 dB
RMS phase error, worst corner           6.02° ff_cold           7.80° ff_cold
RMS amplitude error, worst corner       1.00 dB ss_hot          0.62 dB ff_cold
Return loss of the top, worst corner    10.49 dB ss_cold        9.35 dB ss_hot
Worst loss of the top, ss_hot           10.92 dB                11.56 dB
Noise figure, ss_hot, 85 C              11.78 dB                12.35 dB
Sigma of the 180-degree state           0.015°                  0.018°
Core area of the bit                    3801 µm²                5320 µm²
Spirals of the bit                      7                       10
======================================  ======================  ======================

The variant meets every row at the four sign-off corners, but misses the
RMS phase error at crossings of the supply and temperature ranges (ss at
27 °C and above with vdd above 1.08 V, ff at −40 °C with vdd below 1.32 V)
and the return loss at ss, 1.32 V and 85 °C. At the sign-off corners it
has less margin than the merged bit in phase error (0.20 against 1.98
degrees), return loss (0.35 against 1.49 dB) and noise figure (0.15
against 0.72 dB), and it takes 40 % more core area. Only its amplitude
error is better, because its two sections' losses differ little. The
product keeps the merged bit. Note that the variant's bit alone reflects
strongly (7.06 dB), which its neighbours cancel in the cascade, so it
can't be used as a stand-alone block.

16. Open items
==============

Three items of the four-bit top are open, and they stand in
signoff/pending with their reasons. Two are stretch rows, which gate
nothing, and the third is the drawn spirals' figure of merit.

* Input P1dB is +1.26 dBm at tt against +5 dBm, for state 15. Off switches
  conduct once their drain-source swing nears twice the threshold, and no
  switch is stacked.
* The RMS phase error of 5 degrees is met at tt and ss_cold (3.89 and
  3.93 degrees) and missed at ss_hot and ff_cold (5.58 and 6.02 degrees),
  because the junctions of the RF units move the T bits' steps over the
  corners.
* The bits absorb the estimated capacitance of drawn spirals only up to
  k_max = 0.031 against an aim of 1 (section 11). Three attempts are
  recorded in the design notes (section 25).

The five-bit mode adds two stretch rows of its own, missed for the same
reasons (+1.28 dBm at tt, and 5.11, 6.86 and 5.62 degrees RMS at ss_cold,
ss_hot and ff_cold against 5), its RMS phase error exceeds the limit at the
ss process, 85 °C and vdd of 1.20 V or more (section 14), and its own bits
have no drawn-spiral view yet. Each stands in signoff/pending, as do the
crossings that the two-section variant misses (section 15).

Note that the spirals are lumped models with a Q of 15 outside the drawn
cores. Their layout and its extraction are not part of this IP, and the
yield holds them at their typical values. The end spirals of the
22.5 and 45-degree bits tolerate far less capacitance than a drawn spiral
of their inductance holds (section 11).
