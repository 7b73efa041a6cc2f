"""Slicer layout's drawn diffusion"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from diffusion import net_diffusion  # noqa: E402

# drains from the schematic's sizes, um2: inner strips of 0.38 um, neutraliser strips of 0.34 um
MASTER_DRAIN = 0.38 * 1.0 + 0.38 * 1.5
SLAVE_DRAIN = 0.38 * 2.0 + 0.38 * 1.0 + 2 * 0.34 * 1.95


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    gds = tmp_path_factory.mktemp("layout") / "slicer.gds"
    print(f"slicer layout: drawing {gds}", flush=True)
    subprocess.run([sys.executable, str(ROOT / "layout" / "slicer.py"), str(gds)], check=True, cwd=ROOT)
    return gds


def test_outputs_carry_equal_drawn_drains(drawn):
    print("slicer layout: drain diffusion of mp, mn, outp and outn against the schematic's sizes", flush=True)
    nets = net_diffusion(str(drawn))
    print(f"slicer layout: {nets}", flush=True)
    for name, expected in (("mp", MASTER_DRAIN), ("mn", MASTER_DRAIN), ("outp", SLAVE_DRAIN), ("outn", SLAVE_DRAIN)):
        assert nets[name][0] == pytest.approx(expected, abs=1e-3)
    assert nets["outp"][1] == pytest.approx(nets["outn"][1], abs=1e-3)
    assert nets["mp"][1] == pytest.approx(nets["mn"][1], abs=1e-3)


def test_missing_layout_fails(tmp_path):
    print("slicer layout: no GDS", flush=True)
    with pytest.raises(Exception):
        net_diffusion(str(tmp_path / "missing.gds"))


def test_layout_without_master_buses_fails(tmp_path):
    print("slicer layout: a GDS with one transistor strip and no buses", flush=True)
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("slicer")
    top.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
    gds = tmp_path / "bare.gds"
    layout.write(str(gds))
    with pytest.raises(ValueError, match="no Metal3 of mp"):
        net_diffusion(str(gds))
