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
changed plan alone. That review simulated the two changed bits in ngspice
on the kit's models with its own decks, and gave R13 to R16.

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
     - noise bench at ss_hot (85 C, rhigh bcs): 6.70 dB. switching bench
       at ss_cold: 4.56 ns against 10.
   * - R2
     - With a line as the reference state each step grows with frequency.
       The 180-degree bit reaches −6.6 and +6.4 degrees at the band edges
       and extreme corners, and the cascade 8.4 to 10.6 degrees RMS.
     - risks rms_phase_error
     - Band dispersion is its own budget line. Each step is centred on the
       midpoint of ss_hot and ff_cold at 13.6 GHz.
     - sparams at every corner, 41 points: 4.04 to 4.26 degrees, worst at
       the band edges. The 180-degree bit alone spans 176.0 to 184.3
       degrees over the band at tt (bits).
   * - R3
     - In state 0 the bit reflections add almost in phase. Bits of 15 dB
       give 6.8 dB at ss_cold. T-port junctions are absorbed nowhere.
     - blocks return_loss
     - Port spirals resonate the junctions at the T ports of bit_90 and
       bit_180. The cascade is judged directly at every corner (R15).
     - sparams return_loss_db: 11.0 dB worst (ss_hot), met.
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
     - Node load sensitivity per bit and corner (error budget, section 5).
   * - R6
     - Reference loss follows Ron while the delay loss follows fixed-Q
       spirals, so RMS amplitude error reaches 1.0 to 1.3 dB at ss_hot.
     - risks rms_amplitude_error
     - Loss differences tracked per bit and corner.
     - sparams rms_amplitude_error_db: 0.553 dB at ss_hot, met.
   * - R7
     - A model of Ron, Coff and lossless Cj misses the gate path and differs
       by up to 4.2 degrees at ss_hot.
     - risks model_agreement
     - The model switch carries its gate network (Cg to drain and source,
       Cgb to the body, Rg to the control net) and an off and an on
       junction on each side (design notes, section 12).
     - model bench, every corner: phase_agreement_deg 0.10 to 0.15, met.
   * - R8
     - An off shunt switch conducts once its drain swings below −Vth, near
       0 dBm input.
     - stretch row only
     - Transient benches use a −10 dBm tone. No switch is stacked.
     - linearity bench (stretch row, tt, state 15): +2.21 dBm extracted,
       missed. ``make compression`` runs all 16 states.
   * - R9
     - One device per finger after extraction makes the function transient
       take minutes per corner.
     - risks CI time
     - Fingers of 10 µm (8 µm in the small shunt switches of core_22),
       codes held at most 8 ns in the function bench, which runs as four
       decks of four codes in parallel, an AC mismatch bench.
     - Single runs on the extracted cores (``time signoff sim``, one
       corner each): function 279 s at tt, linearity 188 s, switching 82 s
       at ss_cold, idle 26 s, mismatch 17 s for 30 samples, noise 16 s.
       On commit 2d571aa the function bench took 90 s at tt (291 CPU
       seconds in four processes), against 265 s for the single deck on
       the same machine.
       The whole ``signoff run signoff/badsel.toml`` took 5 min 14 s on
       8 cores and 29.5 CPU-minutes, and each core configuration 5 to
       11 s. .ci/run prints its wall times.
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
     - Inner-node T (section 3 of the error budget).
     - bits at every corner: the 180-degree step lies within +0.18 and
       −0.24 degrees of 180 from ss_hot to ff_cold. sparams: 4.04 to 4.26
       degrees at the four corners. Crossing runs (error budget, section 8).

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
       the review's own decks. The 4.2τ settling rule was five times too
       pessimistic (1.68 ns simulated at ss_cold).
     - noise figure margin
     - τ of the 90 and 180-degree bits doubled to 2.5 ns at tt. Settling
       is taken from the switching bench in both directions.
     - switching at ss_cold: 4.56 ns (0 to 15) and 6.47 ns (15 to 0).
       Crossing ff_passive_wcs (slowest gates): see error budget,
       section 8. function at ss_cold meets its row.
   * - R14
     - The changed bits compress by 1.5 dB at +5 dBm in state 15, while the
       stacking rule (1.5 V) stacks nothing. The off gate floats at half of
       Vds, so conduction starts near 0.9 V of Vds.
     - stretch row only
     - None in this work. The stretch row stays listed as missed.
     - ``make compression``: state 15 is the worst of the 16 at tt. The
       linearity bench gives +2.21 dBm extracted.
   * - R15
     - The return-loss budget (four bits of 20 dB giving 11 dB) is wrong.
       Four in-phase reflections of 0.1 give 8.0 dB. The changed bits are
       worst at ff_cold in the reference state, not at ss_cold.
     - risks return_loss
     - The cascade is judged directly by the sparams bench at every corner.
       The spirals of the changed bits were tuned on the worst return loss
       of tt, ss_hot and ff_cold together.
     - sparams return_loss_db: 14.0 (tt), 12.9 (ss_cold), 11.0 (ss_hot),
       12.8 dB (ff_cold).
   * - R16
     - Switch widths of 276, 212 and 204 µm cannot be drawn in 8 or 10 µm
       fingers, and an odd finger count moves the drain junction by 2 to
       3 %.
     - low
     - Every switch is a whole number of 10 µm fingers, with the schematic
       carrying the same count, and the steps were centred on the drawn
       cores.
     - LVS of each core configuration.

4. Noise of rhigh and the spirals
=================================

The kit's rhigh is a compiled model, so it was checked that .noise credits
thermal noise to it and to the spirals. The output noise of the state with
the worst noise figure (state 0) and of state 15 was split by device kind
(``signoff sim signoff/badsel.toml noise --corner tt --out build/noise_tt``,
then ``python3 design/noise_contributions.py tt STATE``, tt at 85 C,
extracted cores). The devices add up to the whole output noise.

==========  ============  ===============  ============
State       Transistors   Gate resistors   Spirals
==========  ============  ===============  ============
0           70.1 %        3.4 %            26.5 %
15          0.3 %         3.9 %            95.8 %
==========  ============  ===============  ============

In state 0 the on switches carry most of the noise, and the largest single
source is the shunt spiral of the 90-degree bit (7.1 %). In state 15 the
series spirals of the 180 and 90-degree bits lead (the middle arm of the
180-degree bit alone gives 18.0 %). The noise bench gives 5.86 dB for
state 0 at tt and 85 C.
