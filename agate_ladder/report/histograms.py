"""Histograms of the recovery error over the band, and plots of the cascade study."""

from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ..extract import cascade  # noqa: E402
from ..extract.recovery import PAPER_WORST_PCT, QUANTITIES  # noqa: E402
from ..line import fineline  # noqa: E402
from ..timing.waveform import worst  # noqa: E402
from ..views import ladder  # noqa: E402

ALIKE = 1e-9


def plot_recovery(study, folder):
    """One PNG for the line at its corner, with a panel for each quantity; returns its path in a list."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figure = recovery_figure(study)
    path = folder / f"recovery_{study.section.name}_{study.corner}.png"
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return [path]


def recovery_figure(study):
    """Histograms of the recovery error over the band, each from zero to past the paper's worst.
    Type-I and Type-II give the same merged impedance and share the shunt cell, so their errors
    agree to rounding; a quantity whose two types agree within ALIKE of its axis is drawn once."""
    figure, axes = plt.subplots(1, 4, figsize=(13, 3.6))
    shared = []
    for axis, quantity in zip(axes, QUANTITIES):
        by_type = {topology: 100 * errors[quantity] for topology, errors in study.errors.items()}
        values = list(by_type.values())
        top = 1.05 * max(PAPER_WORST_PCT[quantity], *(float(np.max(found)) for found in values))
        bins = np.linspace(0, top, 41)
        if len(values) > 1 and all(np.max(np.abs(found - values[0])) <= ALIKE * top for found in values[1:]):
            shared.append(quantity)
            axis.hist(values[0], bins=bins, color="tab:gray", label=" and ".join(f"Type-{name}" for name in by_type))
            axis.set_title(f"{quantity}, both types")
        else:
            for (topology, found), color in zip(by_type.items(), ("tab:blue", "tab:orange")):
                axis.hist(found, bins=bins, histtype="step", linewidth=1.5, color=color, label=f"Type-{topology}")
            axis.set_title(quantity)
        axis.axvline(PAPER_WORST_PCT[quantity], color="tab:red", linestyle="--", label="paper's worst")
        axis.set_xlim(0, top)
        axis.set_xlabel("recovery error (%)")
        axis.legend(fontsize="x-small")
    axes[0].set_ylabel("band points")

    title = f"{study.section.name}, {study.corner} ({study.variant}), recovery error from 50 MHz to 40 GHz"
    if shared:
        names = ", ".join(shared[:-1]) + " and " + shared[-1] if len(shared) > 1 else shared[0]
        title += f"\nType-I and Type-II agree within {ALIKE:g} of the axis in {names}, which are drawn once for both"
    figure.suptitle(title)
    figure.tight_layout()
    return figure


def plot_cascade(line, folder):
    """S21 of the written ladders against the fine line, and the change from N to 2N, for each length."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    frequency = line.data.frequency
    lengths = sorted({length for length, _ in line.lengths})
    figure, axes = plt.subplots(1, 2, figsize=(12, 4))
    for length in lengths:
        first = line.lengths[(length, "I")]
        fine = fineline.build(line.section, length, 2 * first.segments, line.forms)
        reference = ladder.abcd_to_s(fine.abcd(frequency))[:, 1, 0]
        axes[0].semilogx(frequency, 20 * np.log10(np.abs(reference)), color="black", linewidth=0.8)
        for topology, style in (("I", "-"), ("II", ":")):
            found = line.lengths[(length, topology)]
            model = cascade.s_parameters(line.cells[topology], length, found.written, frequency)[:, 1, 0]
            axes[0].semilogx(frequency, 20 * np.log10(np.abs(model)), style, label=f"{length:g} µm, Type-{topology}, N = {found.written}")
            for form, edges, marker in (("π", found.edges, "o"), ("paper", found.paper_edges, "x")):
                counts = [n for n in cascade.COUNTS if n in edges and 2 * n in edges]
                changes = [100 * max(worst(edges[n], edges[2 * n])) for n in counts]
                axes[1].loglog(counts, changes, marker=marker, linestyle=style, label=f"{length:g} µm, Type-{topology}, {form}")
    axes[0].set_xlabel("frequency (Hz)")
    axes[0].set_ylabel("|S21| (dB), 50 Ω ports; black: fine line")
    axes[0].legend(fontsize="x-small")
    axes[1].axhline(100 * cascade.TIME_LIMIT, color="tab:red", linestyle="--")
    axes[1].set_xlabel("cells N")
    axes[1].set_ylabel("far-end delay or slew, N against 2N (%)")
    axes[1].legend(fontsize="x-small")
    figure.suptitle(f"{line.name}, cascade study at {line.corner}")
    figure.tight_layout()
    path = folder / f"cascade_{line.name}_{line.corner}.png"
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path
