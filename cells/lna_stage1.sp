* Stage 1 cascode
.subckt lna_stage1 rfin in1 b1 e1 c2 vcas1 vss1 vsub

* input coupling
* 0.5 pF leaves 5 ohm in series at 60 GHz, which Lb1 absorbs; larger gives no NF gain
* in1 takes the top plate, far from the substrate, so its share of the drawn
* core's substrate capacitance stays small
xcin in1 rfin cap_cmim w=18.2u l=18.2u

* input device
* two Nx = 4 at 0.375 mA an emitter gave the lowest NF with S11 met at typical and slow
xq1a n1a b1 e1 vsub npn13G2 Nx=4
xq1b n1b b1 e1 vsub npn13G2 Nx=4

* cascode
* matched to Q1, because smaller cascodes add up to 0.2 dB of NF through the n1 capacitance
xq2a c2 vcas1 n1a vsub npn13G2 Nx=4
xq2b c2 vcas1 n1b vsub npn13G2 Nx=4
* 2 pF keeps the cascode base an AC ground from 1 GHz up, on a wide and
* shallow plate fed at its middle, because base inductance makes the
* common-base stage's output resistance negative in the devices' gain
xccas vss1 vcas1 cap_cmim w=63u l=21.8u

.ends lna_stage1
