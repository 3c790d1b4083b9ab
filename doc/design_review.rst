=========================
Badsel design review
=========================

1. Method
=========

The plan was reviewed before design work by reviewers who had no part in
it and saw only the requirements and the plan. They worked concrete cases
through it by hand and recomputed its budgets, and reported only faults that
they could show. A second reading of the plan and the specification added
R11, and the first cut itself showed R12.

The change of the 90 and 180-degree bits to the inner-node T (section 3)
was reviewed again before it was built, from the specification and the
changed plan alone, and gave R13 to R16. It reported ngspice runs of the
two changed bits on the kit's models in decks of its own, which are not kept
in the project, so its figures below are as it reported them, and the last
column of each row gives what the project itself ran.

The move of every RF switch to ringed single-finger units on the kit's RF
card (section 5) was reviewed before it was built, from the specification
and the changed plan alone, and gave R17 to R23. It reported rebuilding the
four bits in ngspice on the kit's RF card in decks of its own, which are not
kept in the project either, so its figures are as it reported them. The measurements
on the earlier cores that led to the change are kept as R24 to R28.

Each finding is kept below with the test or run that now covers it and what
that run gave. Unless a row says otherwise, figures are from the whole
circuit with the four cores drawn and extracted (``signoff run
signoff/badsel.toml``).

2. Findings on the plan
=======================

The findings on the first plan, their fixes and their coverage are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R1
     - An on switch ties its channel through Cg and Rg to AC ground. With
       τ = 117 ps and 1.4 mm of switch the worst state loses over 12 dB at
       85 C and the noise figure exceeds 12.5 dB.
     - blocks noise_figure, return_loss
     - Gate resistors sized for τ = Rg·Cg of about 1.3 ns at tt in the two
       small bits and 2.5 ns in the two large ones (R13). The gate path is
       part of every bit's loss.
     - noise bench at ss_hot (85 C, rhigh bcs): 11.78 dB. switching bench
       at ss_cold: 3.38 ns against 10.
   * - R2
     - With a line as the reference state each step grows with frequency.
       The 180-degree bit reaches −6.6 and +6.4 degrees at the band edges
       and extreme corners, and the cascade 8.4 to 10.6 degrees RMS.
     - risks rms_phase_error
     - Band dispersion is its own budget line. The spirals are tuned on
       the cascade figures of the four corners together.
     - sparams at every corner, 41 points: 3.90 to 6.02 degrees, worst at
       the band edges. The 180-degree bit alone spans 176.1 to 182.5
       degrees over the band at tt (bits).
   * - R3
     - In state 0 the bit reflections add almost in phase. Bits of 15 dB
       give 6.8 dB at ss_cold. T-port junctions are absorbed nowhere.
     - blocks return_loss
     - Port spirals resonate the junctions at the T ports of bit_90 and
       bit_180. The cascade is judged directly at every corner (R15).
     - sparams return_loss_db: 10.49 dB worst (ss_cold), met.
   * - R4
     - Extraction simulates pre_layout = 0, which cuts the off-capacitance
       from 0.23 to 0.16 fF/µm and would move the 180-degree step by −23
       degrees once drawn.
     - risks rms_phase_error after layout
     - Every switch in the schematics carries pre_layout = 0. The finger
       metal and the finger-by-finger models that extraction adds were not
       foreseen (design notes, section 9).
     - Block benches switches_22 to switches_180 print Coff with and
       without it. Spirals retuned on the extracted cores.
   * - R5
     - The shunt-branch rule left out the switch's inner junction, which
       can turn a branch inductive.
     - risks rms_phase_error at corners
     - In the T bits the shunt switch now sits at the inner node and its
       spiral runs from its source to vss (R12), so no spiral stands
       between the node and a switch junction.
     - Node load sensitivity per bit (error budget, section 6).
   * - R6
     - Reference loss follows Ron while the delay loss follows fixed-Q
       spirals, so RMS amplitude error reaches 1.0 to 1.3 dB at ss_hot.
     - risks rms_amplitude_error
     - Loss differences tracked per bit and corner.
     - sparams rms_amplitude_error_db: 1.003 dB at ss_hot, met.
   * - R7
     - A model of Ron, Coff and lossless Cj misses the gate path and differs
       by up to 4.2 degrees at ss_hot.
     - risks model_agreement
     - The model switch carries its gate network (Cg to drain and source,
       Cgb to the body, Rg to the control net), an off and an on junction
       on each side (design notes, section 12) and their shared bulk
       resistance (R22).
     - model bench, every corner: phase_agreement_deg 0.54 to 0.86, met.
   * - R8
     - An off shunt switch conducts once its drain swings below −Vth, near
       0 dBm input.
     - stretch row only
     - Transient benches use a −10 dBm tone. No switch is stacked.
     - linearity bench (stretch row, tt, state 15): +1.26 dBm extracted,
       missed. ``make compression`` runs all 16 states (its record is from
       the earlier standard-card cores).
   * - R9
     - One device per finger after extraction makes the function transient
       take minutes per corner, and the RF card makes every transient point
       about four times as costly (R28).
     - risks CI time
     - Units of 10 µm (8 µm in the small shunt switches of core_22), an AC
       mismatch bench, and a time budget for each stage of .ci/run
       (section 6). The function bench now runs each code in its own deck
       from its operating point, with a 1 ns lead-in and a 13-period
       window, two decks at a time, and the linearity bench runs its
       staircase as four decks side by side.
     - .ci/run in a clean clone with an empty HOME on 9caa2d1: 18 min 4 s
       and 81.0 CPU-minutes, every configuration SIGNOFF PASS. The first
       run, on 0e6e65a with the four decks in parallel, passed in 28 min
       41 s but took 128.5 CPU-minutes (section 6).
   * - R10
     - The plan gave X_N = tan(Δφ/2) for a π too, and said ff has the lowest
       off-capacitance.
     - minor
     - Both corrected. The block benches show Coff highest at ff_cold.
     - none needed
   * - R11
     - Each bit file carried one set of estimated wire loads. If all of them
       were removed once a core is extracted, the spiral leads and wires
       between bits, which extraction never sees, would lose their
       capacitance with no row noticing.
     - risks rms_phase_error after layout
     - Wire loads were split. The estimate of the wiring inside each core
       was removed when the core was drawn. Spiral leads and wires between
       bits stay in every bench.
     - A copy of the first cut with the outside leads of bit_180 removed
       moved the 180-degree step by −8.4 degrees and the RMS phase error at
       tt from 4.64 to 10.12 degrees (sparams, tt, schematic).
   * - R12
     - Junction corner in the first-cut T bits. With the shunt switch behind
       its shunt spiral, one femtofarad at that switch's drain added
       0.68 degrees of step, five times as much as at the inner node
       (first cut, ``design/sensitivity.py node``, schematic). The
       180-degree step moved ±5.4 degrees from ss_hot to ff_cold and
       rms_phase_error failed at both.
     - blocked rms_phase_error
     - Inner-node T (section 4 of the error budget).
     - bits at every corner: the 180-degree step lies within +0.79 and
       −2.72 degrees of 180 from ss_hot to ff_cold on the RF card. sparams:
       3.90 to 6.02 degrees at the four corners. Crossing runs (error
       budget, section 11).

3. Findings on the inner-node T
===============================

The findings on the changed plan, their fixes and their coverage are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R13
     - At τ = 1.3 ns the gate path of the two changed bits gives Z0·ΣCg/τ
       of 0.077 and 0.111 at tt, above the 0.06 bound. Raising τ to 4 ns
       cut the 180-degree reference loss at ss_hot from 2.77 to 2.42 dB in
       the review's own decks, as it reported. The 4.2τ settling rule was
       five times too pessimistic (1.68 ns at ss_cold in its report).
     - noise figure margin
     - τ of the 90 and 180-degree bits doubled to 2.5 ns at tt. Settling
       is taken from the switching bench in both directions.
     - switching at ss_cold: 3.38 ns (0 to 15) and 6.18 ns (15 to 0).
       Crossings: error budget, section 11. function at ss_cold: 3.96
       degrees, met.
   * - R14
     - The changed bits compress by 1.5 dB at +5 dBm in state 15, while the
       stacking rule (1.5 V) stacks nothing. The off gate floats at half of
       Vds, so conduction starts near 0.9 V of Vds.
     - stretch row only
     - None in this work. The stretch row stays listed as missed.
     - ``make compression``: state 15 was the worst of the 16 at tt on the
       earlier cores. The linearity bench gives +1.26 dBm extracted.
   * - R15
     - The return-loss budget (four bits of 20 dB giving 11 dB) is wrong.
       Four in-phase reflections of 0.1 give 8.0 dB. The changed bits are
       worst at ff_cold in the reference state, not at ss_cold.
     - risks return_loss
     - The cascade is judged directly by the sparams bench at every corner.
       The spirals of the changed bits were tuned on the worst return loss
       of tt, ss_hot and ff_cold together.
     - sparams return_loss_db: 10.5 (tt), 10.5 (ss_cold), 10.6 (ss_hot),
       10.5 dB (ff_cold).
   * - R16
     - Switch widths of 276, 212 and 204 µm cannot be drawn in 8 or 10 µm
       fingers, and an odd finger count moves the drain junction by 2 to
       3 %.
     - low
     - Every switch is a whole number of 10 µm units (8 µm in the shunt
       switches of core_22), with the schematic repeating the same unit,
       and the spirals were tuned on the drawn cores.
     - LVS of each core configuration.

4. Noise of rhigh and the spirals
=================================

The kit's rhigh is a compiled model, so it was checked that .noise credits
thermal noise to it and to the spirals. The output noise of the state with
the worst noise figure (state 0) and of state 15 was split by device kind
(``signoff sim signoff/badsel.toml noise --corner tt --out build/noise_tt``,
then ``python3 design/noise_contributions.py tt STATE``, tt at 85 C,
extracted cores of commit b42f0c1). The devices add up to the whole output
noise.

==========  ============  ===============  ============
State       Transistors   Gate resistors   Spirals
==========  ============  ===============  ============
0           83.5 %        1.0 %            15.5 %
15          45.3 %        1.1 %            53.6 %
==========  ============  ===============  ============

On the RF card the transistors carry noise in both states, because their
junction and bulk resistances make thermal noise. In state 0 the largest
single source is the shunt spiral of the 90-degree bit (3.3 %), since the
noise of the on switches is spread over 106 units. In state 15 the series
spirals of the 90-degree bit lead (8.3 and 7.2 %). The noise bench gives
10.46 dB for state 0 at tt and 85 C.

5. Findings on the ringed RF units
==================================

The findings on the change to ringed single-finger units on the RF card,
and the measurements on the earlier cores that led to it, are listed below.
Figures of this section come from the extracted cores of commit b42f0c1
unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R17
     - By hand from the plan's own timings, four decks of five 8 ns holds
       at four corners cost 91 to 100 CPU-minutes on the RF card, and the
       whole sign-off 127 to 140 CPU-minutes before the faults.
     - blocks the CI budget
     - Each function deck starts from the operating point of the code
       before it, so its lead-in only has to let the 13.6 GHz network
       start (2 ns, against 1.1 ns measured). The cores hold 106 units
       against 166 fingers before. The linearity staircase stops at
       +8 dBm.
     - Time budget in R9.
   * - R18
     - A unit with its own diffusions has a junction Q of about 5. One
       series switch with its junctions resonated costs at least 0.91 dB at
       tt and 1.18 dB at ss_hot, and the cascade at the starting sizes
       loses 11.6 dB in state 0 at ss_hot. The loss budget did not hold.
     - risks noise_figure
     - The loss budget was rewritten with the unit's junction (error
       budget, section 2). The port spirals of the T bits now carry most of
       the reference-state resonance, because they have no switch in series,
       and every switch was resized. Drain-sharing pairs were not taken: a
       pair in one ring is one ng = 2 device to the kit but two ng = 1
       devices to sign-off, whose bulk resistances differ by a factor of
       two, and that split is what this change removes. Fewer series
       switches would change the topology of the bits.
     - noise at ss_hot and 85 C: 11.8 dB against 12.5. sparams worst loss
       10.9 dB at ss_hot.
   * - R19
     - The three readings give 180-degree steps of 142, 108 and 152 degrees
       at the starting sizes. A spread of 30 to 40 degrees on one step
       cannot sit inside an 8-degree RMS budget.
     - risks rms_phase_error budget
     - The spread is reported beside the allocation as the model
       uncertainty of the IP (error budget, section 9), not inside it. The
       merged reading sums the units' drawn areas and perimeters into one
       device of their total ng.
     - ``python3 design/readings.py`` at tt and ss_hot.
   * - R20
     - A ground resistance of 1 Ω at the shunt spiral feet alone costs the
       180-degree bit 0.19 dB in the reference state and 0.01 dB in the
       delay state. Shared by the feet and the unit rings, it costs 0.02
       and 0.33 dB, because junction and spiral currents cancel in a shared
       strap in the reference state only.
     - risks rms_amplitude_error
     - The ground estimate is run both ways. Each core's drawn path for
       the shunt-spiral current goes at the spiral feet, and then on a node
       that the core and its spirals share.
     - ``python3 design/sensitivity.py ground tt``: at most 0.062 dB in the
       reference state and 0.143 dB in the delay state (180-degree bit).
   * - R21
     - A nearly lossless reciprocal two-port has equal |S11| and |S22|
       whatever its asymmetry. 60 fF at one port of the 45-degree bit left
       the magnitudes within 0.012.
     - minor
     - The bits post prints the magnitude difference and the complex
       difference |S11 − S22| in both states, and the mirrored nets of the
       extraction are compared.
     - bits at tt: magnitude differences under 0.001 and |S11 − S22| at
       most 0.0008 in the delay state. Mirrored nets agree within 0.1 %.
   * - R22
     - A series resistance per junction, fitted with both ends driven,
       predicts the off switch with one end grounded 80 % high, because the
       RF card returns both junctions through one bulk node.
     - risks the model's loss
     - The model switch puts both junctions on one internal bulk node with
       one resistance to the body, solved exactly from the measured
       two-port in each state (design notes, section 14).
     - tests/test_model.py, a known two-port with a shared bulk. model at
       every corner: 0.55 to 0.87 degrees against 1.5.
   * - R23
     - A noise source set by temp rather than dtemp sits at 317 K at 85 C.
       State 0 leaves 0.072 dB between the noise bench and the formula,
       which is the on devices' excess noise.
     - minor
     - No fix to the bench. Its source and load are noiseless, and the post
       refers the added noise to 4kTR at 290 K, so no source temperature
       enters. The check keeps its 0.1 dB limit and prints each state.
     - ``python3 design/noise_check.py ss_hot``: 0.079 dB in state 0 and
       0.0001 dB in state 15.
   * - R24
     - Representation artefact. The standard card gives every extracted
       finger a whole device's fringe (Coff 0.23 against 0.13 fF/µm), and
       the earlier cores were sized on it. The RF card on the same
       netlists gave 24.5 degrees RMS at tt (extracted cores of 7bdb82f).
     - blocked every phase row on silicon
     - Every switch is ringed single-finger units on the RF card, in the
       schematic and in sign-off.
     - sparams at every corner: 3.9 to 6.0 degrees. The standard card on
       the final cores gives 23.6 degrees at tt (error budget, section 9).
   * - R25
     - The RF card's bulk resistance, 0.002·ng/w a device, does not fall
       with ng. A switch drawn as one multi-finger device in one ring
       returns its junctions through about 200 Ω.
     - blocks noise_figure if drawn in one ring
     - Each unit sits in its own ring, so the kit and sign-off both read
       one ng = 1 device a unit.
     - merged reading at tt: 14.8 dB worst loss and 15.9 dB noise figure,
       against 8.9 and 10.4 dB for the drawn units.
   * - R26
     - The RF card's dlq has a branch for ng under 3, so a multi-finger
       schematic instance and its extracted fingers differ (Cg 111 against
       215 fF for 150 µm, commit 7bdb82f).
     - risked every row after drawing
     - The schematic repeats the unit as an instance vector, never m=.
     - LVS of each core. Schematic and extraction both read ng = 1.
   * - R27
     - The earlier T cores joined their rings by 0.16 µm Metal1 bridges to
       one 0.6 µm vss pin shared with the inverter and the bypass. With
       wiring resistance extracted the 180-degree reference loss rose from
       2.07 to 3.20 dB (commit 7bdb82f).
     - risked loss rows
     - Ground bars of 2 µm on Metal1 to Metal4 or Metal5 with via arrays
       outside every row, vss pins on Metal5 at both ends of each core,
       the inverter and bypass returned on their own strap.
     - Estimated paths 0.18 to 0.43 Ω (design notes, section 18);
       sensitivity ground mode as in R20.
   * - R28
     - The RF card costs 3.9 to 4.3 times the time of the standard card
       per transient point, so the single function deck would take 18 to
       22 minutes a corner.
     - risked the CI budget
     - As R17.
     - Time budget in R9.

6. Time budget of .ci/run
=========================

.ci/run must finish within 30 minutes on 8 cores and 120 CPU-minutes in
all. The budget of each stage and what .ci/run on commits 9caa2d1,
5e1526d and 0ef0019 took in a clean clone with an empty HOME are listed
below. The CPU
time is the user and system time of .ci/run and its children
(``/usr/bin/time -v``). On 5e1526d the first and last stages are the
remainder of the wall time after the stages that .ci/run times itself.

==============================  ===========  ===========  ===========  ===========
Stage                           Budget       9caa2d1      5e1526d      0ef0019
==============================  ===========  ===========  ===========  ===========
install, netlists, layout,      1 min        6 s          about 5 s    about 5 s
model
make blocks (bits and switch    4 min        135 s        93 s         89 s
benches, four corners)
pytest                          1 min        3 s          3 s          4 s
signoff/badsel.toml, spec       20 min       875 s        943 s        577 s
signoff/badsel.toml, faults     2 min        32 s         23 s         39 s
four core configurations        2 min        about 35 s   about 25 s   about 30 s
whole run, wall                 30 min       18 min 4 s   18 min 12 s  12 min 29 s
whole run, CPU                  120 min      81.0 min     88.0 min     68.9 min
==============================  ===========  ===========  ===========  ===========

Sign-off starts the benches in the order of the rows of the locked limits,
so the linearity bench (the last row, about 14 minutes on the RF card)
starts only when a slot frees. On 9caa2d1 it started about four minutes into
the spec group and set its length. The single runs that set the budget,
each one corner on commit b42f0c1 with the machine lightly loaded, were:
function 150 to 160 s a deck, switching 205 to 223 s, linearity 815 s at
tt, idle 39 s, mismatch 12 s for 30 samples, model 25 to 40 s, sparams
about 20 s and noise about 10 s a corner. The first .ci/run on 0e6e65a ran
the four function decks of each corner in parallel. With four corners that
put twenty ngspice processes on eight cores, every deck took about 780 s
and the run took 128.5 CPU-minutes, where the single runs add up to about
89. On 0ef0019 every code of the function bench runs in its own deck from
its operating point (1 ns lead-in, 13 periods), two decks at a time, and
the linearity staircase runs as four decks side by side. Single runs on a
loaded machine took about 1.5 minutes and under 3 CPU-minutes a corner for
the function bench (14 to 18 minutes before) and about 4 minutes at tt for
linearity (13.5 to 17 before), so the spec group fell from 943 to 577 s.

A five-bit top (badsel5, 32 states) doubles the states of each bench. The
estimate below scales the single runs of ce85d06 (picked onto main as
9a00518) by the state count and by 1.15 for the added core. It is an
estimate, not a run.

==============================  ==================  ==================
Stage                           badsel alone        badsel and badsel5
==============================  ==================  ==================
function, four corners          6 min / 11 CPU-min  12 min / 36 CPU-min
switching, four corners         3.4 / 13            7 / 29
linearity, tt                   4 / 15              8 / 32
other benches and faults        2 / 8               4 / 19
whole run                       13 / 69 (measured)  about 21 / 120 to 127
==============================  ==================  ==================

A second .ci/run on ac6ff5d, which changed documents, records and design
scripts only, took 10 min 56 s and 59.9 CPU-minutes (spec 498 s, faults
27 s, blocks 85 s), every configuration SIGNOFF PASS. A third on 7397e46,
after the command benches took their shared pieces from badsel/ngspice.py,
took 9 min 37 s and 51.9 CPU-minutes (spec 417 s, faults 24 s, blocks
99 s), every configuration SIGNOFF PASS.

The wall time has room, but the CPU budget does not once badsel5 lands,
so before it does the switching or linearity bench must become cheaper
(for example a function lead-in of 0.75 ns, within 0.006 degrees, saves
about 13 % of the function bench).

With badsel5 landed, .ci/run was run twice in a clean clone with an empty
HOME. On bd929ed the two top configurations ran side by side, with a 1 ns
lead-in. On b0f3a93 they ran one after the other, with a 0.5 ns lead-in,
which the lead-in study holds within 0.022 degrees on badsel5 (``signoff
sim design/records.toml lead_in5`` at ff_cold and ss_cold, design notes,
section 33). Every configuration read SIGNOFF PASS in both runs. The
stages are listed below.

==============================  ===========  ===================  ===================
Stage                           Budget       bd929ed, side by     b0f3a93, one after
                                             side                 the other
==============================  ===========  ===================  ===================
install, netlists, layout,      1 min        about 10 s           about 10 s
model
make blocks (both tops, four    4 min        156 s                132 s
corners)
pytest                          1 min        5 s                  5 s
five core configurations        2 min        about 40 s           about 40 s
signoff/badsel.toml, spec       12 min       914 s                376 s
signoff/badsel.toml, faults     1 min        29 s                 21 s
signoff/badsel5.toml, spec      14 min       1027 s               517 s
signoff/badsel5.toml, faults    1 min        24 s                 25 s
make check                      25 min       1098 s               986 s
whole run, wall                 30 min       21 min 1 s           18 min 44 s
whole run, CPU                  120 min      135.2 min            104.0 min
==============================  ===========  ===================  ===================

A third run on 174d2a4, which changed documents and one comment only,
took 17 min 26 s and 94.6 CPU-minutes (spec 340 and 488 s, faults 20 and
23 s, blocks 126 s, make check 914 s), every configuration SIGNOFF PASS
with the same figures. A fourth on 6ad3314, after the model bench took
its bit count from its top, took 18 min 4 s and 98.7 CPU-minutes (make
check 951 s), every configuration SIGNOFF PASS. A fifth on 9e24828, which
changed documents and the pending list only, read SIGNOFF PASS on every
configuration with the same figures, but took 41 min 35 s and 228.2
CPU-minutes (spec 741 and 1297 s, faults 45 and 52 s, blocks 233 s, make
check 2232 s), over both budgets. Its pytest stage took 11.4 s against 5 s,
so its machine took about twice as long for each step as that of
6ad3314, and the benches were unchanged. A sixth on 95f47d9, after the
bypass cap of core_22 and core_45 moved 0.3 µm from the ground spine,
took 22 min 45 s and 126.5 CPU-minutes (spec 459 and 645 s, faults 26
and 25 s, blocks 144 s, pytest 7.0 s, make check 1215 s), inside the wall
time and over the CPU budget. Every configuration read SIGNOFF PASS with
the figures of b0f3a93 at the printed precision, except the function row
of badsel5 at ss_hot, 5.14 degrees against 5.15.

Side by side, up to twenty ngspice processes shared the eight cores, and
each function deck of badsel5 took 16.7 s of CPU against 12.3 s alone, so
the run broke the CPU budget while saving only two minutes of wall time.
In the second run the function bench of badsel5 took 8.3 to 9.0 minutes of
ngspice CPU over its four corners, badsel's 3.1 to 3.4, and the linearity
bench about 15 minutes a top. Each top's spec group starts its benches in
the order of its rows, so the linearity and switching benches set its
length.

7. Findings on the figures and records
======================================

A review of the benches, the records and the datasheet on the RF-card
cores found the gaps below. Each is kept with its fix and the run that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Finding
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - D5
     - The spirals carry no end capacitance, while a drawn spiral has
       some at each end. 2 fF per nH at both ends of every spiral gave
       10.2 degrees RMS and 9.2 dB of return loss on earlier cores.
     - risks phase and match in the integrator's hands
     - The datasheet gives each spiral's largest end capacitance as the
       integrator's requirement (datasheet, section 11).
     - ``make spiral-tolerance`` on 6ee4714 (design/spiral_tolerance.txt):
       4.09 fF (0.94 fF per nH) for the tightest spiral, the 22.5-degree
       bit's end spiral, limited by rms_phase_error at ss_hot. The cost of a
       resize is in the design notes, section 21. Not met as a drawn
       spiral, so a bit of another form is needed before the spirals are
       drawn.
   * - D7
     - The yield's spread mixed 125 C and 0.24 V into its process sigma,
       and its samples ran at 1.20 V with no temperature.
     - mislabels a figure
     - Global process from the PDK's statistical libraries at tt, 1.20 V
       and 27 C, per-switch mismatch, and a record that says what it draws
       and what stays nominal.
     - ``make yield`` (design/yield.txt): 3000 of 3000 model samples at
       most 8 degrees, worst 6.284 degrees.
   * - D8
     - The command benches scanned standard output only, so a failed
       alterparam would have passed with 16 equal states, and every switch
       of one mismatch sample drew the same sequence.
     - a check that can pass without running
     - One ngspice helper scans both streams, the block bench checks the
       gate levels, the model bench checks that the states differ and that
       state 8 lies near 180 degrees, and each switch gets its own seed
       under mismatch.
     - tests/test_ngspice.py feeds each reader a failed or garbled run,
       and tests/test_yield.py the draws. The model bench at tt reads
       0.652384 degrees before and after.
   * - D9
     - The core_90 fault was two coordinated edits that also shorted the
       inverter and changed no figure that the model takes. One crossing
       (ss_passive_bcs) equalled ss_hot. The slowest settling was not in
       the datasheet.
     - weak evidence
     - The fault is one slip, the end unit of M3 with its gate on vdd,
       drawn alike in schematic and layout. The passive crossing is taken
       slow and cold. The datasheet gives the slowest settling both ways
       and the compression point at every corner.
     - The fault run of .ci/run (section 6). ``make crossings`` and ``make
       corners-record`` on 0d65fa8: slowest 0 to 15 settling 5.59 ns at
       ff_passive_wcs, slowest 15 to 0 6.18 ns at ss_cold, input P1dB
       +1.03 dBm at ss_hot to +2.67 dBm at ss_cold.
   * - D10
     - Datasheet and README took the sign-off corners for the operating
       range. badsel5 misses rms_phase_error at ss, 85 °C above 1.08 V,
       and the variant misses rows at crossings.
     - misstates the datasheet
     - Statements narrowed, misses listed in signoff/pending.
     - None recorded.

8. Findings on the spiral-capacitance plan
==========================================

Reviewers who had no part in the plan's spiral-capacitance section ran Magic
on the kit's inductor2 cell and small numerical models of the bits, and
reported the faults below. Each is kept with its fix and the run that now
covers it. k_max is the largest scale k of the drawn spiral capacitance at
which every row taken holds at every corner with the bits as signed off at
k = 0.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Finding
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - S1
     - A π bit whose end spiral runs from the signal node to its shunt
       switch cannot absorb the spiral's capacitance. The reference state
       needs the spiral to resonate the node, and such a spiral holds more
       than the delay state needs at that node.
     - blocks every row with drawn spirals
     - Entry test for each bit in the spiral-view record. The π bits were
       not re-formed, because the form that passes loses about 1.4 dB
       more in state 0 than the noise figure's margin allows (design
       notes, section 25, attempt 3).
     - ``make spiral-view`` on cf2217f (design/spiral_view.txt): the
       22.5-degree bit fails its entry test (89.0 fF against 46.5 fF at
       each end), and with that bit alone at k = 1 its step reads −11.1
       degrees. Not met, listed in signoff/pending.
   * - S2
     - The capacitance between turns taken as the whole sidewall sum puts
       28.7 fF across the 180-degree bit's middle arm, against about 3 fF
       for a winding whose turns differ by 1/n of its voltage.
     - blocks rms_phase_error with drawn spirals
     - The drawn view counts the sidewall sum over n² plus the crossing
       overlaps.
     - tests/test_spiral.py, a hand count for two turns (8.35 fF) that
       fails for a factor of 2. The middle arm holds 5.21 fF
       (design/spirals.txt).
   * - S3
     - A blanket ±30 % band exceeds the margins, and in the T bits the
       inner node and the shunt node move the step in opposite directions.
     - blocks rms_phase_error and return_loss as a gate
     - No band gate. The figure of merit is k_max, and the tolerance record
       gives each spiral's own ranges of capacitance and inductance. The
       balance of the T bits was tried and not landed, because the
       balanced steps cost return loss (design notes, section 25, attempt
       2).
     - ``make spiral-view`` (k_max 0.031) and ``make spiral-tolerance``
       (design/spiral_tolerance.txt).
   * - S4
     - Resonating drawn capacitance in state 0 costs loss through the Q-15
       spirals, and state 0 sets the noise figure. A lossless substrate
       makes that optimistic.
     - blocks noise_figure with drawn spirals
     - The spiral-view record takes the noise bench at every corner and
       sweeps a resistance in series with every spiral capacitor.
     - ``make spiral-view``: at k = 0.031 the noise figure at ss_hot reads
       12.09 dB against 11.78 at k = 0, and 0 to 1 kΩ of substrate
       resistance moves it by 0.01 dB.
   * - S5
     - The lumped C/2–L–C/2 form misstates a winding with spread
       capacitance. Its series reactance falls by about ω²LC/6, and a
       grounded spiral's hot end holds C/3.
     - risks rms_phase_error with drawn spirals
     - The drawn view is a ladder of four sections, and the datasheet
       gives each spiral's effective series inductance at 13.6 GHz.
     - tests/test_spiral.py: the hot end of a grounded ladder holds
       between 0.32 and 0.35 of C, and one turn's series inductance falls
       within a factor of 2 of ω²LC/6. The ngspice subcircuit matches the
       equations to 0.1 %.

9. Findings on the five-bit plan
================================

The five-bit plan and its later change were reviewed three times by
reviewers who had no part in them. The first review (E1 to E5) read the
plan section on the five-bit mode with 32-state AC decks of its own on a
first-cut fifth bit. Before the fifth bit was built, one fresh reviewer
took the specification and the changed plan (the fifth bit's topology,
place and sizes, the five-bit top, its benches and the time budget) and
worked 32-state sparams, noise and switching runs of its own on a scratch
top (F1 to F4). A second fresh reviewer took the cascaded 180-degree bit
and the model change, and ran the sweep, the bits bench and model tops with
one core swapped for transistors (G1 to G3). Each finding below was
checked against its run before the plan was fixed. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Finding
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - E1
     - With 32 codes at 8 ns a code the function bench would take about
       22 minutes a corner, and both tops about 195 CPU-minutes.
     - blocks the CI budget
     - Each code runs from its own operating point with a 0.5 ns lead-in
       and a 13-period window, two decks at a time. The two top
       configurations were tried side by side and broke the CPU budget
       (135.2 CPU-minutes), so they run one after the other.
     - .ci/run on b0f3a93: 18 min 44 s and 104.0 CPU-minutes, every
       configuration SIGNOFF PASS (section 6). The function bench of
       badsel5 alone took 3 min 22 s and 6.6 CPU-minutes at tt with the
       1 ns lead-in (``signoff sim signoff/badsel5.toml function`` on
       6d9a036).
   * - E2
     - A shunt susceptance giving 11.25° reflects at least 0.098 in each
       state with opposite signs, so no neighbour cancels it in both. At
       rfin the first cut gave 8.69 dB at ff_cold.
     - blocks return_loss at rfin
     - bit_11 at rfout, after the 45-degree bit, with its own line in the
       error budget (section 12).
     - sparams of badsel5 on 6d9a036: 10.53, 10.45, 10.43 and 10.23 dB
       at tt, ss_cold, ss_hot and ff_cold.
   * - E3
     - The four-bit function reads 5.81° at ff_cold, above the five-bit
       limit of 5.625°, and the shared cores can't be resized.
     - risks function
     - All five steps recentred by badsel5's own spirals, with a
       least-maximum fit on the 32-state table (design notes, section 29).
     - function of badsel5 in .ci/run on b0f3a93: 3.58° at tt, 3.82° at
       ss_cold, 5.15° at ss_hot and 4.02° at ff_cold, against 5.625.
   * - E4
     - The cascaded-90 variant with the product's spirals loses 12.31 dB
       in state 0 at ss_hot (noise figure 13.1 dB) and reads 9.0° RMS at
       ff_cold.
     - fails noise_figure as a variant
     - Compared in a recorded make target with its own spirals, and its
       misses stated in the datasheet. The product keeps the merged bit.
     - ``make cascade`` on 0ef532d (design/cascade.txt). With the
       product's spirals the benches reproduced 12.31 dB at ss_hot and
       9.01° at ff_cold. After three attempts on its spirals (design
       notes, section 32) the variant meets every row at the four
       sign-off corners, with 7.80° at ff_cold, 9.35 dB of return loss
       and a noise figure of 12.35 dB at ss_hot, but only by sharing the
       step about 38 and 136 degrees, and with less margin than the
       merged bit.
   * - E5
     - The fifth bit's loss allowance is 0.65 dB, not 0.75, because the
       noise bench reads 0.08 dB above the passive formula.
     - minor
     - Allowance corrected. The bit loses 0.47 to 0.56 dB.
     - noise of badsel5 at ss_hot in .ci/run on b0f3a93: 12.01 dB against
       12.5.
   * - F1
     - Units do not lengthen the fifth bit's step: 8.98° with six units
       at 1.4 nH and 8.10° with twelve, so the step needs a shorter
       spiral, whose reference state loses more and reflects more (15.2
       dB alone at ff_cold with a schematic core).
     - risks return_loss at ff_cold
     - Spiral 1.0 nH, six units. The drawn core holds 17.0 dB or more
       alone, and the bit's reflection is a line of the error budget.
     - bits of badsel5 on 340f8d8: bit11_return_loss_db 16.99 to 17.62;
       sparams of badsel5 at ff_cold 10.23 dB.
   * - F2
     - The plan quoted the four-bit noise figure at ss_hot as 12.1 dB;
       the bench gives 11.78 dB. With the plan's figure the five-bit top
       would have failed.
     - risks noise_figure
     - Baseline corrected to the bench figure.
     - noise of badsel5 at ss_hot: 12.01 dB, 0.49 dB of margin.
   * - F3
     - ngspice keeps the first of two subcircuits of one name and says
       nothing, so a top that pulls in a second bit_22 runs the wrong
       spirals.
     - risks function and model_agreement
     - badsel5's bits have their own names (bit5_22 and so on), and the
       benches reach a top only through its wrapper.
     - tests/test_netlists.py: each top defines every subcircuit once,
       and a case with a second definition is found.
   * - F4
     - The function bench already ran 1.96 ns a code, so its saving is
       spent, and both tops come to about 116 of 120 CPU-minutes.
     - minor (CI time)
     - The budget is taken again from measured runs (section 6).
     - .ci/run time in section 6.
   * - G1
     - The model switch already carried a junction-to-bulk network, and
       each switch alone matched its model within 0.05 fF over the sweep,
       while the assembled model was 6.2° off at 17.6 GHz at tt. The error
       sits in the assembled cores, not in the switch alone.
     - blocks the sweep target
     - The switch now carries the card's own nodes: a junction and bulk
       resistance per side, the bulk under the gate and the well to the
       ring, and the card's internal gate resistance with its gate-bulk
       capacitance, resistances from the card's equations.
     - ``signoff sim design/records.toml sweep --corner C``: 17.6 GHz
       agreement 1.24° at tt, 1.16° at ss_cold, 0.69° at ss_hot and 1.90°
       at ff_cold, the last over 1.5 (datasheet, section 8).
   * - G2
     - ``make cascade`` ran only bits, sparams and noise, so the
       variant's mismatch and supply rows could not be compared.
     - risks the comparison
     - The target also runs the mismatch and idle benches. The function
       and switching benches stay out of it, because the variant fails
       the noise figure before either matters.
     - ``make cascade`` (design/cascade.txt).
   * - G3
     - Retuning the spirals of bit_90 for the variant would move the
       product's 90-degree bit too.
     - minor
     - The variant's two sections are their own subcircuit, half_90.
     - tests/test_netlists.py on spice/badsel_cascade.spice.
