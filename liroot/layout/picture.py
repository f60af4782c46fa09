"""PNG of every built cell for the documents: python3 -m liroot.layout.picture [BUILD_DIR]."""

import sys
from pathlib import Path

import klayout.lay as lay


def picture(gds, png, width=1200, height=800):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv):
    build = Path(argv[0] if argv else "build")
    folder = build / "pictures"
    folder.mkdir(parents=True, exist_ok=True)
    layouts = sorted((build / "gds").glob("*.gds"))
    if not layouts:
        print(f"no layouts under {build / 'gds'}")
        return 1
    for gds in layouts:
        png = folder / f"{gds.stem}.png"
        picture(gds, png)
        print(f"{gds.stem}: {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
