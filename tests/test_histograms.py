import inspect
from types import SimpleNamespace

import matplotlib.pyplot as plt
import numpy as np
import pytest
from PIL import Image

from agate_ladder.extract.recovery import PAPER_WORST_PCT, QUANTITIES
from agate_ladder.provenance import STRIP_IN, Provenance, save_figure
from agate_ladder.report import departure, histograms


def fake_study(type2_resistance_offset):
    """Errors as fractions: G from 2.3 to 3.5 %, as the met lines give, and R of Type-II moved by an offset."""
    band = np.linspace(0, 1, 60)
    type1 = {"resistance": 0.14 * band**2, "inductance": 0.03 * band, "conductance": 0.023 + 0.012 * band,
             "capacitance": 0.012 * band}
    type2 = dict(type1, resistance=type1["resistance"] + type2_resistance_offset)
    return SimpleNamespace(section=SimpleNamespace(name="met5_w4"), corner="tt", variant="nominal",
                           errors={"I": type1, "II": type2})


def panels(figure):
    return dict(zip(QUANTITIES, figure.axes))


def labels(axis):
    return [text.get_text() for text in axis.get_legend().get_texts()]


def test_axes_start_at_zero_and_reach_the_largest_error_and_the_paper():
    study = fake_study(0.0)
    figure = histograms.recovery_figure(study)
    for quantity, axis in panels(figure).items():
        left, right = axis.get_xlim()
        assert left == 0
        assert right >= 100 * study.errors["I"][quantity].max() and right >= PAPER_WORST_PCT[quantity]
    assert panels(figure)["conductance"].get_xlim()[1] == pytest.approx(1.05 * 4.7)
    plt.close(figure)


@pytest.mark.parametrize("offset, twice", [(0.0, False), (0.4e-9, False), (1.2e-9, True), (1e-3, True)])
def test_types_that_agree_are_drawn_once(offset, twice):
    # the resistance axis ends at 1.05 x 14 = 14.7 %, so the two types differ by offset times the axis
    study = fake_study(offset * 0.147)
    figure = histograms.recovery_figure(study)
    found = panels(figure)
    if twice:
        assert labels(found["resistance"]) == ["Type-I", "Type-II", "paper's worst"]
        assert found["resistance"].get_title() == "resistance"
    else:
        assert labels(found["resistance"]) == ["Type-I and Type-II", "paper's worst"]
        assert found["resistance"].get_title() == "resistance, both types"
    for quantity in ("inductance", "conductance", "capacitance"):
        assert labels(found[quantity]) == ["Type-I and Type-II", "paper's worst"]
    title = figure._suptitle.get_text()
    shared = "inductance, conductance and capacitance" if twice else "resistance, inductance, conductance and capacitance"
    assert f"agree within 1e-09 of the axis in {shared}, which are drawn once for both" in title
    plt.close(figure)


def test_one_file_for_the_line_at_its_corner(tmp_path):
    source = Provenance("python -m agate_ladder run --sample ci", "0123abcd4567", "ci")
    assert histograms.plot_recovery(fake_study(0.01), tmp_path, source=source) == [tmp_path / "recovery_met5_w4_tt.png"]
    assert [path.name for path in tmp_path.iterdir()] == ["recovery_met5_w4_tt.png"]
    with Image.open(tmp_path / "recovery_met5_w4_tt.png") as image:
        assert image.text["Description"] == ("Made by `python -m agate_ladder run --sample ci` at commit 0123abcd4567, "
                                             "sample ci")


@pytest.mark.parametrize("writer", [histograms.plot_recovery, histograms.plot_cascade, departure.heat_maps])
def test_every_png_writer_needs_the_run_that_made_it(writer):
    source = inspect.signature(writer).parameters["source"]
    assert source.kind is inspect.Parameter.KEYWORD_ONLY and source.default is inspect.Parameter.empty


def test_the_strip_that_names_the_run_lies_below_the_untouched_plot(tmp_path):
    figure = histograms.recovery_figure(fake_study(0.01))
    figure.set_dpi(90)
    figure.canvas.draw()
    plot = np.asarray(figure.canvas.buffer_rgba()).copy()
    save_figure(figure, tmp_path / "plot.png", 90, Provenance("python -m agate_ladder run", "0123abcd4567", "default"))
    plt.close(figure)
    with Image.open(tmp_path / "plot.png") as image:
        saved = np.asarray(image.convert("RGBA"))
    assert saved.shape[0] == plot.shape[0] + round(STRIP_IN * 90) and saved.shape[1] == plot.shape[1]
    assert np.array_equal(saved[:plot.shape[0]], plot)
    assert (saved[plot.shape[0]:, :, :3] < 200).any()
