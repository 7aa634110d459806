import argparse
import io
import sys
from pathlib import Path

WIDTH_IN = 6.4
HEIGHT_IN = 4.0
DPI = 100
PALETTE_COLOURS = 64


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ValueError(message)


def new_figure(rows=1):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, 1, sharex=True) if rows > 1 else figure.subplots()
    return figure, axes


def render(figure):
    from PIL import Image

    figure.tight_layout()
    image = io.BytesIO()
    figure.savefig(image, format="png", dpi=DPI)

    # A palette of 64 colours keeps a plot well under 60 kB; full-colour antialiased lines do not
    image.seek(0)
    palette = Image.open(image).convert("RGB").quantize(colors=PALETTE_COLOURS)
    small = io.BytesIO()
    palette.save(small, format="PNG", optimize=True)
    return small.getvalue()


def run(name, parser, make, argv=None):
    # Render in memory first so that a failure leaves no PNG behind
    try:
        args = parser.parse_args(argv)
        image = make(args)
        Path(args.output).write_bytes(image)
    except (ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
