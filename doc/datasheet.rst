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
resistor.

The switch, resistor and inverter core of each bit is drawn by a Magic Tcl
script and extracted. The spirals stay outside the cores as lumped models
with a Q of 15, so every figure in this datasheet marked "extracted" comes
from the extracted cores with the spirals, their leads and the wires
between bits as SPICE models.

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
typical figure (tt) and its worst corner. Rows from the extracted cores
come from ``signoff run signoff/badsel.toml`` in .ci/run on commit d48bf8e.
No netlist, deck or model card of the circuit has changed since that
commit. The model rows come from ``make cards`` on commit 704b367, which
runs the model bench at each corner. Phase error is taken against ideal
steps relative to state 0, amplitude error about the mean loss of the 16
states, and every error is untrimmed.

The transient row comes from ``signoff sim signoff/badsel.toml function``
at each corner on commit 2d571aa. The function bench runs the Gray sequence
as four decks of four codes, and every code, state 0 included, is entered
from the code before it and held 8 ns. The phase of each code is taken over
the last 13 periods of its hold. At ss_cold the phase of state 0, entered
from state 8, still moves 1.0 degree in the last nanosecond of its hold, so
the figure there is 2.40 degrees, where the earlier single deck, which held
state 0 from its operating point, gave 1.48 degrees.

==================================  ===========  ==========  ================  =========  =========
Parameter                           Limit        Typical     Worst corner      Source     Bench
==================================  ===========  ==========  ================  =========  =========
RMS phase error, 13.4 to 13.8 GHz   ≤ 8°         4.26°       4.26° (tt)        extracted  sparams
Worst state error, transient        ≤ 11.25°     1.37°       2.40° ss_cold     extracted  function
RMS amplitude error, 13.6 GHz       ≤ 1.2 dB     0.313 dB    0.553 dB ss_hot   extracted  sparams
Noise figure, worst state, 85 °C    ≤ 12.5 dB    5.86 dB     6.70 dB ss_hot    extracted  noise
Return loss, every state, band      ≥ 9 dB       14.0 dB     11.0 dB ss_hot    extracted  sparams
Settling, word 0 to 15, 5°          ≤ 10 ns      4.56 ns     4.56 ns (tt)      extracted  switching
Sigma of state 8, 30 samples        ≤ 2°         0.016°      tt only           extracted  mismatch
Static supply current               ≤ 1 µA       0.060 µA    tt only           extracted  idle
Model against transistors, phase    ≤ 1.5°       0.118°      0.149° ss_cold    model      model
Input P1dB (stretch)                ≥ +5 dBm     +2.21 dBm   tt only           extracted  linearity
RMS phase error (stretch)           ≤ 5°         4.26°       4.26° (tt)        extracted  sparams
==================================  ===========  ==========  ================  =========  =========

The input P1dB stretch row is missed (section 12). Further figures without
a limit are listed below.

==================================  ================  ================  =========  ====================
Parameter                           Typical (tt)      Other corners     Source     Run
==================================  ================  ================  =========  ====================
Insertion loss, 13.6 GHz            3.70 to 4.75 dB   5.97 dB ss_hot    extracted  sparams, 704b367
Settling, word 15 to 0              3.38 ns                             extracted  switching, make plots
Model RMS phase error, band         4.32°             4.05° to 4.13°    model      model, make cards
Model loss against transistors      0.013 dB          0.023 dB ss_hot   model      model, make cards
==================================  ================  ================  =========  ====================

The worst insertion loss of the 16 states at 13.6 GHz is 4.75 dB at tt,
5.06 dB at ss_cold, 5.97 dB at ss_hot and 4.39 dB at ff_cold
(``signoff sim signoff/badsel.toml sparams --corner CORNER`` on commit
704b367).

6. States at 13.6 GHz
=====================

The 16 states at tt and 13.6 GHz are listed below (``make plots`` on commit
704b367, sparams bench, extracted cores).

=====  ==========  ==========  ========  ========  ========
State  Phase (°)   Error (°)   IL (dB)   S11 (dB)  S22 (dB)
=====  ==========  ==========  ========  ========  ========
0        0.00        0.00      4.725     −35.3     −33.0
1       22.86        0.36      4.247     −19.0     −23.7
2       45.40        0.40      4.541     −25.4     −15.7
3       67.81        0.31      4.082     −16.4     −15.2
4       90.06        0.06      4.381     −26.5     −27.5
5      113.13        0.63      3.920     −17.8     −28.7
6      135.30        0.30      4.178     −19.9     −16.6
7      158.85        1.35      3.696     −17.2     −16.5
8      179.91       −0.09      4.746     −26.4     −26.5
9      202.29       −0.21      4.260     −17.6     −20.7
10     225.04        0.04      4.575     −19.5     −15.5
11     246.98       −0.52      4.109     −14.5     −14.6
12     270.10        0.10      4.413     −30.9     −30.2
13     292.70        0.20      3.943     −17.8     −24.5
14     315.63        0.63      4.196     −27.8     −16.7
15     338.71        1.21      3.705     −19.9     −16.0
=====  ==========  ==========  ========  ========  ========

The noise figure of each state at 85 °C ranges from 4.33 dB (state 15) to
6.70 dB (state 0) at ss_hot and from 4.21 to 5.86 dB at tt. It follows the
loss, because the circuit is passive.

7. Typical curves
=================

Every plot below was drawn by ``make plots`` on commit 704b367
(design/plots.py) from the extracted cores.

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
   ``make compression`` found state 15 the worst of the 16
   (design/compression_tt.txt).

8. Wide sweep
=============

The model carries the sweep from 9.6 to 17.6 GHz in 0.2 GHz steps for all
16 states at the four corners (``make sweep`` on commit 10d1253, recorded
in design/sweep.csv with relative phase, phase error, loss and return loss
of each state and frequency). Outside the band the steps drift far from
22.5 degrees, as a filter shifter's do, and the RMS phase error reaches 113
to 118 degrees at the ends of the sweep.

.. figure:: plots/sweep.png

   Phase error of the 16 states at tt and RMS phase error at each corner,
   model, 9.6 to 17.6 GHz. The shaded band is 13.4 to 13.8 GHz.

The same run compared the model with the transistors at both ends of the
sweep (design/sweep_check.txt). The worst difference of relative phase over
the 16 states is listed below, so that the sweep can be read with that
margin.

=========  ==========  ===========
Corner     9.6 GHz     17.6 GHz
=========  ==========  ===========
tt         0.17°       0.39°
ss_cold    0.15°       0.37°
ss_hot     0.26°       0.83°
ff_cold    0.17°       0.29°
=========  ==========  ===========

9. Yield
========

A Monte Carlo of 1000 samples on the model gives the RMS phase error over
13.4 to 13.8 GHz (``make yield`` on commit 10d1253, recorded in
design/yield.txt, seed 20261223). Each switch figure is drawn from two
spreads that the project measured. A global draw a sample moves every MOS
figure along the corner spread, with ss_hot and ff_cold taken as ±3σ, and a
second global draw moves every gate resistor, with ss_cold (rhigh wcs) and
ss_hot (bcs) taken as ±3σ. Each switch then gets its own mismatch draw,
whose σ is that of 30 seeded mismatch samples of the block benches at tt.
The spirals, their leads and the drawn wiring stay at their typical values,
because the project has measured no spread for them. The spreads are
listed below as shares of the typical figure, as medians over the switches.

=======================  ============  ==============
Figure                   Corner σ      Mismatch σ
=======================  ============  ==============
On-resistance            9.25 %        0.237 %
Junction, off            3.91 %        0.219 %
Junction, on             3.44 %        0.149 %
Gate capacitance, on     1.40 %        0.388 %
Gate resistor            13.15 %       3.287 %
=======================  ============  ==============

The results are listed below.

==================  ==========
Figure              Value
==================  ==========
Nominal sample      4.320°
Mean                4.280°
σ                   0.078°
Worst sample        4.482°
Yield against 8°    1000 of 1000 (100.0 %)
==================  ==========

10. Layout
==========

Each core is drawn by its script in layout/ (``make layout``) and signed
off in its own configuration (signoff/core_NN.toml): no DRC error, an LVS
match and the step error of its bit alone on the extracted core at every
corner. The areas come from those configurations in .ci/run on commit
d48bf8e, and the plots from ``make plots`` on commit 704b367.

=========  ==========  ===========  ====================
Core       Area        Wiring       Step error, worst
=========  ==========  ===========  ====================
core_22    1163 µm²    56 fF        0.57° ff_cold
core_45    1566 µm²    87 fF        0.58° ss_hot
core_90    1335 µm²    172 fF       0.46° ff_cold
core_180   2007 µm²    228 fF       0.24° ff_cold
=========  ==========  ===========  ====================

.. figure:: plots/layout_core_22.png

   core_22: series switch of 100 µm, two shunt switches of 16 µm.

.. figure:: plots/layout_core_45.png

   core_45: series switch of 200 µm, two shunt switches of 40 µm.

.. figure:: plots/layout_core_90.png

   core_90: series switches of 210 µm, shunt switch of 120 µm.

.. figure:: plots/layout_core_180.png

   core_180: series switches of 140, 120 and 140 µm, shunt switches of
   150 µm.

11. Model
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
the control net), and coff holds only the small residue beside it. Each
side has a junction to the body in the off and in the on state, because an
on channel adds 2 to 4 fF a side, which moves the steps by degrees. The
state follows the gate voltage through a tanh, since OpenVAF has no event
functions.

Every figure of a switch is taken at the corner from the block bench on
the same netlist that sign-off simulates. The switch is simulated alone
with its gate resistor, at 13.6 GHz, and its gate network is taken out of
the measured two-port (badsel/model.py). The drawn wiring capacitance of
each core is copied from the extracted netlist. The model bench then
simulates the model and the transistors for all 16 states and prints
phase_agreement_deg.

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

The model is fitted at 13.6 GHz and holds within 0.83 degrees of the
transistors from 9.6 to 17.6 GHz (section 8). It has no temperature or
supply dependence of its own, so a card set is valid only at its corner,
and it has no noise or large-signal behaviour beyond the smooth state
function. The 16 states at tt are also written as Touchstone files by
``make touchstone`` (build/touchstone/state00.s2p to state15.s2p), from the
transistor sparams bench on the extracted cores.

12. Open items
==============

One item is open, and it stands in signoff/pending with its reason. Input
P1dB (a stretch row, which gates nothing) is +2.21 dBm at tt against
+5 dBm, for state 15. Off switches conduct once their drain-source swing
nears twice the threshold, and no switch is stacked.

Note that the spirals are lumped models with a Q of 15 outside the drawn
cores. Their layout and its extraction are not part of this IP, and the
yield holds them at their typical values.
