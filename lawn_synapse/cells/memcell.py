# ----------------------------------------------------------------------------
# cells/memcell.py  VDCCTA memristor cell netlist
# ----------------------------------------------------------------------------

from .. import design

PORTS = "P N S VCM VDD VSS IBIAS"
MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}

# drain, gate, source, bulk of every device; IBIAS is the bias diode's node
CONNECTIONS = {
    "XB0": "IBIAS IBIAS VSS VSS",
    "XB1": "VBP IBIAS VSS VSS",
    "XB2": "VBP VBP VDD VDD",
    "XM1": "D1 P S1 VSS",
    "XM2": "D2 N S2 VSS",
    "XT1": "S1 IBIAS VSS VSS",
    "XT2": "S2 IBIAS VSS VSS",
    "XRA": "S1 VG SM VSS",
    "XRB": "SM VG S2 VSS",
    "XLS": "VSS SM VG VG",
    "XLC": "VG VC VDD VDD",
    "XLD": "VC VC VDD VDD",
    "XCTL": "VC hold VSS VSS",
    "XD1": "D1 D1 VDD VDD",
    "XD2": "D2 D2 VDD VDD",
    "XPP": "P D2 VDD VDD",
    "XPA": "A D1 VDD VDD",
    "XPN": "N D1 VDD VDD",
    "XPB": "B D2 VDD VDD",
    "XNA": "A A VSS VSS",
    "XNP": "P A VSS VSS",
    "XNB": "B B VSS VSS",
    "XNN": "N B VSS VSS",
    "XWT": "TW VBP VDD VDD",
    "XW1": "E1 P TW VDD",
    "XW2": "E2 N TW VDD",
    "XWE1": "E1 E1 VSS VSS",
    "XWE2": "E2 E2 VSS VSS",
    "XWS": "Z E2 VSS VSS",
    "XWC": "E3 E1 VSS VSS",
    "XWD": "E3 E3 VDD VDD",
    "XWU": "Z E3 VDD VDD",
    "XCL": "VDD VCM Z VSS",
    "XCH": "VSS VCM Z Z",
    "XFT": "TF VBP VDD VDD",
    "XF1": "FA hold TF VDD",
    "XF2": "F F TF VDD",
    "XFL1": "FA FA VSS VSS",
    "XFL2": "F FA VSS VSS",
    "XINP": "SB S VDD VDD",
    "XINN": "SB S VSS VSS",
}


def netlists():
    devices = design.load()["memcell"]["devices"]
    if set(devices) != set(CONNECTIONS):
        raise ValueError(f"design/sizes.json and cells/memcell.py name different devices: "
                         f"{sorted(set(devices) ^ set(CONNECTIONS))}")
    lines = []
    for name, nets in CONNECTIONS.items():
        device = devices[name]
        lines.append(f"{name} {nets} {MODELS[device['kind']]} w={device['w']:g}u l={device['l']:g}u ng=1")
    lines.append("XHOLD Z M hold F S SB VDD VSS holdcore")
    return {"memcell": (PORTS, lines)}
