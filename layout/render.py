# Layout picture of one drawn cell

import pya


# klayout -rd passes its arguments as globals
def arguments():
    try:
        return GDS, OUT  # noqa: F821
    except NameError:
        raise SystemExit("usage: klayout -zz -rd GDS=... -rd OUT=... -r render.py")


def main():
    gds, out = arguments()
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 640, 480)
    print(f"render: wrote {out}")


main()
