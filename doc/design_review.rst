=========================
Badsel design review
=========================

1. Method
=========

The plan was reviewed before design work by reviewers who had no part in
it and saw only the requirements and the plan. They worked concrete cases
through it by hand and recomputed its budgets, and reported only faults that
they could show. A second reading of the plan and the specification added
R11. Each finding is kept below with the test or run that now covers it and
what that run gave. Figures are from the schematic netlists.

2. Findings
===========

The findings, their fixes and their coverage are listed below.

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
     - Gate resistors sized for τ = Rg·Cg of about 1.3 ns at tt. The gate
       path is part of every bit's loss.
     - noise bench at ss_hot (85 C, rhigh bcs): 6.30 dB. Block benches give
       Z0·ΣCg/τ = 0.063 for the 180-degree bit at ss_hot, above the 0.06
       budget line (error budget, section 5). switching bench at ss_cold:
       1.62 ns against 10.
   * - R2
     - With a line as the reference state each step grows with frequency.
       The 180-degree bit reaches −6.6 and +6.4 degrees at the band edges
       and extreme corners, and the cascade 8.4 to 10.6 degrees RMS.
     - risks rms_phase_error
     - Band dispersion is its own budget line. Centring each step on its
       corner spread is not done yet.
     - sparams at every corner, 41 points: 4.64° tt, 4.54° ss_cold, 8.48°
       ss_hot, 9.56° ff_cold. The case held, and the row is pending.
   * - R3
     - In state 0 the bit reflections add almost in phase. Bits of 15 dB
       give 6.8 dB at ss_cold. T-port junctions are absorbed nowhere.
     - blocks return_loss
     - Fixed shunt spirals (2.06 nH) resonate the junctions at the T ports
       of bit_90 and bit_180. Bits tuned for 20 dB at tt.
     - sparams return_loss_db: 12.7 dB worst (ss_hot), met. bits bench:
       each bit 17.7 dB or better.
   * - R4
     - Extraction simulates pre_layout = 0, which cuts the off-capacitance
       from 0.23 to 0.16 fF/µm and would move the 180-degree step by −23
       degrees once drawn.
     - risks rms_phase_error after layout
     - Every switch in the schematics carries pre_layout = 0.
     - Block benches switches_22 to switches_180 print Coff with and
       without it: 28.4 against 40.5 fF for a 220 µm switch at tt.
   * - R5
     - The shunt-branch rule left out the switch's inner junction, which
       can turn a branch inductive.
     - risks rms_phase_error at corners
     - Each shunt spiral sits between the node and its switch, whose source
       is on vss, so the branch capacitance is Coff + Cj of that switch and
       ω²L(Coff + Cj) is 0.18, 0.21, 0.39 and 0.36 in the four bits. The
       node split that cancels the ss shift is not done.
     - Width sensitivity per bit (error budget, section 4), run at tt,
       ss_hot and ff_cold.
   * - R6
     - Reference loss follows Ron while the delay loss follows fixed-Q
       spirals, so RMS amplitude error reaches 1.0 to 1.3 dB at ss_hot.
     - risks rms_amplitude_error
     - Loss differences tracked per bit and corner.
     - sparams rms_amplitude_error_db: 0.513 dB at ss_hot, 0.447 dB at
       ff_cold, met.
   * - R7
     - A model of Ron, Coff and lossless Cj misses the gate path and differs
       by up to 4.2 degrees at ss_hot.
     - risks model_agreement
     - The model switch will carry Cg and Rg.
     - Not built yet. model bench is on the pending list.
   * - R8
     - An off shunt switch conducts once its drain swings below −Vth, near
       0 dBm input.
     - stretch row only
     - Transient benches use a −10 dBm tone. Stacking is left for the
       linearity work.
     - linearity bench (stretch row, tt): state 15 compresses at
       +1.85 dBm, so the case held and the stretch row is missed. State 0
       compresses near +12 dBm. function and switching use −10 dBm.
   * - R9
     - One device per finger after extraction makes the function transient
       take minutes per corner.
     - risks CI time
     - Fingers of 4 µm or more, codes held at most 8 ns in the function
       bench, an AC mismatch bench.
     - .ci/run prints the wall time of the block benches and of make check.
       One core at tt took 70 s for function, 22 s for switching, 5 s for
       idle and 60 s for linearity (``time signoff sim``). The whole
       ``signoff run`` took 94 s on 8 cores.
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
     - Wire loads are split. Loads inside a core sit in its own
       wires_core_* subcircuit, the only part to drop when the core is
       extracted. Spiral leads and wires between bits stay in every bench.
     - A copy with the outside leads of bit_180 removed moved the
       180-degree step by −8.4 degrees and the RMS phase error at tt from
       4.64 to 10.12 degrees (sparams, tt), so the case held. The rule
       stands on the pending list until the cores are drawn.
