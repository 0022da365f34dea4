#!/usr/bin/env python3
# ==========================================================================
# core_pictures.py
# Labelled pictures of the drawn core for the datasheet
# ==========================================================================

import argparse
import io
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

from bad_input import BadInput  # noqa: E402

DOTS_PER_INCH = 100
COLOURS = 96
MOST_BYTES = 200_000


def read_views(folder):
    folder = Path(folder)
    path = folder / "views.json"
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    try:
        views = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BadInput(f"{path}: {error}") from None
    for name, view in views.items():
        if not (folder / f"{name}.png").is_file():
            raise BadInput(f"{folder / name}.png: no such file")
        box = view.get("box")
        if not isinstance(box, list) or len(box) != 4 or not box[0] < box[2] or not box[1] < box[3]:
            raise BadInput(f"{path}: view {name} has no box")
        for label in view.get("labels", []):
            if len(label) != 3 or not isinstance(label[0], str):
                raise BadInput(f"{path}: view {name} has a garbled label {label}")
    return views


def labelled(raw, box, labels):
    """The raw picture with each label drawn at its position in um; returns PNG bytes."""
    image = plt.imread(raw)
    height, width = image.shape[:2]
    figure = plt.figure(figsize=(width / DOTS_PER_INCH, height / DOTS_PER_INCH), dpi=DOTS_PER_INCH)
    axes = figure.add_axes((0, 0, 1, 1))
    left, bottom, right, top = box
    axes.imshow(image, extent=(left, right, bottom, top), interpolation="nearest")
    axes.set_xlim(left, right)
    axes.set_ylim(bottom, top)
    axes.axis("off")
    for text, x, y in labels:
        if not (left <= x <= right and bottom <= y <= top):
            raise BadInput(f"label {text} at ({x}, {y}) lies outside the view")
        axes.text(x, y, text, ha="center", va="center", fontsize=13, color="black",
                  bbox={"boxstyle": "round,pad=0.25", "facecolor": "white", "edgecolor": "none", "alpha": 0.85})
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DOTS_PER_INCH)
    plt.close(figure)
    buffer.seek(0)
    small = io.BytesIO()
    Image.open(buffer).convert("RGB").quantize(colors=COLOURS).save(small, format="PNG", optimize=True)
    return small.getvalue()


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="pictures and views.json written by layout/core.py")
    parser.add_argument("whole", help="PNG of the whole core")
    parser.add_argument("centre", help="PNG of the quad, star and tail")
    args = parser.parse_args(argv)
    try:
        views = read_views(args.folder)
        for name, target in [("whole", args.whole), ("centre", args.centre)]:
            if name not in views:
                raise BadInput(f"{args.folder}: no view {name}")
            data = labelled(Path(args.folder) / f"{name}.png", views[name]["box"], views[name]["labels"])
            if len(data) > MOST_BYTES:
                raise BadInput(f"{target}: {len(data)} bytes, over {MOST_BYTES}")
            Path(target).write_bytes(data)
            print(f"{target}: {len(data)} bytes")
    except BadInput as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
