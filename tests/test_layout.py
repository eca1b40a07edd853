"""Spacing of the coupling units' Metal5 bottom plates in the drawn core.

The kit's DRC deck, as the sign-off runs it, reported no M5.e error with these plates 0.21 um
apart, so this test stands in for M5.e on the plates alone: Metal5 lines wider than 0.39 um with
a parallel run of more than 1 um stand at least 0.24 um apart, inside one core and across to the
next core at the column pitch that the datasheet states."""
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
METAL5 = (67, 0)
M5E_SPACE_UM = 0.24
M5E_RUN_UM = 1.0
PLATE_MIN_UM = 9.0  # the coupling units' plates are 9.8 um by 40 um; no other Metal5 rectangle is this large
COLUMN_PITCH_UM = 20.1


def plates(region):
    """Merged Metal5 rectangles at least PLATE_MIN_UM on both sides, as boxes in um."""
    boxes = []
    for polygon in region.merged().each():
        box = polygon.bbox().to_dtype(0.001)
        if polygon.is_box() and box.width() >= PLATE_MIN_UM and box.height() >= PLATE_MIN_UM:
            boxes.append(box)
    return boxes


def narrowest_gap(boxes, shift=0.0):
    """Smallest horizontal space between boxes side by side over more than M5E_RUN_UM.

    With shift, the second box of each pair is taken from a copy moved right by shift (the next core)."""
    gaps = []
    for a in boxes:
        for b in boxes:
            b = b.moved(shift, 0) if shift else b
            if a == b:
                continue
            run = min(a.top, b.top) - max(a.bottom, b.bottom)
            if run > M5E_RUN_UM and b.left >= a.right:
                gaps.append(round(b.left - a.right, 4))
    if not gaps:
        raise ValueError("no plates side by side")
    return min(gaps)


def box(left, bottom, width, height):
    return db.DBox(left, bottom, left + width, bottom + height)


class Gap(unittest.TestCase):
    def test_known_gap_either_order(self):
        near = [box(0, 0, 9.8, 40), box(10.01, 0, 9.8, 40)]
        self.assertEqual(narrowest_gap(near), 0.21)
        self.assertEqual(narrowest_gap(list(reversed(near))), 0.21)
        wide = [box(0, 0, 9.8, 40), box(10.3, 0, 9.8, 40), box(0, 42, 9.8, 40), box(10.05, 42, 9.8, 40)]
        self.assertEqual(narrowest_gap(wide), 0.25)
        self.assertEqual(narrowest_gap(list(reversed(wide))), 0.25)

    def test_short_run_and_no_pair(self):
        # plates offset by 39.5 um in height share only 0.5 um of run
        self.assertRaises(ValueError, narrowest_gap, [box(0, 0, 9.8, 40), box(10.01, 39.5, 9.8, 40)])
        self.assertRaises(ValueError, narrowest_gap, [])

    def test_next_core(self):
        core = [box(0, 0, 9.8, 40), box(10.05, 0, 9.8, 40)]
        self.assertEqual(narrowest_gap(core, shift=20.1), 0.25)


class DrawnCore(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        python = os.environ.get("PYTHON_EXE", sys.executable)
        layout = db.Layout()
        with tempfile.TemporaryDirectory(prefix="layout_test_") as folder:
            gds = os.path.join(folder, "comparator_core.gds")
            subprocess.run([python, str(ROOT / "layout" / "comparator_core.py"), gds], check=True, cwd=ROOT)
            layout.read(gds)
        top = layout.top_cell()
        region = db.Region(top.begin_shapes_rec(layout.layer(*METAL5)))
        cls.plates = plates(region)

    def test_four_plates(self):
        self.assertEqual(len(self.plates), 4)

    def test_plates_in_one_core(self):
        self.assertGreaterEqual(narrowest_gap(self.plates), M5E_SPACE_UM)

    def test_plates_of_the_next_core(self):
        self.assertGreaterEqual(narrowest_gap(self.plates, shift=COLUMN_PITCH_UM), M5E_SPACE_UM)


if __name__ == "__main__":
    unittest.main()
