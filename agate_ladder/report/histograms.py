"""Histograms of the recovery error over the band, and plots of the cascade study."""

from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import NullLocator, StrMethodFormatter  # noqa: E402

from ..extract import cascade  # noqa: E402
from ..extract.recovery import PAPER_WORST_PCT, QUANTITIES  # noqa: E402
from ..line import fineline  # noqa: E402
from ..provenance import save_figure  # noqa: E402
from ..timing.waveform import worst  # noqa: E402
from ..views import ladder  # noqa: E402

ALIKE = 1e-9


def plot_recovery(study, folder, *, source):
    """One PNG for the line at its corner, with a panel for each quantity; returns its path in a list."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figure = recovery_figure(study)
    path = folder / f"recovery_{study.section.name}_{study.corner}.png"
    save_figure(figure, path, 90, source)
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


def plot_cascade(line, folder, *, source):
    """S21 of the written ladders against the fine line, and the change from N to 2N of the pi and the
    paper's cells, for each length. A colour stands for a length and a line style for a type, and the
    written N of each length is starred."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    frequency = line.data.frequency
    lengths = sorted({length for length, _ in line.lengths})
    colours = dict(zip(lengths, plt.get_cmap("viridis")(np.linspace(0, 0.9, len(lengths)))))
    styles = {"I": dict(linestyle="-", marker="o", markersize=4),
              "II": dict(linestyle=":", marker="o", markersize=8, markerfacecolor="none")}
    figure, axes = plt.subplots(1, 3, figsize=(16, 4.8))
    spectrum, panels = axes[0], dict(zip(("pi", "paper"), axes[1:]))

    for length in lengths:
        colour = colours[length]
        first = line.lengths[(length, "I")]
        fine = fineline.build(line.section, length, 2 * first.segments, line.forms)
        reference = ladder.abcd_to_s(fine.abcd(frequency))[:, 1, 0]
        spectrum.semilogx(frequency, 20 * np.log10(np.abs(reference)), color="black", linewidth=0.8)
        for topology, style in styles.items():
            found = line.lengths[(length, topology)]
            model = cascade.s_parameters(line.cells[topology], length, found.written, frequency)[:, 1, 0]
            spectrum.semilogx(frequency, 20 * np.log10(np.abs(model)), color=colour, linestyle=style["linestyle"])
            for form, edges in (("pi", found.edges), ("paper", found.paper_edges)):
                counts = [n for n in cascade.COUNTS if n in edges and 2 * n in edges]
                changes = [100 * max(worst(edges[n], edges[2 * n])) for n in counts]
                panels[form].loglog(counts, changes, color=colour, **style)
        if first.written in first.edges and 2 * first.written in first.edges:
            change = 100 * max(worst(first.edges[first.written], first.edges[2 * first.written]))
            panels["pi"].loglog([first.written], [change], marker="*", markersize=16, color=colour,
                                markeredgecolor="black", linestyle="none", zorder=5)

    spectrum.set_xlabel("frequency (Hz)")
    spectrum.set_ylabel("|S21| (dB), 50 Ω ports")
    spectrum.set_title("written ladders and the fine line")
    for form, axis in panels.items():
        axis.axhline(100 * cascade.TIME_LIMIT, color="tab:red", linestyle="--")
        axis.set_xscale("log", base=2)
        axis.xaxis.set_major_formatter(StrMethodFormatter("{x:g}"))
        axis.xaxis.set_minor_locator(NullLocator())
        axis.set_xlabel("cells N")
        axis.set_ylabel("far-end delay or slew, N against 2N (%)")
        axis.set_title("symmetric π cells" if form == "pi" else "the paper's series-then-shunt cells")

    # one legend for the whole figure: colour is the length, line style the type
    handles = [Line2D([], [], color=colours[length], linewidth=3, label=f"{length:g} µm") for length in lengths]
    handles += [Line2D([], [], color="grey", label=f"Type-{topology}", **style) for topology, style in styles.items()]
    handles += [Line2D([], [], color="black", linewidth=0.8, label="fine line"),
                Line2D([], [], color="tab:red", linestyle="--", label=f"{100 * cascade.TIME_LIMIT:g} % limit"),
                Line2D([], [], color="grey", marker="*", markersize=14, markeredgecolor="black", linestyle="none",
                       label="written N")]
    figure.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize="small", frameon=False)
    figure.suptitle(f"{line.name}, cascade study at {line.corner} behind {line.driver}")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    path = folder / f"cascade_{line.name}_{line.corner}.png"
    save_figure(figure, path, 90, source)
    plt.close(figure)
    return path
