#!/usr/bin/env python3
# Schematic plots for the datasheet

import argparse
import os
import re
import subprocess
import tempfile
from pathlib import Path

WIDEST = 2400
MARGIN = 60
STROKE = 2.0

# text extent per unit of xschem text size
CHARACTER = 34
LINE = 44


def area(sheet):
    # Take the area from the sheet's wires, instances and texts, because xschem's own box leaves texts out.
    xs, ys = [], []
    for line in sheet.read_text().splitlines():
        fields = line.split()
        if line.startswith("N "):
            xs += [float(fields[1]), float(fields[3])]
            ys += [float(fields[2]), float(fields[4])]
        elif line.startswith("C "):
            x, y = float(fields[2]), float(fields[3])
            xs += [x - 80, x + 80] if "iopin" in line else [x - 40, x + 40]
            ys += [y - 40, y + 40]
        elif line.startswith("T "):
            match = re.match(r"T \{(.*)\} (\S+) (\S+) \S+ \S+ (\S+)", line)
            words, x, y, size = match.group(1), *map(float, match.group(2, 3, 4))
            xs += [x, x + len(words) * size * CHARACTER]
            ys += [y, y + size * LINE]
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def inline_styles(svg):
    # ImageMagick's own SVG reader gives up on many class references, so each
    # element takes its layer's style itself.
    style = re.search(r"<style[^>]*>(.*?)</style>", svg, re.S).group(1)
    layers = {name: " ".join(body.split()) for name, body in re.findall(r"\.(l\d+)\s*\{([^}]*)\}", style)}

    def restyle(match):
        tag = match.group(0)
        layer = re.search(r'class="(l\d+)"', tag).group(1)
        own = re.search(r'style="([^"]*)"', tag)
        tag = re.sub(r'\s*style="[^"]*"', "", tag)
        css = layers[layer] + (" " + own.group(1) if own else "")
        return tag.replace(f'class="{layer}"', f'style="{css}"')

    svg = re.sub(r'<[a-z]+ [^>]*class="l\d+"[^>]*>', restyle, svg)
    return re.sub(r"<style.*?</style>", "", svg, flags=re.S)


def thicken(svg):
    # Lines of one pixel or less blur to pale grey wherever they fall between pixels.
    return re.sub(r"stroke-width: ([0-9.]+)", lambda match: f"stroke-width: {max(float(match.group(1)), STROKE)}", svg)


def drop_expressions(svg):
    # rppd prints its resistance formula unevaluated when xschem runs without a display
    return re.sub(r"<text[^>]*>R=expr_eng\(.*?</text>\n?", "", svg, flags=re.S)


def plot(cell, design, out, rcfile):
    print(f"plotting {cell}")
    sheet = design / f"{cell}.sch"
    x1, y1, x2, y2 = area(sheet)
    scale = min(1.0, WIDEST / (x2 - x1))
    width, height = round((x2 - x1) * scale), round((y2 - y1) * scale)
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        script = scratch / "print.tcl"
        svg = scratch / f"{cell}.svg"
        script.write_text(f"xschem load {sheet.resolve()}\n"
                          f"xschem print svg {svg} {width} {height} {x1} {y1} {x2} {y2}\n")
        # The kit's xschemrc exits without a word under any other PDK setting.
        run = subprocess.run(["xschem", "-x", "-q", "--rcfile", rcfile, "--tcl", "set dark_colorscheme 0",
                              "--script", str(script)], stdin=subprocess.DEVNULL, capture_output=True, text=True,
                             env={**os.environ, "PDK": "ihp-sg13g2"})
        if run.returncode or not svg.exists():
            raise SystemExit(f"xschem wrote no SVG for {cell}:\n{run.stdout}{run.stderr}")
        svg.write_text(thicken(drop_expressions(inline_styles(svg.read_text()))))

        # Strip dates and other chunks so that a rerun gives the same file.
        png = out / f"schematic_{cell}.png"
        subprocess.run(["magick", "-font", "DejaVu-Sans", str(svg), "-background", "white", "-flatten",
                        "-colors", "64", "-strip", f"PNG8:{png}"], check=True)
    print(f"plotted {png} ({width} x {height} px, {round(png.stat().st_size / 1000)} kB)")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--design", type=Path, default=Path("design"))
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--rcfile", default=os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc"))
    args = parser.parse_args()

    # Some xschem runs exit 1 under a home without this folder.
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    args.out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        plot(cell, args.design, args.out, args.rcfile)


if __name__ == "__main__":
    main()
