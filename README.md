# maeve-duplex: switchless 2.4 GHz PALNA front end on SKY130

maeve-duplex is the transmit/receive front end of a 2.4 GHz radio on SKY130.
One 50 ohm antenna pin is shared by a cascode class-AB PA and an inductively
degenerated cascode LNA through a single lumped network of MIM capacitors and
Q = 10 coils, with no T/R switch. In transmit the off LNA's input is a
series-resonant near-short, which a lumped quarter-wave inverter (C_A, L_R,
C_N) turns into a high impedance at the antenna; in receive the same inverter
presents the LNA with its source resistance while the off PA loads the
antenna. The network values come from a loss-aware optimiser that writes the
ABCD matrix and transducer gain of each mode (Abdomerovic, Silicon-Based PALNA
Transmit/Receive Circuits for Integrated Millimeter Wave Phased Arrays,
section 5.2) with coil and MIM loss as functions of value. A MODE pin collapses
the bias of whichever amplifier is off, in a fixed order.

## 1. Block diagram

```
                            VDDPA                          VDD
                              |                             |
                             L_D                           L_LD
                              |                             |
 RFIN -- L_PI -- palna_pa --- P                             |
                              |                             |
                             C_T                            |
                              |                             |
 ANT -------------------------A---- L_R ---- N -- L_G -- palna_lna -- RFOUT
                              |              |              |
                             C_A            C_N            L_S
                              |              |              |
                             VSS            VSS            VSS

 MODE, IBIAS -- palna_bias -- gate and cascode bias of both amplifiers
```

The pins of the top cell, palna_frontend, are listed below.

| pin | kind | level and load |
|---|---|---|
| ANT | RF, both ways | 50 ohm antenna, DC-returned to VSS |
| RFIN | RF input | transmit drive from a 50 ohm source |
| RFOUT | RF output | receive output into 50 ohm |
| MODE | CMOS input | 1 transmits, 0 receives; a floating pin selects receive |
| IBIAS | bias input | 100 uA into the pin |
| VDD | supply | LNA and bias, 1.62 to 1.98 V |
| VDDPA | supply | PA, same voltage as VDD, own pin |
| VSS | ground | |

The blocks are one subcircuit a file in cells/.

| cell | content |
|---|---|
| palna_lna | cascode LNA, nfet_01v8, 24 x 4 um input at 2.4 mA, DC-block and extra gate-source MIMs, transmit hold switches, output match |
| palna_pa | class-AB cascode PA, nfet_01v8 100 x 4 um input at 5 mA idle, nfet_g5v0d10v5 250 x 10 um cascode, input match |
| palna_bias | IBIAS reference, mirror lines for both amplifiers, mode decode with the ordering delay, damped decoupling of both rails |
| palna_net | C_T, C_A and C_N in cap_mim_m3_1, written by the optimiser |
| palna_frontend | top cell: the blocks, the Q = 10 coils, gate resistance, MIM plate resistance and wire-load estimates |

## 2. Results

The table below gives the worst figure of every row of the specification over
the five corners (tt, ss_hot, ss_cold, ff_hot, ff_cold), from the schematic
with estimated wire loads, as printed by the sign-off run of `make test`
(`signoff run signoff/palna.toml`). No block is drawn yet, so no figure comes
from an extracted layout.

| row | limit | worst | corner | source |
|---|---|---|---|---|
| receive NF at 2.44 GHz (.noise, 290 K source) | at most 6.0 dB | 5.17 dB | ss_hot | schematic |
| receive gain, 2.40 to 2.4835 GHz | at least 10 dB | 11.36 dB | ss_hot | schematic |
| receive S11 over the band | at most -7 dB | -9.65 dB | ff_hot | schematic |
| receive DC power | at most 10 mW | 4.49 mW | tt | schematic |
| transmit output, one transient | at least 8 dBm | 8.78 dBm | ss_hot | schematic |
| transmit compression at 8 dBm | at most 1 dB | -0.09 dB (expansion) | ff_cold | schematic |
| transmit PAE at 8 dBm | at least 15 % | 18.2 % | ff_hot | schematic |
| off-LNA peak Vgs in transmit | at most 1.98 V | 1.35 V | ff_hot | schematic |
| off-LNA peak Vgd in transmit | at most 1.98 V | 1.78 V | ff_cold | schematic |
| receive gain after a transmit burst, at tt | at least 10 dB | 14.36 dB | tt | schematic |
| receive gain after a transmit burst | at least 10 dB | 11.86 dB | ss_hot | schematic |
| receive mu, 0.05 to 20 GHz | at least 1 | 1.036 | ss_hot | schematic |
| transmit mu, 0.05 to 20 GHz | at least 1 | 1.013 | ss_hot | schematic |
| receive NF, 20 mismatch samples | at most 6.0 dB | 4.30 dB | tt | schematic |
| transmit compression, 10 mismatch samples | at most 1 dB | -0.39 dB | tt | schematic |
| model NF against the transistors | at most 0.5 dB | not built | | |
| stretch: receive NF | at most 5.0 dB | 5.17 dB, missed | ss_hot | schematic |
| stretch: transmit PAE | at least 25 % | 18.2 %, missed | ff_hot | schematic |

The typical figures, from the same run at tt, are a receive NF of 4.17 dB,
at least 13.65 dB of gain over the band and an S11 of -11.9 dB, and in
transmit 9.65 dBm out at the top plateau with 20.9 % PAE at 8 dBm. The rows that
the project adds for itself (LNA current, off-LNA current, stress over the
mode edges and at 9 dBm) are in signoff/palna.toml. Everything not met or not
built yet is in signoff/pending, which CI prints after every run.

## 3. Use

Two commands cover normal work. Both set up a Python environment in .venv
first (numpy, scipy, scikit-rf, matplotlib and pytest from PyPI).

| command | what it does |
|---|---|
| `make tt` | sets up, runs the rx, tx, stability and frontend benches at tt and prints their table |
| `make test` | the unit tests, then the network rebuilt from the block benches and `signoff run` on every configuration in signoff/ |

`make network` re-runs the block benches and the optimiser and rewrites the
network cell, its coil values and the loss table of the topologies (doc/).
`make stress` runs the checks kept outside CI (ring-down at ff_cold, transmit
stress at 0.5 dB of overdrive). CI runs `.ci/run`, which calls `make test`.

The project needs ngspice 45, the SKY130 PDK under $PDK_ROOT, and `signoff`,
the sign-off command installed on the machine. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every check that failed stands in signoff/pending.

## 4. Repository

The views of the design are kept in folders of their own.

| folder | holds |
|---|---|
| cells/ | one subcircuit a file |
| models/ | the Q = 10 coil model, the amplifiers' coil values and the optimiser's network coils |
| benches/ | plain ngspice decks, one a bench |
| palna/ | the optimiser, the bench measurements and the block bench runner |
| signoff/ | palna.toml, the locked limits, the pending list |
| tests/ | unit tests; tests/faults/ holds the planted faults |
| doc/ | design review table, design notes, loss table of the network topologies |
