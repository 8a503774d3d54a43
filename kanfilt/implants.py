import argparse
import pathlib

import klayout.db as db

from kanfilt.kit import LAYERS

# the kit's rule nsd.5a, nsdm around every diffusion and tap that it selects
NSDM_ENCLOSURE = 0.125


class ImplantError(ValueError):
    pass


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def enclosure_errors(path, distance=NSDM_ENCLOSURE):
    # the middle of each nsdm edge nearer than distance to the diffusion or tap that it selects, in um
    path = pathlib.Path(path)
    if not path.is_file():
        raise ImplantError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ImplantError(f"unreadable layout {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ImplantError(f"{path} has {len(tops)} top cells, not one")
    select = region(layout, tops[0], "nsdm")
    selected = (region(layout, tops[0], "diff") + region(layout, tops[0], "tap")) & select
    # a layout whose layers went astray must not read as clean
    if selected.is_empty():
        raise ImplantError(f"{path} has no diffusion or tap under nsdm")
    pairs = select.enclosing_check(selected, round(distance / layout.dbu))
    errors = []
    for pair in pairs.each():
        middle = pair.first.bbox().center()
        errors.append((round(middle.x * layout.dbu, 3), round(middle.y * layout.dbu, 3)))
    return sorted(errors)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("layout", nargs="?", default="build/layout/kf_core.gds")
    args = parser.parse_args()
    try:
        errors = enclosure_errors(args.layout)
    except ImplantError as error:
        raise SystemExit(str(error))
    for x, y in errors:
        print(f"nsd.5a: nsdm encloses diffusion or tap by less than {NSDM_ENCLOSURE} um at ({x}, {y})")
    if errors:
        raise SystemExit(f"{len(errors)} nsd.5a errors in {args.layout}")
    print(f"nsd.5a: nsdm encloses every diffusion and tap by at least {NSDM_ENCLOSURE} um in {args.layout}")


if __name__ == "__main__":
    main()
