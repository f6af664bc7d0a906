"""Layout netlist reader tests"""

import sys

from liptrim.clamp import sizes as sizing

sys.path.insert(0, str(sizing.ROOT / "layout"))
import netlist  # noqa: E402

CASES = sizing.ROOT / "tests" / "cases"


def merged():
    _, devices = netlist.read(CASES / "fingers.spice")
    found = netlist.merge_fingers(devices)
    for device in found:
        print(f"{device.name}: nf={device.nf} from {', '.join(device.members)}")
    return {device.name: device for device in found}


def test_array_elements_merge_like_numbered_fingers():
    found = merged()
    assert (found["MBIG"].nf, found["MBIG"].members) == (3, ["MBIG[2]", "MBIG[1]", "MBIG[0]"])
    assert found["MBIG"].cell == "nfet_w20_l0p5_nf3"
    assert (found["MP2"].nf, found["MP2"].members) == (2, ["MP2_0", "MP2_1"])


def test_array_elements_on_different_nets_stay_apart():
    found = merged()
    assert found["MS[1]"].nf == 1 and found["MS[0]"].nf == 1


def test_resistor_elements_stay_apart():
    found = merged()
    assert {"RT[1]", "RT[0]"} <= set(found)
    assert found["RT[1]"].nets == {"r0": "x", "r1": "net1", "sub": "vss"}
