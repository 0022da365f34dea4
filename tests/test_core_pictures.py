# ==========================================================================
# test_core_pictures.py
# Labelled layout pictures: a known view, bad views and labels
# ==========================================================================

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "core_pictures.py"


def views(folder, whole_labels=None, box=None):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ["whole", "centre"]:
        pixels = np.zeros((80, 160, 3), dtype=np.uint8)
        pixels[:, 80:] = 200                      # the right half is light
        Image.fromarray(pixels).save(folder / f"{name}.png")
    found = {"whole": {"box": box or [-10.0, -5.0, 10.0, 5.0], "labels": whole_labels or [["core", -5.0, 0.0]]},
             "centre": {"box": [-10.0, -5.0, 10.0, 5.0], "labels": [["quad", 5.0, 0.0]]}}
    (folder / "views.json").write_text(json.dumps(found))
    return folder


def run(folder, tmp_path):
    return subprocess.run([sys.executable, str(TOOL), str(folder), str(tmp_path / "whole.png"),
                           str(tmp_path / "centre.png")], capture_output=True, text=True)


def test_known_view(tmp_path):
    result = run(views(tmp_path / "in"), tmp_path)
    assert result.returncode == 0, result.stderr
    whole = np.asarray(Image.open(tmp_path / "whole.png").convert("L"), dtype=float)
    assert whole.shape == (80, 160)
    # the picture keeps its own left and right, and the label box lies on the left half
    assert whole[5:75, 100:155].mean() > 150
    assert whole[:, 5:75].max() > 200 and whole[5:15, 5:75].mean() < 60


def test_label_outside_the_view_fails(tmp_path):
    result = run(views(tmp_path / "in", whole_labels=[["far", 30.0, 0.0]]), tmp_path)
    assert result.returncode == 1
    assert "outside the view" in result.stderr


def test_missing_and_garbled_views_fail(tmp_path):
    folder = views(tmp_path / "in")
    (folder / "centre.png").unlink()
    assert run(folder, tmp_path).returncode == 1
    folder = views(tmp_path / "two", box=[10.0, -5.0, -10.0, 5.0])
    assert "has no box" in run(folder, tmp_path).stderr
    folder = views(tmp_path / "three")
    (folder / "views.json").write_text("{not json")
    assert run(folder, tmp_path).returncode == 1
