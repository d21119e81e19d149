# Tests of the implant enclosure check (nsd.5a, psd.5a) and of the drawn ring pair
import json
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON = os.environ.get("PYTHON_EXE", "python3")
CHECK = os.path.join(ROOT, "layout", "implant_check.py")
LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20), "met1": (68, 20)}

# Writes one top cell of boxes given in um
WRITER = """
import json, sys
import klayout.db as db
boxes, path = json.loads(sys.argv[1]), sys.argv[2]
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("case")
for layer, datatype, x0, y0, x1, y1 in boxes:
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x0, y0, x1, y1))
layout.write(path)
"""


def write(tmp_path, boxes, name="case.gds"):
    path = tmp_path / name
    rows = [[*LAYERS[layer], *coords] for layer, coords in boxes]
    subprocess.run([PYTHON, "-c", WRITER, json.dumps(rows), str(path)], check=True)
    return path


def check(path):
    run = subprocess.run([PYTHON, CHECK, str(path)], capture_output=True, text=True)
    counts = {}
    for line in run.stdout.splitlines():
        if line.startswith(("nsd.5a:", "psd.5a:")):
            name, rest = line.split(":", 1)
            counts[name] = int(rest.split()[0])
    return run.returncode, counts, run.stdout


def tap_in(implant, margin):
    """A 2 um by 0.41 um tap with its implant margin um beyond it on every side."""
    return [("tap", (0, 0, 2, 0.41)), (implant, (-margin, -margin, 2 + margin, 0.41 + margin))]


def test_enclosed_tap_passes(tmp_path):
    code, counts, out = check(write(tmp_path, tap_in("nsdm", 0.125)))
    assert (code, counts) == (0, {"nsd.5a": 0, "psd.5a": 0}), out


@pytest.mark.parametrize("implant, rule, other", [("nsdm", "nsd.5a", "psd.5a"), ("psdm", "psd.5a", "nsd.5a")])
def test_tap_to_the_implant_edge_is_named_by_its_implant(tmp_path, implant, rule, other):
    boxes = [("tap", (0, 0, 2, 0.41)), (implant, (0, -0.125, 2.125, 0.535))]
    code, counts, out = check(write(tmp_path, boxes))
    assert code == 1, out
    assert counts == {rule: 1, other: 0}, out


@pytest.mark.parametrize("margin, misses", [(0.05, 1), (0.1, 1), (0.13, 0), (0.2, 0)])
def test_bar_is_0_125_um(tmp_path, margin, misses):
    code, counts, out = check(write(tmp_path, tap_in("psdm", margin)))
    assert counts == {"nsd.5a": 0, "psd.5a": misses}, out
    assert code == (1 if misses else 0), out


def test_butted_junction_passes_and_its_open_end_does_not(tmp_path):
    # an n tap butting a p diffusion, the implants meeting over the joint
    butted = [("tap", (0, 0, 1, 0.41)), ("diff", (1, 0, 3, 0.41)),
              ("nsdm", (-0.125, -0.125, 1, 0.535)), ("psdm", (1, -0.125, 3.125, 0.535))]
    code, counts, out = check(write(tmp_path, butted))
    assert (code, counts) == (0, {"nsd.5a": 0, "psd.5a": 0}), out
    # the p diffusion's far end now reaches its implant's edge
    open_end = butted[:3] + [("psdm", (1, -0.125, 3, 0.535))]
    code, counts, out = check(write(tmp_path, open_end, "open.gds"))
    assert (code, counts) == (1, {"nsd.5a": 0, "psd.5a": 1}), out


def test_missing_garbled_and_empty_layouts_fail(tmp_path):
    code, counts, out = check(tmp_path / "absent.gds")
    assert code == 2 and counts == {}, out
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n")
    code, counts, out = check(garbled)
    assert code == 2 and counts == {}, out
    code, counts, out = check(write(tmp_path, [("met1", (0, 0, 1, 1))], "metal.gds"))
    assert code == 2 and counts == {}, out


def test_drawn_ring_pair_encloses_every_diffusion_and_tap(tmp_path):
    gds = tmp_path / "gro_pair.gds"
    subprocess.run([PYTHON, os.path.join(ROOT, "layout", "gro_pair.py"), str(gds)],
                   check=True, capture_output=True)
    code, counts, out = check(gds)
    print(out)
    assert (code, counts) == (0, {"nsd.5a": 0, "psd.5a": 0}), out
