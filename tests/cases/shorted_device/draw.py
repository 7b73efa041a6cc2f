"""Two devices on one drain net, one with its source on that net too"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "layout"))

import slicer  # noqa: E402


def strip(left, index):
    return left + slicer.STRIP_LEFT + slicer.STRIP_WIDTH / 2 + slicer.FINGER_PITCH * index


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pair.gds"
    print(f"drawing the two-device case into {out}")
    s = slicer.Slicer()
    s.top = s.layout.create_cell("pair")

    # one ordinary device and one with both strips on the drain
    s.pcell("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}, 0.0, 0.0)
    s.pcell("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}, 2.0, 0.0)

    # join the three drain strips
    for x in (strip(0, 1), strip(2, 0), strip(2, 1)):
        s.rect("Metal1", x - 0.08, 0.0, x + 0.08, 1.6)
    s.rect("Metal1", strip(0, 1) - 0.08, 1.4, strip(2, 1) + 0.08, 1.7)
    s.label("Metal1", "d", strip(2, 1), 1.55)

    # take the source to a substrate tie
    s.rect("Metal1", strip(0, 0) - 0.08, -1.6, strip(0, 0) + 0.08, 1.0)
    s.ptap_bar(-0.5, -2.2, 3.5, -1.5)
    s.label("Metal1", "vss", 1.0, -1.85)

    # contact each gate below its device
    for left, net in ((0.0, "g1"), (2.0, "g2")):
        gate = left + slicer.GATE_LEFT + slicer.GATE_LENGTH / 2
        s.rect("GatPoly", gate - slicer.GATE_LENGTH / 2, -0.9, gate + slicer.GATE_LENGTH / 2, 0.0)
        s.poly_contact(gate, -0.9)
        s.label("Metal1", net, gate, -0.9)

    s.top.flatten(True)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    s.layout.write(out)


if __name__ == "__main__":
    main()
