# Kit device cells for the core
#
# Run as: klayout -zz -rd out=build/layout/devices -r layout/devices.py
# with KLAYOUT_PATH pointing at the kit's klayout folder. Each device is made
# from the kit's PCell alone in its own layout and written to its own GDS,
# because the kit's PCells are safest one at a time.

import os

import pya

DEVICES = [
    ("npn13G2_nx1", "npn13G2", {"Nx": 1}),
    ("npn13G2_nx4", "npn13G2", {"Nx": 4}),
    ("npn13G2_nx6", "npn13G2", {"Nx": 6}),
    ("npn13G2_nx8", "npn13G2", {"Nx": 8}),
    ("nmos_w18_l0p13_ng6", "nmos", {"w": "18u", "l": "0.13u", "ng": 6}),
    ("cmim_6p6", "cmim", {"w": "6.6u", "l": "6.6u"}),
    ("cmim_6p5", "cmim", {"w": "6.5u", "l": "6.5u"}),
    ("cmim_18", "cmim", {"w": "18u", "l": "18u"}),
    ("cmim_18p2", "cmim", {"w": "18.2u", "l": "18.2u"}),
    ("cmim_25", "cmim", {"w": "25u", "l": "25u"}),
    ("cmim_36p5", "cmim", {"w": "36.5u", "l": "36.5u"}),
    ("cmim_63_21p8", "cmim", {"w": "63u", "l": "21.8u"}),
    ("cmim_58", "cmim", {"w": "58u", "l": "58u"}),
    ("cmim_30p7_21p8", "cmim", {"w": "30.7u", "l": "21.8u"}),
    ("cmim_58_34p7", "cmim", {"w": "58u", "l": "34.7u"}),
    ("cmim_20_34p7", "cmim", {"w": "20u", "l": "34.7u"}),
    ("cmim_41", "cmim", {"w": "41u", "l": "41u"}),
    ("cmim_37_45p5", "cmim", {"w": "37u", "l": "45.5u"}),
    ("rppd_w0p5_l5p57", "rppd", {"w": "0.5u", "l": "5.57u", "b": 0}),
    ("rppd_w0p5_l46p43", "rppd", {"w": "0.5u", "l": "46.43u", "b": 0}),
    ("rppd_w0p5_l69p79", "rppd", {"w": "0.5u", "l": "69.79u", "b": 0}),
    ("rppd_w0p5_l20", "rppd", {"w": "0.5u", "l": "20u", "b": 0}),
    # Each ballast copies its emitter strap and 0.525 of its emitter coil's
    # 60 GHz loss, N times over: 8 x (0.358 + 0.581) and 12 x (0.322 + 0.449) ohm
    ("rppd_w26p61_l0p5", "rppd", {"w": "26.61u", "l": "0.5u", "b": 0}),
    ("rppd_w21p63_l0p5", "rppd", {"w": "21.63u", "l": "0.5u", "b": 0}),
    ("rppd_w2_l0p54", "rppd", {"w": "2u", "l": "0.54u", "b": 0}),
    ("rppd_w1_l3p6", "rppd", {"w": "1u", "l": "3.6u", "b": 0}),
    ("rppd_w1_l23p5", "rppd", {"w": "1u", "l": "23.5u", "b": 0}),
    ("rppd_w1_l10p5", "rppd", {"w": "1u", "l": "10.5u", "b": 0}),
    ("rppd_w40_l0p5", "rppd", {"w": "40u", "l": "0.5u", "b": 0}),
    ("rppd_w30_l0p54", "rppd", {"w": "30u", "l": "0.54u", "b": 0}),
]

folder = globals().get("out", "build/layout/devices")
os.makedirs(folder, exist_ok=True)

for name, pcell, parameters in DEVICES:
    layout = pya.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(pcell, "SG13_dev", parameters)
    if device is None:
        raise SystemExit(f"the kit has no PCell {pcell}")
    top = layout.create_cell(name)
    top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    top.flatten(True)
    layout.write(os.path.join(folder, f"{name}.gds"))
    print(f"wrote {name} {top.dbbox()}")
