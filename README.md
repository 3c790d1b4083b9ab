# Badsel

Badsel is a four-bit passive phase shifter IP on IHP SG13G2 for the receive
path of a Ku-band beamformer. It gives 16 states of 22.5 degrees from 13.4 to
13.8 GHz between 50-ohm ports and draws no bias current, so its loss is its
noise figure. Each bit is an embedded-switch filter: sg13_lv_nmos switches and
lumped spirals form the network, and the off-capacitance of the switches is
every filter capacitor. With its pin low a bit is a direct line, and with its
pin high a low-pass section that delays the signal by the bit's step. In the
T sections of the 90 and 180-degree bits each shunt switch sits at the inner
node with its spiral to vss, so that its two junctions pull the step in
opposite directions and the steps hold over the corners.

```
        b0        b3        b2        b1          state pins
        |         |         |         |
       inv       inv       inv       inv          one inverter a bit, on vdd
        | rhigh   | rhigh   | rhigh   | rhigh     one resistor a switch gate
rfin --[ 22.5 ]--[ 180  ]--[  90  ]--[  45  ]-- rfout
         pi        2 T       T        pi          low-pass form when the pin is 1
```

## 1. Ports

The top cell `badsel` (spice/badsel.spice) has the ports below.

| Port  | Kind   | Description                                       |
|-------|--------|---------------------------------------------------|
| rfin  | RF     | port 1, 50 ohm, DC at 0 V                         |
| rfout | RF     | port 2, 50 ohm, DC at 0 V                         |
| b0    | input  | 22.5-degree bit, 1 adds the delay                 |
| b1    | input  | 45-degree bit                                     |
| b2    | input  | 90-degree bit                                     |
| b3    | input  | 180-degree bit                                    |
| vdd   | supply | 1.08 to 1.32 V, inverters only                    |
| vss   | ground | RF ground, substrate and inverters                |

State n is the word b3 b2 b1 b0, and its ideal phase is n × 22.5 degrees
behind state 0.

## 2. Results

The figures below are from .ci/run (`signoff run signoff/badsel.toml` in
`make check`) on commit 95f47d9 in a clean clone. The four cores are drawn and extracted, so every
figure comes from the extracted cores, one device of the PDK's RF
transistor model for each ringed single-finger unit with Magic's wiring
capacitance, and the spirals, their leads and the wires between bits as
SPICE models, except model_agreement, which compares the Verilog-A model
with those transistors. The worst corner is given with the typical one.

| Row                         | Limit       | tt        | Worst            | Bench     | Source    | Status  |
|-----------------------------|-------------|-----------|------------------|-----------|-----------|---------|
| function_typical            | ≤ 11.25°    | 1.92°     | tt only          | function  | extracted | met     |
| function                    | ≤ 11.25°    | 1.92°     | 5.73° ff_cold    | function  | extracted | met     |
| rms_phase_error             | ≤ 8°        | 3.89°     | 6.02° ff_cold    | sparams   | extracted | met     |
| rms_amplitude_error         | ≤ 1.2 dB    | 0.614 dB  | 1.003 dB ss_hot  | sparams   | extracted | met     |
| noise_figure (85 C)         | ≤ 12.5 dB   | 10.46 dB  | 11.78 dB ss_hot  | noise     | extracted | met     |
| return_loss                 | ≥ 9 dB      | 10.5 dB   | 10.49 dB ss_cold | sparams   | extracted | met     |
| settling, 0 to 15           | ≤ 10 ns     | 3.38 ns   | 3.38 ns tt       | switching | extracted | met     |
| phase_sigma_180, 30 samples | ≤ 2°        | 0.015°    | tt only          | mismatch  | extracted | met     |
| supply_current              | ≤ 1 µA      | 0.037 µA  | tt only          | idle      | extracted | met     |
| model_agreement             | ≤ 1.5°      | 0.045°    | 0.065° ss_cold   | model     | model     | met     |
| input_p1db (stretch)        | ≥ +5 dBm    | +1.26 dBm | tt only          | linearity | extracted | missed  |
| rms_phase_error (stretch)   | ≤ 5°        | 3.89°     | 6.02° ff_cold    | sparams   | extracted | missed at ss_hot and ff_cold |

The worst corner is taken over the four sign-off corners. Inside the
operating conditions, the RMS phase error is largest at the ss process,
85 °C and 1.32 V, just under the limit, a condition that no recorded run
of the project covers.

The insertion loss at 13.6 GHz and tt is 6.7 to 8.9 dB over the 16 states
(sparams). The datasheet gives the spread of these figures between the
PDK's own readings of the drawn switches. Each drawn core has its own
configuration, in which DRC, LVS and the step error of its bit alone (bench
bit) are judged on the extracted core at every corner (`signoff run
signoff/core_NN.toml` on commit b42f0c1, on 93a11f7 for core_22 and
core_45).

| Core     | Area        | Wiring   | Step error, worst  | Sign-off |
|----------|-------------|----------|--------------------|----------|
| core_11  | 1158 µm²    | 66 fF    | 2.37° ff_cold      | PASS (35898b9) |
| core_22  | 1156 µm²    | 64 fF    | 1.14° ff_cold      | PASS (93a11f7) |
| core_45  | 1782 µm²    | 125 fF   | 0.61° ff_cold      | PASS (93a11f7) |
| core_90  | 2660 µm²    | 274 fF   | 1.76° ff_cold      | PASS     |
| core_180 | 3801 µm²    | 394 fF   | 2.72° ff_cold      | PASS     |

### 2.1 Five-bit mode

The second top cell `badsel5` (spice/badsel5.spice) adds an 11.25-degree bit
at rfout, after the 45-degree bit. The bit is a shunt branch on the line, a
switch of six ringed 10 µm units (core_11, drawn) in series with a 1.0 nH
spiral to vss. It has no series switch, so it adds about 0.26 dB to state 0
at ss_hot. The four other bits use badsel's drawn cores unchanged, with
spirals of their own that recentre the five steps on the 32-state table.
rfin, rfout, vdd and vss are as in badsel, and the state pins are below.

| Pin | Bit                                   |
|-----|---------------------------------------|
| b0  | 11.25 degrees, 1 adds the delay       |
| b1  | 22.5 degrees                          |
| b2  | 45 degrees                            |
| b3  | 90 degrees                            |
| b4  | 180 degrees                           |

State n is the word b4 b3 b2 b1 b0, and its ideal phase is n × 11.25
degrees behind state 0. The rows are those of badsel over 32 states, with
the function rows held to half the step (5.625 degrees) and settling timed
from 0 to 31. The figures below are from .ci/run (`signoff run
signoff/badsel5.toml` in `make check`) on commit 95f47d9 in a clean clone,
every figure on the extracted cores with each switch unit on the RF card,
except model_agreement.

| Row                         | Limit       | tt        | Worst             | Bench     | Status  |
|-----------------------------|-------------|-----------|-------------------|-----------|---------|
| function_typical            | ≤ 5.625°    | 3.58°     | tt only           | function  | met     |
| function                    | ≤ 5.625°    | 3.58°     | 5.14° ss_hot      | function  | met     |
| rms_phase_error             | ≤ 8°        | 4.73°     | 6.86° ss_hot      | sparams   | met     |
| rms_amplitude_error         | ≤ 1.2 dB    | 0.582 dB  | 0.993 dB ss_hot   | sparams   | met     |
| noise_figure (85 C)         | ≤ 12.5 dB   | 10.64 dB  | 12.01 dB ss_hot   | noise     | met     |
| return_loss                 | ≥ 9 dB      | 10.53 dB  | 10.23 dB ff_cold  | sparams   | met     |
| settling, 0 to 31           | ≤ 10 ns     | 3.38 ns   | 3.38 ns tt        | switching | met     |
| phase_sigma_180, 30 samples | ≤ 2°        | 0.015°    | tt only           | mismatch  | met     |
| supply_current              | ≤ 1 µA      | 0.040 µA  | tt only           | idle      | met     |
| model_agreement             | ≤ 1.5°      | 0.050°    | 0.071° ss_cold    | model     | met     |
| input_p1db (stretch)        | ≥ +5 dBm    | +1.28 dBm | tt only           | linearity | missed  |
| rms_phase_error (stretch)   | ≤ 5°        | 4.73°     | 6.86° ss_hot      | sparams   | missed at ss_cold, ss_hot and ff_cold |

These rows hold at the four sign-off corners. At the ss process and 85 °C
with vdd of 1.20 V or more, the RMS phase error of the five-bit mode exceeds
8 degrees at the top of the band, so the mode is not specified over the
whole supply range.

core_11 has its own configuration (`signoff run signoff/core_11.toml`,
SIGNOFF PASS on 35898b9): 1158 µm², DRC clean, LVS matched, and the step
error of its bit alone 1.48 to 2.37 degrees over the corners against
5.625.

The 180-degree bit built from two whole 90-degree sections is kept as a
recorded variant (`make cascade`, design/cascade.txt) and compared with the
product's merged bit in the datasheet, section 15.

Everything not met, and every part not built yet, is listed in
signoff/pending with its reason.

## 3. Use

The project needs ngspice, xschem, Magic, OpenVAF, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3.11 with the klayout module and the sign-off command
`signoff` (`signoff help`), which is the project's sign-off. Only a run
whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed is on the list in signoff/pending.

The main job builds the netlists and the drawn cores and prints the
S-parameters of all 16 states at tt as a table:

    make setup sparams

The five-bit top badsel5 (spice/badsel5.spice, section 2.1) is judged in
its own configuration, signoff/badsel5.toml, by the same benches over its 32
states. Each top's wrapper in spice/tops/ sets its bit count, from which the
decks, posts and command benches take the number of states:

    signoff sim signoff/badsel5.toml sparams --corner tt

The tests run pytest, then `signoff run` on each configuration in signoff/:

    make check

`make blocks` runs the block benches (the switch figures of each core and
each bit alone) at every corner; their figures feed doc/error_budget.rst.
`make layout` draws the five cores into build/layout. `make compression`,
`make crossings` and `make corners-record` (compression and settling in
both directions at the four sign-off corners) are recorded runs outside
CI, whose results are committed in design/ with the command and commit that
made them. `make drift` gives every state's phase and loss at −40, 27 and
85 C (design/drift.txt). Every spiral is given as the PDK's octagonal cell
(`python3 -m badsel.spiral table spice/bit_*.spice`, design/spirals.txt),
and its drawn capacitance is scaled by k (k = 0, the specification's
spiral, is what sign-off uses). `make spiral-view` runs the sparams and
noise benches at every corner with k from 0 to 1 and finds k_max
(design/spiral_view.txt, about 15 minutes), and `make spiral-tolerance`
searches each spiral's largest end capacitance and its range of inductance
(design/spiral_tolerance.txt, about an hour on four processes).
`python3 design/spiral_cells.py` extracts the PDK's spiral cells with
Magic for the capacitance model (design/spiral_cells.txt).
`make plots` runs the benches that the datasheet plots need and draws them
into doc/plots (design/plots.py), and its sweep plot reads design/sweep.csv.
Neither it nor the targets below runs in CI. Three scripts in design/ read
finished sign-off runs for the error budget, also outside CI:
`python3 design/readings.py CORNER` reruns the sparams and noise benches
with the drawn switches read merged or on the standard card,
`python3 design/noise_check.py CORNER` holds the noise bench against the
noise factor of a passive network, and `signoff sim design/records.toml
fingers --corner CORNER` gives the unit switch against finger width.

The datasheet is doc/datasheet.rst. A user of the IP will mostly need the
targets below.

| Target            | Writes                                                        |
|-------------------|---------------------------------------------------------------|
| `make touchstone` | the 16 states at tt, extracted cores, build/touchstone/state00.s2p to state15.s2p |
| `make model`      | the Verilog-A model (model/), compiled by OpenVAF into build/model |
| `make cards`      | the model's switch cards and drawn wiring of each corner, build/model/CORNER.lib |
| `make sweep`      | the model from 9.6 to 17.6 GHz at the four corners, both tops, design/sweep.csv (badsel), design/sweep5.csv (badsel5) and design/sweep_check.txt |
| `make yield`      | a seeded Monte Carlo of RMS phase error on the model at tt, global process from the PDK's statistical libraries and per-switch mismatch, design/yield.txt |

Section 13 of the datasheet shows how a deck uses the model. `make sweep`
and `make yield` are recorded runs, whose records name the commit that
made them.

## 4. Files

| Path                    | Contents                                                |
|-------------------------|---------------------------------------------------------|
| xschem/core_*.sch       | the five leaf cores: switches, gate resistors, inverter, bypass |
| layout/                 | Magic scripts of the five cores, GDS post-processing, the check of wide-line spaces inside one polygon |
| spice/                  | spiral, the bits with their leads, the four-bit and five-bit tops, the cascaded-90 variant |
| spice/tops/             | each top as the benches see it (dut, its bits alone, bits) |
| benches/                | testbench bodies (.inc), the decks of each top, Python posts |
| badsel/                 | measurement package (numpy, scikit-rf)                  |
| model/                  | Verilog-A switch and inverter, model cores              |
| design/                 | sensitivity and noise scripts, crossing corners, records |
| signoff/                | sign-off configuration, locked limits, pending list     |
| tests/                  | pytest tests and the planted fault patches              |
| doc/                    | datasheet, error budget, design review, design notes, plots |
