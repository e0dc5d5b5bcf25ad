"""The command, commit and sample that made an output, named in its header or on its plot."""

from dataclasses import dataclass

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

# height of the strip under a plot that names the run, in inches
STRIP_IN = 0.22


@dataclass(frozen=True)
class Provenance:
    command: str
    commit: str
    sample: str | None = None       # None where the cells were named on the command line

    def text(self, commit=True):
        """One line, e.g. "`python -m agate_ladder run --sample ci` at commit 0123abcd4567, sample ci"."""
        sample = f"sample {self.sample}" if self.sample else "cells named on the command line"
        found = f"`{self.command}`{f' at commit {self.commit}' if commit else ''}, {sample}"
        # a header comment must stay one line and must not close itself
        return " ".join(found.split()).replace("*/", "* /")


def save_figure(figure, path, dpi, source):
    """A PNG of the figure with a strip below it that names the run, which the file's Description
    names too. The figure is drawn first and the strip added under its pixels, because a figure
    legend placed at the bottom would follow any text put below it into a tight bounding box."""
    figure.set_dpi(dpi)
    canvas = figure.canvas if isinstance(figure.canvas, FigureCanvasAgg) else FigureCanvasAgg(figure)
    canvas.draw()
    pixels = np.asarray(canvas.buffer_rgba())
    height, width = pixels.shape[:2]
    strip = round(STRIP_IN * dpi)

    made = f"Made by {source.text()}"
    framed = Figure(figsize=(width / dpi, (height + strip) / dpi), dpi=dpi, facecolor="white")
    framed.figimage(pixels, 0, strip)
    framed.text(4 / width, strip / 2 / (height + strip), made, fontsize=7, color="0.35", va="center", parse_math=False)
    framed.savefig(path, dpi=dpi, metadata={"Description": made})
