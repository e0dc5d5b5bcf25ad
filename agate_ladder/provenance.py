"""The command, commit and sample that made an output, named in its header or on its plot."""

from dataclasses import dataclass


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
    """A PNG with its provenance written below the plot and in the file's Description."""
    figure.text(0.005, 0, f"Made by {source.text()}", fontsize=7, color="0.35", ha="left", va="top", parse_math=False)
    figure.savefig(path, dpi=dpi, bbox_inches="tight", metadata={"Description": f"Made by {source.text()}"})
