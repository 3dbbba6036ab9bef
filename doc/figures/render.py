# ----------------------------------------------------------------------
# doc/figures/render.py  layout pictures for the datasheets
# ----------------------------------------------------------------------
# Writes doc/figures/CELL.png from build/gds/CELL.gds with the kit's
# layer colours, and the commit that drew them to doc/figures/drawn_at.txt.
# Run by `make figures`; the PNG files are generated.

import os
import subprocess
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH  = 900
HEIGHT = 420

# Drawn layers only; implants and markers would hide the devices.
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0),
         (28, 0), (14, 0), (49, 0), (50, 0)}


def render(gds, png, layer_properties):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(layer_properties))
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(node, props)
        node.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


def drawing_commit():
    """HEAD, where the layout code and the cases are committed as they are."""
    def git(*words):
        result = subprocess.run(["git", *words], capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"git {' '.join(words)}: {result.stderr.strip()}")
        return result.stdout.strip()

    changed = git("status", "--porcelain", "--", "rebar", "tests/cases")
    if changed:
        raise RuntimeError("the layout code or the cases differ from HEAD, so no commit "
                           "drew the pictures; commit first:\n" + changed)
    return git("rev-parse", "--short=12", "HEAD")


def main(argv):
    try:
        commit = drawing_commit()
    except (OSError, RuntimeError) as error:
        print(f"render: {error}", file=sys.stderr)
        return 1
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    layer_properties = root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not layer_properties.is_file():
        print(f"render: no layer properties at {layer_properties}", file=sys.stderr)
        return 1
    for cell in argv:
        gds = Path("build") / "gds" / f"{cell}.gds"
        if not gds.is_file():
            print(f"render: {gds} is missing; run make cells first", file=sys.stderr)
            return 1
        png = Path("doc") / "figures" / f"{cell}.png"
        render(gds, png, layer_properties)
        print(png)
    stamp = Path("doc") / "figures" / "drawn_at.txt"
    stamp.write_text(f"commit {commit}\n" + "".join(f"{cell}.png\n" for cell in argv))
    print(stamp)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
