# maeve-duplex: switchless 2.4 GHz PALNA front end on SKY130

maeve-duplex is the transmit/receive front end of a 2.4 GHz radio on SKY130.
One 50 ohm antenna pin is shared by a cascode class-AB PA and an inductively
degenerated cascode LNA through a single lumped network of MIM capacitors and
Q = 10 coils, with no T/R switch. In transmit a switch closes a MIM across the
off LNA's gate, so that the gate no longer carries the off branch's resonant
current, and a lumped quarter-wave inverter (C_A, L_R, C_N) turns that branch
into a high impedance at the antenna. In receive the same inverter presents
the LNA with its source impedance while the off PA loads the antenna. The
network values come from a loss-aware optimiser that writes the ABCD matrix
and transducer gain of each mode (Abdomerovic, Silicon-Based PALNA
Transmit/Receive Circuits for Integrated Millimeter Wave Phased Arrays,
section 5.2) with coil and MIM loss as functions of value. A MODE pin collapses
the bias of whichever amplifier is off, in a fixed order. All four blocks are
drawn in Magic from the kit's device generators, and every figure below comes
from their extracted netlists, simulated in a package with bond wires on
every supply and ground pin.

## 1. Block diagram

```
                            VDDPA                          VDD
                              |                             |
                             L_D                           L_LD
                              |                             |
 RFIN -- L_PI -- palna_pa --- P                             |
                    |         |                             |
                  VSSPA      C_T                            |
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
| ANT | RF, both ways | 50 ohm antenna, DC-returned to the board ground |
| RFIN | RF input | transmit drive from a 50 ohm source |
| RFOUT | RF output | receive output into 50 ohm |
| MODE | CMOS input | 1 transmits, 0 receives; a floating pin selects receive |
| IBIAS | bias input | 100 uA into the pin |
| VDD | supply | LNA and bias, 1.62 to 1.98 V |
| VDDPA | supply | PA, same voltage as VDD, own pin |
| VSS | ground | LNA, bias and network returns, substrate |
| VSSPA | ground | every AC ground of the PA: its source, input return, bias and cascode-gate bypasses, drain damping and the VDDPA decoupling |

Every bench simulates the front end in the package below, one element a
bond, with every RF source and load, the antenna's DC return and the IBIAS
and MODE sources on the board ground. The RF pins are the IP's own, so their
pads and bonds belong to the chip that places it. VSS and VSSPA are joined on
the die by a 2 ohm tie that damps the ringing of the two nets through their
bonds, and the PA's substrate taps stay on VSS.

| pin | pads | each bond |
|---|---|---|
| VDD | 1 | 0.5 nH and 0.1 ohm |
| VDDPA | 1 | 0.5 nH and 0.1 ohm |
| VSS | 2 | down-bond to the exposed paddle, 0.25 nH and 0.05 ohm |
| VSSPA | 2 | down-bond to the exposed paddle, 0.25 nH and 0.05 ohm |

The blocks are one subcircuit a file in cells/, each drawn by one Magic
script in layout/.

| cell | content | drawn size |
|---|---|---|
| palna_lna | cascode LNA, nfet_01v8, 24 x 4 um input at 2.4 mA with a dummy finger at each end, cascode in an isolated p-well, DC-block MIM, transmit gate shunt (0.8 pF switched across the gate), cascode-gate clamp, transmit hold switches driven to 0.86 VDD, output match | 201 x 98 um |
| palna_pa | class-AB cascode PA, nfet_01v8 100 x 4 um input at 5 mA idle, nfet_g5v0d10v5 250 x 10 um cascode in two arrays, input match with a high-pass damping load, cascode-gate bypass with its damping resistor, fast stop of the cascode gate on the receive edge, drain damping branch switched by the cascode gate, VSS to VSSPA tie | 194 x 181 um |
| palna_bias | IBIAS reference with its PA finger, mirror lines for both amplifiers, mode decode with the transmit ordering delay and the receive release delay, PA gate line boost, damped decoupling of both rails | 578 x 274 um |
| palna_net | C_T, C_A and C_N as columns of cap_mim_m3_1 unit plates, values written by the optimiser | 60 x 185 um |
| palna_frontend | top cell: the blocks, the Q = 10 coils, gate resistance, MIM plate resistance and the wire loads of the top-level routes | not drawn |

The bond models are in models/package.spice.

## 2. Results

The table below gives the worst figure of every row of the specification over
the five corners (tt, ss_hot, ss_cold, ff_hot, ff_cold), from the extracted
layout of all four blocks with the top-level route estimates, in the package,
as printed by the sign-off run of `.ci/run` (`signoff run signoff/palna.toml`
in `make test`) on a clean clone on 2026-12-21. Each figure is rounded once
from that run's values.csv.

| row | limit | worst | corner | source |
|---|---|---|---|---|
| receive NF at 2.44 GHz (.noise, 290 K source) | at most 6.0 dB | 4.00 dB | ss_hot | extracted layout |
| receive gain, 2.40 to 2.4835 GHz | at least 10 dB | 15.13 dB | ff_hot | extracted layout |
| receive S11 over the band | at most -7 dB | -10.01 dB | tt | extracted layout |
| receive DC power | at most 10 mW | 4.59 mW | tt | extracted layout |
| transmit output, one transient | at least 8 dBm | 9.09 dBm | ss_hot | extracted layout |
| transmit compression at 8 dBm | at most 1 dB | -0.09 dB (expansion) | ff_cold | extracted layout |
| transmit PAE at 8 dBm | at least 15 % | 16.8 % | ff_hot | extracted layout |
| off-LNA peak Vgs in transmit | at most 1.98 V | 0.45 V | ff_hot | extracted layout |
| off-LNA peak Vgd in transmit | at most 1.98 V | 1.80 V | ff_hot | extracted layout |
| receive gain after a transmit burst, at tt | at least 10 dB | 18.38 dB | tt | extracted layout |
| receive gain after a transmit burst | at least 10 dB | 16.03 dB | ff_hot | extracted layout |
| receive mu, swept over 0.05 to 40 GHz | at least 1 | 1.036 | ss_cold | extracted layout |
| transmit mu, swept over 0.05 to 40 GHz | at least 1 | 1.015 | ff_hot | extracted layout |
| receive NF, 20 mismatch samples | at most 6.0 dB | 3.44 dB | tt | extracted layout |
| transmit compression, 10 mismatch samples | at most 1 dB | -0.61 dB | tt | extracted layout |
| model NF against the transistors | at most 0.5 dB | 0.15 dB | ss_hot | model against extracted layout |
| stretch: receive NF | at most 5.0 dB | 4.00 dB, met | ss_hot | extracted layout |
| stretch: transmit PAE | at least 25 % | 16.8 %, missed | ff_hot | extracted layout |

The typical figures, from the same run at tt, are a receive NF of 3.39 dB,
17.95 dB of gain and an S11 of -10.01 dB, and in transmit 10.05 dBm out at
the top plateau with 19.4 % PAE at 8 dBm. The transmit mu stands just above 1 at
the low end of the sweep, where S12 S21 vanishes and mu equals 1/|S22| of the
passive antenna port (doc/plots/tx_mu.png). Both modes with and without the
package are plotted in doc/plots/stability_mu.png.

Each drawn block also signs off alone, with zero DRC errors in the kit's
KLayout deck and Magic's full rules, an LVS match, and its own row on its
extracted layout at the five corners in the package, from the same run.

| block | row | limit | worst | corner |
|---|---|---|---|---|
| palna_lna | transducer gain from the network's source at N into 50 ohm | at least 15 dB | 18.77 dB | ss_hot |
| palna_pa | output 1 dB compression into the network's drain load | at least 10 dBm | 10.44 dBm | ss_hot |
| palna_bias | longest settling of the four bias lines after a MODE edge | at most 100 ns | 80.4 ns | ss_cold |
| palna_net | off-LNA peak Vgs or Vgd with 9 dBm at the antenna | at most 1.98 V | 1.85 V | ff_hot |

The rows that the project adds for itself are in the configurations in
signoff/: the LNA current within 5 % of 2.4 mA, a receive mu of at least
1.03, the off-LNA current, the stress of every device of the off LNA, the
PA's input device, the PA's switches and the bias block's release delay in
transmit, over the mode edges and into a 3:1 VSWR antenna, the off-LNA stress at 9 dBm, the order of both MODE
edges and the switching times. The transmit carrier may overlap either MODE
edge: from 30 ns before the transmit edge to 100 ns after the receive edge
every thin-oxide device of the LNA and the PA stays at or under 1.97 V (the
transmit inverter of the LNA, whose gate sits at VDD in receive, at ff_cold)
and the PA's g5v0d10v5 switches at or under 2.59 V, against 1.98 V and
5.0 V. The bias block's release delay, logic on VDD, is not inside 1.98 V
at ff: it reads the die supply's ripple (1.983 V in transmit) and up to
2.057 V on a fast edge, and its rows stand unmet in signoff/pending. The
other devices of the bias block are not held to 1.98 V, and its transmit
hold driver XMHOLDP fails that limit: its gate-drain voltage exceeds 1.98 V
briefly at every transmit edge at every corner, tt included, because the
drawn weak_leg route couples its drain below VSS. The front
end withstands a 3:1 VSWR antenna at any phase, at the drive for 8 dBm into
50 ohm and 1 dB more. In the same run, at the 0 and 45 degree phases that CI
runs, every thin-oxide device of the off LNA peaks at most at 1.83 V (XMSW's
Vgd at ff_hot), and the PA input device's Vds and Vgd at most at 1.25 V and
1.18 V. `make stress` runs all eight phases and the carrier ending 0, 10
and 30 ns after the receive edge (design notes, sections 5.4 and 5.6). The
switching times of the whole front end, from the frontend bench of the same
run, are given in the table below.

| time | tt | slowest | corner |
|---|---|---|---|
| transmit turn-on: MODE edge to the antenna within 1 dB of its settled amplitude | 63.9 ns | 86.9 ns | ss_cold |
| receive recovery: MODE edge to RFOUT within 1 dB of its final amplitude, carrier ending on the edge | 61.5 ns | 86.9 ns | ss_cold |

Everything not met or not built yet is in signoff/pending, which CI prints
after every run. The datasheet (doc/datasheet.rst) gives every row with its
minimum, typical and maximum over the corners, the scikit-rf model's curves
and the area of each block.

## 3. Use

Two commands cover normal work. Both set up a Python environment in .venv
first (numpy, scipy, scikit-rf, matplotlib, pillow and pytest from PyPI).

| command | what it does |
|---|---|
| `make tt` | sets up, draws and extracts the blocks, runs the rx, tx, stability and frontend benches at tt and prints their table |
| `make test` | the unit tests, the layout and its extraction, the network rebuilt from the block benches, and `signoff run` on every configuration in signoff/ |

The other targets are used while designing.

| command | what it does |
|---|---|
| `make layout` | runs each script in layout/ in Magic and writes the .mag and .gds files into build/layout |
| `make extract` | Magic's extraction of each block by `signoff extract`, and the same netlist with parallel fingers merged in build/merged, which sign-off and the optimiser simulate |
| `make network` | re-runs the block benches at tt, ss_hot and ff_hot and the optimiser, and rewrites the network cell, its coil values and terminations and the loss table of the topologies (doc/) |
| `make crossings` | each block's own bench at the three crossings of the ranges |
| `make stress` | the checks kept outside CI: ring-down at ff_cold, transmit stress at 0.5 dB of overdrive, the inductance of each ground net from 0 to 0.5 nH at ff_cold and ff_hot, the 3:1 VSWR antenna at all eight phases and five corners, the transmit carrier ending 0, 10 and 30 ns after the receive edge at five corners, and the receive edge at ff_cold with one VSSPA bond lost |
| `make plots` | the PNGs of the drawn blocks in doc/plots, with a Python that has the klayout module |
| `make model` | the scikit-rf model at the five corners: band sweeps, compression curve, coil-Q sensitivity and its NF against the transistors, in build/model |
| `make model-band`, `make model-compression`, `make model-coil-q` | one part of `make model`: the band sweeps with the NF agreement, the compression curve against the tx bench, or the coil-Q sensitivity |
| `make datasheet` | the datasheet's tables and plots from the last `make signoff` and `make model` |

The datasheet, doc/datasheet.rst, gives every row of the front end and of the
drawn blocks with its corner, source and run, and the switching times, power,
area, mismatch and model curves. `make datasheet` writes its tables
(doc/datasheet_tables.rst) and plots from the outputs of the last
`make signoff` and `make model` under build/, and simulates nothing.

CI runs `.ci/run`, which builds the layout and its extraction and then calls
`make tt` and `make test` side by side on its clone.

The project needs ngspice 45, Magic, Netgen and KLayout, the SKY130 PDK
under $PDK_ROOT, and `signoff`, the sign-off command installed on the
machine. The last line of `signoff run` is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every check that failed stands in
signoff/pending.

## 4. Repository

The views of the design are kept in folders of their own.

| folder | holds |
|---|---|
| cells/ | one subcircuit a file |
| layout/ | one Magic script a drawn block |
| models/ | the Q = 10 coil model, the bond models of the package, the amplifiers' coil values and gate resistance, the optimiser's network coils and terminations |
| benches/ | plain ngspice decks, one a bench |
| palna/ | the optimiser, the scikit-rf model, the finger merge of the extraction, the bench measurements, the block bench runner and the datasheet generator |
| signoff/ | palna.toml and one configuration a drawn block, the locked limits, the pending list |
| tests/ | unit tests; tests/cases/ holds their inputs, tests/faults/ the planted faults |
| doc/ | datasheet, design review table, design notes, loss table of the network topologies, plots/ with small PNGs |
