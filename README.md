# Badsel

Badsel is a four-bit passive phase shifter IP on IHP SG13G2 for the receive
path of a Ku-band beamformer. It gives 16 states of 22.5 degrees from 13.4 to
13.8 GHz between 50-ohm ports and draws no bias current, so its loss is its
noise figure. Each bit is an embedded-switch filter: sg13_lv_nmos switches and
lumped spirals form the network, and the off-capacitance of the switches is
every filter capacitor. With its pin low a bit is a direct line, and with its
pin high a low-pass section that delays the signal by the bit's step.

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

The figures below are from `signoff run signoff/badsel.toml` in `make check`
(run by .ci/run), on the schematic netlists of the four cores (switches with
pre_layout = 0, estimated wire loads). The worst corner is given with the
typical one. Nothing is drawn or extracted yet.

| Row                        | Limit        | tt        | Worst            | Bench      | Status  |
|----------------------------|--------------|-----------|------------------|------------|---------|
| function_typical           | ≤ 11.25°     | 0.81°     | tt only          | function   | met     |
| function                   | ≤ 11.25°     | 0.81°     | 8.70° ss_hot     | function   | met     |
| rms_phase_error            | ≤ 8°         | 4.64°     | 9.56° ff_cold    | sparams    | pending |
| rms_amplitude_error        | ≤ 1.2 dB     | 0.452 dB  | 0.513 dB ss_hot  | sparams    | met     |
| noise_figure (85 C)        | ≤ 12.5 dB    | 5.62 dB   | 6.30 dB ss_hot   | noise      | met     |
| return_loss                | ≥ 9 dB       | 17.3 dB   | 12.7 dB ss_hot   | sparams    | met     |
| settling, 0 to 15          | ≤ 10 ns      | 1.62 ns   | 1.76 ns ff_cold  | switching  | met     |
| phase_sigma_180, 30 samples| ≤ 2°         | 0.092°    | tt only          | mismatch   | met     |
| supply_current             | ≤ 1 µA       | 0.069 µA  | tt only          | idle       | met     |
| model_agreement            | ≤ 1.5°       |           |                  | model      | pending, no model yet |
| input_p1db (stretch)       | ≥ +5 dBm     | +1.85 dBm | tt only          | linearity  | missed  |
| rms_phase_error (stretch)  | ≤ 5°         | 4.64°     | 9.56° ff_cold    | sparams    | missed  |

The insertion loss at 13.6 GHz and tt is 3.1 to 4.7 dB over the 16 states
(sparams). Everything not met, and every part not built yet, is listed in
signoff/pending with its reason.

## 3. Use

The project needs ngspice, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`,
Python 3.11 and the sign-off command `signoff` (`signoff help`), which is the
project's sign-off. Only a run whose last line reads `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the list in
signoff/pending.

The main job builds the netlists and prints the S-parameters of all 16 states
at tt as a table:

    make setup sparams

The tests run pytest, then `signoff run` on each configuration in signoff/:

    make check

`make blocks` runs the block benches (the switch figures of each core and
each bit alone) at every corner; their figures feed doc/error_budget.rst.

## 4. Files

| Path                    | Contents                                                |
|-------------------------|---------------------------------------------------------|
| xschem/core_*.sch       | leaf cores: switches, gate resistors, inverter, bypass  |
| spice/                  | spiral, the four bits with their wire loads, the cascade |
| benches/                | ngspice testbenches and their Python posts              |
| badsel/                 | measurement package (numpy, scikit-rf)                  |
| design/sensitivity.py   | step and loss against switch width, per bit             |
| signoff/                | sign-off configuration, locked limits, pending list     |
| tests/                  | pytest tests and the planted fault patch                |
| doc/                    | error budget, design review, design notes               |
