"""Histograms of the recovery error over the band."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ..extract.recovery import PAPER_WORST_PCT, QUANTITIES  # noqa: E402


def plot_recovery(study, folder):
    """One PNG for each topology, a panel for each quantity; returns the paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for topology, errors in study.errors.items():
        figure, axes = plt.subplots(1, 4, figsize=(13, 3.2))
        for axis, quantity in zip(axes, QUANTITIES):
            values = 100 * errors[quantity]
            axis.hist(values, bins=20, color="tab:blue")
            axis.axvline(PAPER_WORST_PCT[quantity], color="tab:red", linestyle="--", label="paper's worst")
            axis.set_title(quantity)
            axis.set_xlabel("recovery error (%)")
        axes[0].set_ylabel("band points")
        axes[-1].legend(fontsize="small")
        figure.suptitle(f"{study.section.name}, {study.corner} ({study.variant}), Type-{topology}, 50 MHz to 40 GHz")
        figure.tight_layout()
        path = folder / f"recovery_{study.section.name}_{study.corner}_type{topology}.png"
        figure.savefig(path, dpi=90)
        plt.close(figure)
        written.append(path)
    return written
