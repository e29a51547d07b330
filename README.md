# elavo

elavo is a 60 GHz low-noise amplifier IP for the receive front end of a
short-range multi-gigabit radio in IHP SG13G2. Two npn13G2 cascode stages
amplify 57 to 64 GHz from a 50 ohm source into a 50 ohm mixer input. The
first stage is inductively degenerated and sized for a simultaneous noise and
power match, with its emitter and base coils chosen from a simulated sweep of
the base impedance that includes Q1's collector-base capacitance. The second
stage sets the gain, the output match and the compression. Two npn references
copy bench currents into the stages, each with an emitter ballast that
replicates the DC resistance of its stage's emitter coil and emitter strap, so
the current ratio holds with lossy coils. A coil keeps only a share of its
60 GHz loss at DC, from 0.05 to 1, and the ballasts copy the middle of that
range. An rppd divider biases the cascode
bases, and each coil returns to its own decoupled supply node.

Each stage closes its RF loops on its own ground pin (vss1, vss2), and every
substrate tie and substrate terminal is on a third pin (vsub), one metal net
that two caps beside the stages return to vss1 inside the core. A shunt coil
Lesd from rfin to vss1 gives the input pad a discharge path and is part of
the input match. The seven coils are lumped models with Q
of 15 at 60 GHz and stay outside the drawn core. Everything else is kit
devices (npn13G2, cap_cmim, rppd), drawn as one core in Magic and extracted
for capacitance.

A switched low-gain step lowers the gain by 15 dB or more for strong nearby
signals. A shunt switch at the interstage node c2 lowers the signal that
reaches stage 2, which sets the compression, and dump devices beside stage
2's cascodes take two thirds of its signal current by their emitter ratio.
Both sit in the drawn core. The controller lna_gain_ctrl (SystemVerilog)
on the 1.2 V logic supply vddl sets the state from the chip's request, and
two driver cells outside the core carry gain_low to the shunt's gate and,
shifted to vcc, to the dump bases.

## Block diagram

```
                  Lb1                  Lc1 to vc1               Lb2                  Lc2 to vc2
rfin --Cin--in1--LLL--b1            c2 --+-- Cc --in3--LLL--b3             c4 --+-- Cout -- rfout
  |                    |                 |                      |               |
 Lesd to vss1   Q1a, Q1b (n1a, n1b)  Q2a, Q2b, base vcas1   Q3a, Q3b (n3a, n3b) Q4a, Q4b, base vcas2
                                     step: shunt c2 to vss1                 step: dumps n3a, n3b to vc2
                       |                                        |           Rq from c4 to vc2
                  e1  Le1                                  e3  Le2
                       |                                        |
                      vss1                                     vss2

ibias1 --> reference 1 --RB1--> b1          vcc --> divider --1 kohm each--> vcas1, vcas2
ibias2 --> reference 2 --RB3--> b3          vcc --rppd--> vc1, vc2, damped bulk RC across vcc
                                            vsub --2 x 2.5 pF--> vss1

gain_req --> lna_gain_ctrl (clk, rst_n; vddl) --gain_low--> lna_step_drv (rppd) --shunt_g--> shunt gate
                                              |          --> lna_steer_drv (to vcc) --dump_b--> dump bases
                                              <--gain_ready--
```

| block | file | ports |
| --- | --- | --- |
| lna | cells/lna.sp | rfin rfout ibias1 ibias2 vcc vss1 vss2 vsub gain_low vddl |
| lna_core | cells/lna_core.sp | rfin in1 b1 e1 c2 vc1 in3 b3 e3 c4 vc2 rfout ibias1 ibias2 vcc vss1 vss2 vsub shunt_g dump_b vcas2 vdoff |
| lna_stage1 | cells/lna_stage1.sp | rfin in1 b1 e1 c2 vcas1 vss1 vsub |
| lna_stage2 | cells/lna_stage2.sp | c2 in3 b3 e3 c4 rfout vcas2 vc2 dump_b vss2 vsub |
| lna_steer | cells/lna_steer.sp | n3a n3b vc2 dump_b vss2 vsub |
| lna_step | cells/lna_step.sp | c2 shunt_g vss1 vsub |
| lna_mirror | cells/lna_mirror.sp | ibias1 ibias2 b1 b3 vss1 vss2 vsub |
| lna_supply | cells/lna_supply.sp | vcc vc1 vc2 vcas1 vcas2 vdoff vss1 vss2 vsub |
| lna_step_drv | cells/lna_step_drv.sp | gain_low shunt_g vddl vss1 vsub |
| lna_steer_drv | cells/lna_steer_drv.sp | gain_low dump_b vcas2 vdoff vcc vddl vss2 vsub |
| lna_straps | cells/straps/CORNER.sp | in1 lb1_end e1 le1_end c2 lc1_end in3 lb2_end e3 le2_end c4 lc2_end rfin lesd_end |
| coil | cells/coil.sp | a b (parameters l, lstrap, rstrap) |

## Pins

| pin | function | bias or allowance |
| --- | --- | --- |
| rfin | RF input, 50 ohm | DC path to vss1 through Lesd, at most 2 ohm with its pad route; Cin blocks DC toward Q1 |
| rfout | RF output into a 50 ohm mixer input | DC blocked by Cout toward the mixer |
| ibias1 | stage 1 reference current, sourced from the supply | 0.375 mA (stage 1 runs at 3 mA), into 0.83 to 0.90 V over the corners |
| ibias2 | stage 2 reference current, sourced from the supply | 0.7 mA (stage 2 runs at 8.3 mA), into 0.90 to 0.96 V over the corners |
| vcc | supply | 2.0 V plus or minus 5%, fed through 0.5 ohm and 0.5 nH in the testbenches |
| vss1 | stage 1 ground: Le1, Lesd, the stage 1 caps, reference 1, the divider | 0.1 to 10 pH, the same on all three ground pins |
| vss2 | stage 2 ground: Le2, the stage 2 caps, reference 2 | 0.1 to 10 pH, the same on all three ground pins |
| vsub | substrate: every substrate tie and device substrate terminal | 0.1 to 10 pH, the same on all three ground pins, up to 30 ohm |
| gain_low | gain select, driven by a CMOS output on vddl | high (vddl) selects low gain, 0 V selects high gain, with vddl on or off; the pin loads the output with about 0.2 pF |
| vddl | logic supply of the controller, and the reference of the dump base driver | 1.2 V plus or minus 10 percent, no static current beyond leakage |

## Absolute maximum ratings

| parameter | rating |
| --- | --- |
| supply vcc | 2.7 V |
| RF input power, continuous wave, high gain | -12 dBm available |
| RF input power, continuous wave, low gain | +1 dBm available |
| discharge at rfin, human-body model, unpowered | 2 kV, both polarities, with Lesd as required below |
| temperature, operating | -20 to 85 C |

Up to 2.7 V every static Vce stays at or below the model card's 1.6 V at
every corner, and up to -12 dBm of input in high gain and +1 dBm in low
gain so does every instantaneous Vce (rows vce_peak and low_vce_peak). The current-density limits of the metal hold for 11 years at
105 C (SG13G2 Process Specification, section 2.15), and row current_density
holds every drawn path to them at every corner.

Lesd carries the discharge. With its pad route it must have at most 2 ohm of
DC resistance, carry 1.3 A for 150 ns, and be tapped at the pad rather than
on the core's rfin pin. The discharge bench (`make discharge`) applies the
pulse through 100 pF, 1.5 kohm and 7.5 uH in both polarities and holds the
reverse base-emitter voltage of every npn13G2 to 0.7 V and the voltage across
Cin to 10.5 V (rows discharge_*).

## Bias

The reference pins' voltages come from the power bench. A bias source's
white noise current of up to about 40 pA/sqrt(Hz) near 60 GHz adds 0.02 dB
of noise figure or less (design notes, Bias source noise).

The ground is a range. The three ground pins may each have 0.1 to 10 pH,
the same on all three, and they meet the ground of the RF ports and of the
bias sources through 0.1 to 2 pH shared. At fast, S22 misses its row when
vss1 and vss2 have 10 pH and vsub has 0.1 pH. With the drawn paths that
ride in no coil cut in, K at fast falls under 1 over the ground range, also
with 0.1 pH on each pin, and S22 misses its row at 30 ohm in vsub's feed
(row drawn_paths_ground_range in signoff/pending). You may also tie the
three pins together, which leaves
about 2 pH on each, and join the tie to that ground through up to 3 pH.
The substrate pin's feed may carry up to 30 ohm. Every S-parameter row holds
at every corner at the ends of that range, with the three pins moved
together, at the tie, and with 0 and 30 ohm in the substrate feed (rows
ground_range_* and ground_tie_*), except the rows listed as open in
signoff/pending. The
testbenches feed each pin through `lpin` (5 pH), join them through
`lshared` (1 pH) and put `rsub` (0 ohm) in series with vsub's feed.
Stage 2's emitter coil Le2 returns through vss2, so vss2's feed adds to its
degeneration, and the design holds over the whole range without a narrower
limit on vss2.

Every coil closes outside the core between two pins that sit side by side
on its bottom edge, at most 10 um apart.

| coil | pins | gap |
| --- | --- | --- |
| Lesd | rfin, vss1 | 2.5 um |
| Lb1 | in1, b1 | 1.2 um |
| Le1 | e1, vss1 | 2.0 um |
| Lc1 | c2, vc1 | 0.6 um |
| Lb2 | in3, b3 | 1.2 um |
| Le2 | e3, vss2 | 2.0 um |
| Lc2 | c4, vc2 | 1.9 um |

vss1 has two labels (beside rfin and beside e1), joined on TopMetal1 inside
the core. The other pins (ibias1, ibias2, vsub, rfout) are on the bottom
edge too. vcc and the four pins of the low-gain step (shunt_g, vdoff, dump_b
and vcas2, from the left) are on the top edge, where the step's drivers
connect.

The extraction gives capacitance only, so every path of an RF loop is
recorded as it is drawn (build/layout/straps.tsv) and `make strap` computes
its resistance and inductance. The paths that a coil closes form the cell
lna_straps, which cells/lna.sp places between each core pin and its coil:
in1 and b1 before Lb1, e1 before Le1, c2 before Lc1, in3 and b3 before Lb2,
e3 before Le2, c4 before Lc2, and the rfin and vss1 routes before Lesd.
Their resistance follows the corner's metal and temperature, so the cell
comes once a corner, in cells/straps/typical.sp, slow.sp, slow_cold.sp and
fast.sp: include the one of the corner that the kit's models are set to,
beside cells/lna.sp. `make strap_cells` writes the four from the strap
table, and tests/test_coil_parameters.py fails when a committed one differs
from what the drawn core gives, so run it after every layout change. Every
bench takes the corner's own cell.

The supply taps, the ground straps, Rq's
return, the cascode bases, the substrate feed, the shunt's loop and the
dumps' base, emitter and collector paths ride in no coil. They lie inside
the core's nets, which every view of the core holds as single nodes, so
cells/lna.sp cannot carry them. `make paths` cuts each of them into Magic's
extraction of the core as a series resistance and inductance from the strap
table at the corner's metal and temperature, and writes
build/paths/CORNER/lna_core.spice. Include that netlist in place of the
core when you simulate the amplifier with its drawn paths. The
configuration signoff/elavo_paths.toml runs the sp bench on it and holds K
above 1 and delta below 1 from 1 to 120 GHz at every corner (rows
paths_k_min and paths_delta_max). It also kicks rfout with a 2 ps, 1 mA
pulse, with both ports in 50 ohm, and holds the ring from 2.4 to 2.9 ns 40
dB under its first 0.5 ns (rows paths_kick_residue_db and
paths_low_kick_residue_db), and it takes K and
delta up to 300 GHz, where the devices still have gain (rows
paths_wide_*). Q4's base path takes K under 1 near 180 GHz at typical and
214 GHz at fast, so those rows stand open in signoff/pending. The cuts leave out the short joins
between ground plates of one net, and the bias and supply feeds, which reach
the RF loops only through a kilohm or more or through a decoupled node. The
models configuration simulates Magic's extraction without these paths.

Each reference ballast
in cells/lna_mirror.sp is N times the DC resistance of its emitter coil at
the middle of its range and its emitter strap together (N = 8 for stage 1,
12 for stage 2), because the mirror ratio otherwise drifts.

A real coil's DC resistance is not its 60 GHz loss. The coil model keeps its
Q of 15 and its noise at 60 GHz and takes a share `rdc` of that loss at DC,
0.525 by default (benches/coil_dc/middle.sp). `make check` runs the whole
configuration again at rdc = 0.05 and 1 (`signoff run signoff/elavo.toml -D
coil_dc=low -D variant=-coil_dc_low`, and the same with high), so every row
holds at both ends of the range, and the datasheet gives each coil's range
of DC resistance with the stage currents at both ends.

## Low-gain step

Drive gain_low high (at vddl) to select the low-gain state. The shunt
switch at c2 then lowers the signal that reaches stage 2, and the dump
devices beside Q4a and Q4b take 8/12 of stage 2's current into vc2. The
dumps' part follows their emitter ratio, so it tracks the corners, while
the shunt's part follows the switch's on-resistance and so sets the
spread of the step over the corners. gain_low at 0 V leaves the amplifier
in high gain, with vddl on or off. Neither driver draws static current
beyond leakage. The dumps carry DC in the low-gain state, and row
current_density holds every drawn path in both states.

| item | high gain | low gain |
| --- | --- | --- |
| gain_low | 0 V | vddl |
| shunt switch at c2 | off | on, 40 to 90 ohm to vss1 |
| dump bases (dump_b) | vdoff, about 0.55 V, which keeps their reverse base-emitter voltage far from breakdown | vcas2 |
| absolute maximum input, continuous wave | -12 dBm available | +1 dBm available |

The step's settling sets the controller's counts. rfout settles to within
1 dB of its final level within 3.8 ns of a gain_low edge at slow (rows
switch_settle and switch_ready), so the controller's defaults of DWELL = 2
and SETTLE = 2 cycles at 200 MHz hold each state for at least 10 ns and
raise gain_ready 10 ns after each change.

## Results

The figures below come from `signoff run signoff/elavo.toml` on commit
0baa99b (`make datasheet`, which also wrote doc/datasheet.md), at the
middle of the coils' DC-resistance range. It simulates the extracted core
(Magic, capacitance only) with the seven coils, each corner's strap cell
and the step's drivers. The worst corner is the worst of typical, slow,
slow_cold and fast. The low-gain column is the same bench with gain_low at
vddl (rows step and low_*). The model's rows are in the datasheet, and the
model has no low-gain mode yet. The band's S21 at slow is 9.58 dB, under
its 10 dB row and open in signoff/pending, as are the ground range's and
the tie's S21 at slow. With the drawn paths that ride in no coil cut in,
the band's S21 at slow is lower still, 8.08 dB (bench sp of
signoff/elavo_paths.toml). The stretch goal s21_stretch (at least 14 dB
from 57 to 64 GHz at typical) is met at 15.0 dB without those paths and
missed with them (13.36 dB on the same bench).

With every drawn path that rides in no coil cut in (`signoff sim` of bench
sp of signoff/elavo_paths.toml at each corner on commit 0baa99b), the
lowest K from 1 to 120 GHz is 7.65 at typical, 13.0 at slow, 8.27 at
slow_cold and 5.11 at fast, and the highest delta is 0.913, at the bench's
ground. In the low-gain state the lowest K is 7.31 (fast). After a kick at
rfout the ring dies away at every corner in both states. Up to 300 GHz,
Q4's base path takes K to -2.01 near 180 GHz at typical and to -5.55 near
214 GHz at fast (0.28 in the low-gain state), so the amplifier is
potentially unstable there with terminations other than 50 ohm, and those
rows stand open in signoff/pending.

| figure | limit | high gain, typical | high gain, worst corner | low gain, worst corner | command |
| --- | --- | --- | --- | --- | --- |
| S21 at 60 GHz | at least 10 dB (high gain) | 15.9 dB | 11.2 dB (slow) | | `make sp` |
| step, high minus low S21 at 60 GHz | 15 to 25 dB | 18.9 dB | 16.0 dB (slow), 20.4 dB (fast) | | `make sp` |
| lowest S21, 57 to 64 GHz | at least 10 dB (high gain) | 15.0 dB | 9.58 dB (slow) | | `make sp` |
| S21 flatness, 57 to 64 GHz | within 3 dB (low gain) | | | 1.67 dB (slow) | `make sp` |
| worst S11, 57 to 64 GHz | at most -9 dB | -19.8 dB | -15.1 dB (slow) | -15.9 dB (slow) | `make sp` |
| worst S22, 57 to 64 GHz | at most -8 dB | -12.3 dB | -10.2 dB (slow) | -9.35 dB (slow_cold) | `make sp` |
| lowest K, 1 to 120 GHz | above 1 | 6.13 | 4.14 (fast) | 43.1 (fast) | `make sp` |
| highest delta, 1 to 120 GHz | below 1 | 0.911 | 0.913 (fast) | 0.913 (fast) | `make sp` |
| noise figure at 60 GHz | at most 7.0 dB (high gain) | 3.41 dB | 5.42 dB (slow) | 13.8 dB (slow), recorded only | `make nf` |
| highest noise figure, 57 to 64 GHz | at most 7.0 dB | 3.62 dB | 5.91 dB (slow) | | `make nf` |
| input 1 dB compression | at least -22 dBm (high), -10 dBm (low) | -15.4 dBm | -15.4 dBm (typical) | -9.58 dBm (slow), 2 ns steps | `make p1db` |
| highest Vce peak up to the absolute maximum input | at most 1.6 V | 1.34 V | 1.57 V (fast) | 1.56 V (fast) | `make p1db` |
| settling of rfout to within 1 dB after a gain_low edge | at most 20 ns | 2.47 ns | 3.61 ns (slow) | | `make gain_switch` |
| gain_ready after rfout has settled | at least 0 ns | 7.48 ns | 6.35 ns (slow) | | `make gain_switch` |
| power, references included | at most 30 mW | 25.2 mW | typical only | | `make power` |
| highest static Vce | at most 1.5 V | 1.07 V | 1.11 V (slow_cold) | | `make power` |
| idle output after power-up | at most 1.0 mV | 1.1 nV | 1.9 nV (slow_cold) | | `make power` |
| lowest S21 over 10 mismatch samples | at least 10 dB | 14.1 to 15.6 dB | typical only | | `signoff run` |
| over the ground range and tie: lowest S21, worst S11, worst S22, lowest K | as above | | 9.40 dB, -10.6 dB, -9.2 dB, 1.04 | S11 -15.4 dB, S22 -9.3 dB, K 16.4 | `signoff run` |
| largest gap between a coil's pins | at most 10 um | 2.5 um | | | `make strap` |
| b1, e1 and e3 strap resistance | at most 1 ohm | 0.38, 0.36, 0.32 ohm | 0.56, 0.75, 0.70 ohm (slow) | | `make strap` |
| cascode base path resistance, vcas1 and vcas2 | at most 5 ohm | 1.21, 1.39 ohm | 2.48, 2.84 ohm (slow) | | `make strap` |
| highest DC current density over its limit, both states, rdc = 0.05 and 1 | at most 1.0 | 0.71 | 0.77 (fast, high gain, rdc 0.05) | | `signoff run` |
| reverse Vbe of any npn13G2, 2 kV discharge at rfin | at most 0.7 V | 0.59 V | 0.66 V (slow) | | `make discharge` |
| voltage across Cin, 2 kV discharge at rfin | at most 10.5 V | 2.08 V | 2.15 V (slow) | | `make discharge` |
| controller bench failures and unknown outputs after reset | 0 | 0, 0 | | | `make logic` |
| input third-order intercept, transistors | none | -6.0 dBm | -6.2 dBm (fast) | | `make two_tone` |
| slope of the third-order products | 2.7 to 3.3 dB per dB | 3.03 | 3.09 (fast) | | `make two_tone` |

The high-gain state costs in-band S21 against the design before the step
beyond its budget of 0.5 dB at typical, slow and slow_cold, and NF beyond
its 0.2 dB at slow (rows step_cost_*, open in `signoff/pending`, design
notes, Drawn step and its high-gain cost). At the low end of the coils'
DC-resistance range (the datasheet's runs) the Vce peak at fast is 1.603 V
against 1.6 V, and the low-gain state at fast does not compress by 1 dB up
to +1 dBm, so its compression rows give no figure there; both stay open in
`signoff/pending`. The low-gain compression figure
comes from 2 ns steps and is not proven to 0.05 dB by doubling.

The drawn core measures 276.5 um by 143.8 um (39,761 um2, the figure
lna_core.area_um2 of `make lvs`). Its configuration signoff/elavo_core.toml
holds the lowest in-band S21 of the core with its coils.

signoff's tables say "met on the schematic" for every row of
signoff/elavo.toml, although lna_core is simulated as its extracted layout.
They name a row so when its netlist holds any schematic block, and the
coils, which the core does not contain, are schematic blocks. The run
folder's cells.spice shows what was simulated.
The power bench probes the extracted core's inner nets by their flat names,
so it runs only on the drawn core, not with `--schematic`.

![drawn core](doc/lna_core.png)

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its d_cosim
library for Icarus, Icarus Verilog 13, OpenVAF, Magic, KLayout and the
sign-off tool `signoff`, which the project does not ship. Only a
verdict of SIGNOFF PASS on the last line of `signoff run` is signed off;
SIGNOFF OPEN means that every failure is on the list of open items in
`signoff/pending`.

Draw the core, then run one bench at one corner:

    make layout
    make sp CORNER=slow

`make layout` makes the kit's npn13G2, cap_cmim and rppd PCells with
KLayout, places and wires them in Magic (layout/lna_core.tcl), and writes
build/layout/lna_core.gds, the strap table build/layout/straps.tsv and the
pin table build/layout/pins.tsv. Magic's log goes to build/layout/magic.log.
The benches depend on it. `make sp` runs the S-parameter bench from 1 to 120 GHz
and leaves the Touchstone file and a readable table in `build/`. The corners
are typical, slow, slow_cold and fast.

| target | what it does |
| --- | --- |
| `make sp CORNER=slow` | S-parameters, K and delta of the extracted amplifier |
| `make nf CORNER=slow` | noise figure from 57 to 64 GHz with its per-device budget |
| `make p1db CORNER=slow` | input compression, a 60 GHz tone stepped up to the absolute maximum input, and the highest Vce peak of any npn13G2 (typical unless CORNER is given) |
| `make power CORNER=slow` | supply ramp and idle: power, stage currents, each coil's DC current, the reference pins' voltage, highest static Vce, idle output |
| `make discharge CORNER=slow` | a 2 kV human-body-model pulse at rfin of the unpowered part: peaks on rfin and across Cin, the largest reverse base-emitter voltage |
| `make gain_switch CORNER=slow` | the amplifier switching gain with the controller co-simulated: step, settling and ready time |
| `make logic` | the controller's self-checking testbench and reset test in Icarus |
| `make cosim` | compiles the controller and its d_cosim wrapper into build/logic/lna_gain_ctrl_cosim.vvp |
| `make two_tone CORNER=slow` | two tones 100 MHz apart near 60 GHz at -36 and -30 dBm: the input third-order intercept and the slope of the products (about 5 minutes) |
| `make layout` | draws the core into build/layout/lna_core.gds |
| `make lvs` | the kit's DRC and LVS on the drawn core, through signoff |
| `make pex CORNER=slow` | extracts the core, then reruns sp and nf on the extracted netlist |
| `make strap CORNER=slow` | series R and L of the critical straps from the drawn geometry |
| `make paths` | the extracted core with every drawn path that rides in no coil cut in, one netlist a corner in build/paths |
| `make plot` | redraws doc/lna_core.png from the GDS |
| `make model` | compiles model/lna.va with OpenVAF into build/model/lna.osdi |
| `make cards` | rewrites model/lna_cards.lib from the model fits of the last sign-off run |
| `make datasheet` | writes doc/datasheet.md and its plots from the last sign-off runs, running them first when a source has changed |
| `make sweep DECK=stage2_sp CORNER=slow` | one sizing sweep deck at one corner |
| `.venv/bin/python sweeps/input_match.py` | Lesd, Lb1 and Le1 over every corner and ground case, on the current extraction |
| `.venv/bin/python sweeps/ground_range.py` | the sp bench over every ground case, both substrate feeds and every corner, on the current extraction, with trial coil values and core device sizes |
| `make crossings` | every crossing case, run by hand and never by CI |

The new benches of the low-gain step were each timed once on the extracted
core with `signoff sim`, next to other runs on the machine:

| bench | corner | time |
| --- | --- | --- |
| gain_switch, 73 ns at 0.5 ps | slow | 2 min 28 s with the present drivers (4 min 21 s with the first ones) |
| p1db with gain_low at vddl, 28 steps of 2 ns | slow | 4 min 10 s with the first drivers |
| sp with gain_low at vddl, with its 15 ground cases | slow | 5 s in all |
| logic, both Icarus benches at four pairs of counts | none | under 10 s |
| two_tone, for reference | typical | 4 min 43 s with the present drivers (8 min 42 s with the first ones) |

The datasheet in `doc/datasheet.md` gives the test conditions, every figure
at every corner with its source and run, the noise parameters, the
intercept, the coil table for the layout of each coil, the integration notes
(ground, supply, bias sources, discharge path, metal density), the model's
parameters and the plots. It is generated by `make datasheet`, so rerun that
target rather than edit it.

## Behavioural model

model/lna.va is a Verilog-A model of the whole amplifier (module
`elavo_lna`, pins rfin, rfout and vss) for system simulation. It carries
the input and output match, a resonant transconductance through an
interstage tank, correlated input noise sources that reproduce the
transistors' four noise parameters, and a tanh limit on the output current
that reproduces the input 1 dB point. Its input holds a shunt coil with its
series loss from rfin to ground, which stands for Lesd, beside a pad
capacitance and the series loop to the first stage.

The fitted parameters of every corner ship in model/lna_cards.lib, one
library section a corner, written by `make cards` from the fits of the last
sign-off run. The cards shipped now come from the sign-off run of commit
4f58bb9, whose Le2 was 32 pH, and the row model_card holds them against
the present transistors: in the datasheet's runs they miss S21 at 60 GHz by
at most 0.22 dB at the middle of the coils' DC-resistance range and 0.39 dB
at its low end (fast). Compile the model and load the card of the corner
you want:

    make model
    .lib model/lna_cards.lib slow
    n1 rfin rfout 0 lna_fit

with `pre_osdi build/model/lna.osdi` in the control block. The corners are
typical, slow, slow_cold and fast. The module's own defaults are the typical
fit, so a part at another corner needs its card. Against the transistors
of the model bench's runs at slow (`signoff sim`, extracted core), the
typical defaults read S21 at 60 GHz 4.7 dB high and the noise figure
2.1 dB low.

The input noise has three sources placed where the input network puts them:
a loop voltage in series with the input arm with a part shared with the gate
and a part of its own, a white gate current of its own, and the shared
voltage driving (G + j omega C) times itself into the gate. The conductance
and capacitance give the correlation the real and reactive parts that place
the optimum source admittance. They are fitted at each corner to the
transistors' minimum noise figure, equivalent noise resistance and optimum
source reflection from ngspice's two-port noise (`.sp ... 1`), rescaled to
290 K, together with the noise figure at 50 ohm. The fit refuses a noise
value left on a bound of its range.

The model fits S21 from 57 to 64 GHz. Outside the band it is up to 1.4 dB
off at 50 GHz and 1.9 dB at 70 GHz (model bench, `signoff sim` at each
corner, extracted core), and it has no reverse path, so judge stability on
the transistors. The model bench prints the model's errors at each corner, and
the rows model_agreement, model_card, model_nf_25ohm and model_nf_100ohm
hold them (see Results).

The design notes in `doc/design_notes.rst` hold the sizing sweeps, the
crossings and the design failures, and `doc/design_review.rst` holds the
findings of the reviews of the plan.

Run the tests and the whole sign-off, as CI does:

    make check

The Python scripts use numpy, scipy, scikit-rf and matplotlib, installed into
`.venv` from `requirements.txt`. The model needs OpenVAF on the PATH. The layout plot uses the KLayout Python
module of the machine's `$PYTHON_EXE`.

## Gain-step controller

The controller lna_gain_ctrl (rtl/lna_gain_ctrl.sv) runs from a 200 MHz
clock on the 1.2 V logic supply vddl. It synchronises the asynchronous
request gain_req in two flops and moves gain_low to it once the present
state has lasted DWELL cycles, so a chattering request cannot switch the
amplifier faster than it settles. gain_ready falls with every change of
gain_low and rises SETTLE cycles later. Reset asserts at once and is
released through a two-flop synchroniser. It leaves gain_low and gain_ready
low, and gain_ready rises SETTLE cycles after the release. The controller
has nine flops.

| port | direction | function |
| --- | --- | --- |
| clk | input | 200 MHz clock |
| rst_n | input | reset, low asserts it |
| gain_req | input | asynchronous request, high for low gain |
| gain_low | output | high selects low gain |
| gain_ready | output | high once the amplifier has settled after a change |

| parameter | default | function |
| --- | --- | --- |
| DWELL | 2 | cycles that a state lasts before gain_low may change |
| SETTLE | 2 | cycles from a change of gain_low to gain_ready |

The defaults give 10 ns from a gain_low edge to gain_ready, against the
amplifier's settling of 3.8 ns at slow, and a dwell of 10 ns.

`make logic` runs the self-checking testbench and the reset test of
benches/logic in Icarus, with the RTL's own DWELL and SETTLE and with three
other pairs, and prints failures and unknown_outputs (rows logic_bench and
logic_reset).

`make gain_switch` simulates the amplifier switching gain in ngspice while
Icarus runs the controller through d_cosim. `make cosim` compiles the RTL
with the wrapper benches/logic/lna_gain_ctrl_cosim.sv, whose ports are one
vector each way. d_cosim gives the first node of each list the highest bit.

| bit | ports_in | ports_out |
| --- | --- | --- |
| 2 | clk | gain_low |
| 1 | rst_n | gain_ready |
| 0 | gain_req | unknown, high while any controller port is x or z |

The adc_bridge compares at half of vddl with in_low equal to in_high,
because a band between them turns each clock edge into two events and every
flop steps twice. The dac_bridge drives 0 V and vddl with 0.1 ns edges
through 1 kohm. A 60 GHz tone at -30 dBm from 50 ohm drives rfin, gain_req
rises in reset and falls again so that each state lasts at least 22.5 ns,
and the run lasts 73 ns. The deck's dwell and settle must equal the RTL's
DWELL and SETTLE, and a test holds them equal. The post script prints the
step, the output level in each state, the settling time to within 1 dB of
the final level (the larger of the two edges), the time from the gain_low
edge to gain_ready and the margin between them. It fails the run when a
controller port is unknown after reset.
