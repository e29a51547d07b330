# elavo

elavo is a 60 GHz low-noise amplifier IP for the receive front end of a
short-range multi-gigabit radio in IHP SG13G2. Two npn13G2 cascode stages
amplify 57 to 64 GHz from a 50 ohm source into a 50 ohm mixer input. The
first stage is inductively degenerated and sized for a simultaneous noise and
power match, with its emitter and base coils chosen from a simulated sweep of
the base impedance that includes Q1's collector-base capacitance. The second
stage sets the gain, the output match and the compression. Two npn references
copy bench currents into the stages, each with an emitter ballast that
replicates the DC resistance of its stage's emitter coil, so the current ratio
holds with lossy coils. An rppd divider biases the cascode bases, and each
coil returns to its own decoupled supply node.

The six coils are lumped models with Q of 15 at 60 GHz and stay outside the
drawn core. Everything else is kit devices: npn13G2, cap_cmim, rppd, and
cparasitic as estimated wire loads until the core is drawn.

## Block diagram

```
                  Lb1                  Lc1 to vc1               Lb2                  Lc2 to vc2
rfin --Cin--in1--LLL--b1            c2 --+-- Cc --in3--LLL--b3             c4 --+-- Cout -- rfout
                       |                 |                      |               |
                    Q1 (n1)          Q2, base vcas1          Q3 (n3)        Q4, base vcas2
                       |                                        |           Rq from c4 to vc2
                  e1  Le1                                  e3  Le2
                       |                                        |
                      gnd                                      gnd

ibias1 --> reference 1 --RB1--> b1          vcc --> divider --1 kohm each--> vcas1, vcas2
ibias2 --> reference 2 --RB3--> b3          vcc --rppd--> vc1, vc2, damped bulk RC across vcc
```

| block | file | ports |
| --- | --- | --- |
| lna | cells/lna.sp | rfin rfout ibias1 ibias2 vcc gnd |
| lna_core | cells/lna_core.sp | rfin in1 b1 e1 c2 vc1 in3 b3 e3 c4 vc2 rfout ibias1 ibias2 vcc gnd |
| lna_stage1 | cells/lna_stage1.sp | rfin in1 b1 e1 c2 vcas1 gnd |
| lna_stage2 | cells/lna_stage2.sp | c2 in3 b3 e3 c4 rfout vcas2 vc2 gnd |
| lna_mirror | cells/lna_mirror.sp | ibias1 ibias2 b1 b3 gnd |
| lna_supply | cells/lna_supply.sp | vcc vc1 vc2 vcas1 vcas2 gnd |
| coil | cells/coil.sp | a b (parameter l) |

## Results

All figures below come from the schematic (kit devices, estimated wire
loads, Q = 15 coils), made with `signoff sim` through the make target named in
each row. The core is not drawn yet, so no figure is extracted, and the
behavioural model is not written yet. The worst corner is the worst of
typical, slow, slow_cold and fast.

| figure | limit | typical | worst corner | source | command |
| --- | --- | --- | --- | --- | --- |
| S21 at 60 GHz | at least 10 dB | 23.9 dB | 18.7 dB (slow) | schematic | `make sp` |
| lowest S21, 57 to 64 GHz | at least 10 dB | 22.1 dB | 16.1 dB (slow) | schematic | `make sp` |
| worst S11, 57 to 64 GHz | at most -9 dB | -15.2 dB | -12.0 dB (fast) | schematic | `make sp` |
| worst S22, 57 to 64 GHz | at most -8 dB | -15.0 dB | -10.9 dB (fast) | schematic | `make sp` |
| lowest K, 1 to 120 GHz | above 1 | 377 | 321 (slow_cold) | schematic | `make sp` |
| highest delta, 1 to 120 GHz | below 1 | 0.968 | 0.969 (fast) | schematic | `make sp` |
| noise figure at 60 GHz | at most 7.0 dB | 2.92 dB | 4.40 dB (slow) | schematic | `make nf` |
| highest noise figure, 57 to 64 GHz | at most 7.0 dB | 3.05 dB | 4.73 dB (slow) | schematic | `make nf` |
| input 1 dB compression | at least -22 dBm | -21.2 dBm | typical only | schematic | `make p1db` |
| power, references included | at most 30 mW | 20.1 mW | typical only | schematic | `make power` |
| highest static Vce | at most 1.5 V | 1.04 V | 1.08 V (slow_cold) | schematic | `make power` |
| idle output after power-up | at most 1.0 mV | below 1 nV | 9.3 nV (fast) | schematic | `make power` |
| lowest S21 over 10 mismatch samples | at least 10 dB | 21.4 to 22.4 dB | typical only | schematic | `signoff run` |
| model against transistors, S21 | within 1.0 dB | not built | | | |

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 and the sign-off
tool `signoff`, which the project does not ship. Only a verdict of
SIGNOFF PASS on the last line of `signoff run` is signed off; SIGNOFF OPEN
means that every failure is on the list of open items in `signoff/pending`.

Set up and run one bench at one corner:

    make sp CORNER=slow

This runs the S-parameter bench from 1 to 120 GHz through `signoff sim` and
leaves the Touchstone file and a readable table in `build/`. The corners are
typical, slow, slow_cold and fast. `make nf CORNER=slow` gives the noise figure
from 57 to 64 GHz with its per-device budget, `make p1db` gives the input
compression at typical, and `make power CORNER=slow` runs the supply ramp and
idle, and prints the power, the stage currents, the highest static Vce and the
idle output. The design notes in `doc/design_notes.rst` hold the sizing
sweeps, and `doc/design_review.rst` holds the findings of the plan's review.

Run the tests and the whole sign-off, as CI does:

    make check

The Python scripts use numpy, scipy, scikit-rf and matplotlib, installed into
`.venv` from `requirements.txt`.
