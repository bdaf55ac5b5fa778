#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# picture.py    schematic picture through xschem in batch
# ---------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
FONT = "DejaVu Sans"

# Sheet area of each picture, in xschem units. The export frames the
# wires and symbols only, so the title and the reasons would fall outside.
AREAS = {
    "preamp": (-520, -640, 1400, 540),
    "stage2": (-320, -460, 900, 360),
}


class PictureError(Exception):
    pass


# ---------------------------------------------------------------------------
# SVG clean-up
# ---------------------------------------------------------------------------
# ImageMagick's own SVG reader stops with "nested too deeply" on xschem's
# per-layer classes once a sheet holds a few hundred paths, so the classes
# are written out as inline styles. The kit symbols show expressions that
# xschem 3.4.7 does not evaluate, and their braces upset the same reader.

def inline_styles(svg):
    styles = {name: " ".join(body.split())
              for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", svg)}
    if not styles:
        raise PictureError("no layer styles in the SVG")
    svg = re.sub(r"<style.*?</style>", "", svg, flags=re.S)

    def style(match):
        if match.group(1) not in styles:
            raise PictureError(f"unknown layer class {match.group(1)}")
        return f'style="{styles[match.group(1)]} {match.group(2) or ""}"'

    svg = re.sub(r'class="(l\d+)"(?: style="([^"]*)")?', style, svg)
    svg = re.sub(r"(<text[^>]*>)([^<]*)",
                 lambda match: match.group(1) + re.sub(r"[{}]", "", match.group(2)), svg)
    return svg.replace("<text ", f'<text font-family="{FONT}" ')


# ---------------------------------------------------------------------------
# Export
# ---------------------------------------------------------------------------

def export(cell, output):
    if cell not in AREAS:
        raise PictureError(f"no picture area for {cell}")
    for tool in ("xschem", "magick"):
        if shutil.which(tool) is None:
            raise PictureError(f"{tool} is not on PATH")
    x1, y1, x2, y2 = AREAS[cell]

    with tempfile.TemporaryDirectory() as folder:
        svg_path = pathlib.Path(folder) / f"{cell}.svg"
        commands = f"xschem zoom_box {x1} {y1} {x2} {y2}; xschem print svg {svg_path}; exit"
        home = os.environ.get("HOME") or folder
        pathlib.Path(home, ".xschem").mkdir(parents=True, exist_ok=True)
        result = subprocess.run(
            ["xschem", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
             "--tcl", "set undo_type memory; set dark_colorscheme 0",
             "--command", commands, str(ROOT / "xschem" / f"{cell}.sch")],
            env=dict(os.environ, HOME=home), capture_output=True, text=True, timeout=120)
        if result.returncode != 0 or not svg_path.is_file():
            raise PictureError(f"xschem exited {result.returncode} without an SVG: "
                               f"{result.stderr.strip()}")

        clean_path = pathlib.Path(folder) / f"{cell}.clean.svg"
        clean_path.write_text(inline_styles(svg_path.read_text()))
        result = subprocess.run(
            ["magick", "-density", "150", "-background", "white", str(clean_path),
             "-flatten", "-trim", "-bordercolor", "white", "-border", "20",
             "-colors", "64", "-depth", "8", "-strip", str(output)],
            capture_output=True, text=True, timeout=120)
        if result.returncode != 0 or result.stderr.strip():
            raise PictureError(f"magick failed: {result.stderr.strip()}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a schematic picture for the documents.")
    parser.add_argument("cell")
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        export(args.cell, args.output)
    except (PictureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"picture.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
