"""A layout that the kit's DRC deck passes and the specification's rules do not, written to build/kit_deck/."""

from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "kit_deck" / "kit_deck_case.gds"

ACTIV = (1, 0)
PSD = (14, 0)
METAL1 = (8, 0)

SHAPES = [
    # two 0.5 um Metal1 lines 0.2 um apart over a 10 um run (M1.e asks 0.22 um)
    (METAL1, (0, 10, 10, 10.5)),
    (METAL1, (0, 10.7, 10, 11.2)),
    # substrate tie
    (ACTIV, (0, 0, 2, 2)),
    (PSD, (-0.5, -0.5, 2.5, 2.5)),
    # N+ strip from 10 um to 70 um of the tie, and an N+ square wholly 80 um from it (LU.b)
    (ACTIV, (12, 0, 72, 1)),
    (ACTIV, (82, 0, 84, 2)),
]


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("kit_deck_case")
    for layer, box in SHAPES:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    print(OUT.relative_to(ROOT))


if __name__ == "__main__":
    main()
