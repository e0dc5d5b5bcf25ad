import re
import shutil

import pytest

from agate_ladder.extract import closed_forms
from agate_ladder.kit import KitError, kit_files, read_kit
from agate_ladder.kit.resistors import read_coefficients
from agate_ladder.line.crosssection import CrossSection


@pytest.fixture(scope="module")
def coefficients():
    return read_coefficients(kit_files()[2])


@pytest.fixture
def model_copy(tmp_path):
    models = kit_files()[2]
    return shutil.copy(models, tmp_path / models.name)


def edit(path, pattern, replacement):
    text = open(path).read()
    edited, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count == 1, pattern
    open(path, "w").write(edited)


def line_of(path, pattern):
    for number, line in enumerate(open(path), start=1):
        if re.search(pattern, line):
            return number
    raise AssertionError(pattern)


# Kit values

def test_met5_coefficients(coefficients):
    met5 = coefficients["met5"]
    assert (met5.tc1, met5.tc2, met5.tnom_c) == pytest.approx((3.5e-3, -7.5e-7, 30.0))
    assert coefficients["met1"].tc2 == pytest.approx(3.094e-7)


@pytest.mark.parametrize("temperature, factor", [(100.0, 1.2413), (-40.0, 0.7513), (30.0, 1.0)])
def test_met5_factor_worked(coefficients, temperature, factor):
    # 1 + 3.5e-3 x 70 - 7.5e-7 x 4900 = 1.241325, and 1 - 0.245 - 0.003675 = 0.751325
    assert coefficients["met5"].factor(temperature) == pytest.approx(factor, abs=5e-5)


def test_records_carry_the_factor():
    hot = read_kit("hrhc", 100.0)[0]["met5"]
    cold = read_kit("lrlc", -40.0)[0]["met5"]
    assert hot.sheet_ohm == pytest.approx(0.036)
    assert hot.wire_sheet_ohm == pytest.approx(0.036 * 1.241325, rel=1e-9)
    assert cold.wire_sheet_ohm == pytest.approx(cold.sheet_ohm * 0.751325, rel=1e-9)
    assert hot.resistivity_ohm_m == pytest.approx(0.036 * 1.241325 * hot.thickness_um * 1e-6, rel=1e-9)


def test_hand_check_applies_its_own_factor():
    # met5 at 4 um and 100 C: 0.036 x 1.241325 / 4 um, returns half of it in parallel with the slab
    record = read_kit("hrhc", 100.0)[0]["met5"]
    signal = 0.036 * 1.241325 / 4e-6
    expected = signal + 1 / (2 / signal + 1 / 5e6)
    assert closed_forms.dc_resistance(CrossSection(record, 4.0)) == pytest.approx(expected, rel=1e-9)


# Broken model files

def test_garbled_coefficient_names_file_and_line(model_copy):
    edit(model_copy, r"^(\.param\s+tc1sky130_fd_pr__res_generic_m5=\s*)3\.500e-3", r"\g<1>3.5x0e-3")
    number = line_of(model_copy, r"3\.5x0e-3")
    with pytest.raises(KitError) as error:
        read_coefficients(model_copy)
    assert f"{model_copy}:{number}:" in str(error.value)
    assert "met5" in str(error.value)


def test_missing_coefficient_names_file_and_line(model_copy):
    edit(model_copy, r"^\.param\s+tc2sky130_fd_pr__res_generic_m3=.*\n", "")
    number = line_of(model_copy, r"^\.model sky130_fd_pr__res_generic_m3 ")
    with pytest.raises(KitError, match=rf"{re.escape(str(model_copy))}:{number}: met3 tc2"):
        read_coefficients(model_copy)


def test_model_without_tnom_fails(model_copy):
    edit(model_copy, r"^(\.model sky130_fd_pr__res_generic_m2 .*) tref = 30", r"\g<1>")
    number = line_of(model_copy, r"^\.model sky130_fd_pr__res_generic_m2 ")
    with pytest.raises(KitError, match=rf":{number}: met2: .*tnom, tref"):
        read_coefficients(model_copy)


def test_missing_model_fails(model_copy):
    edit(model_copy, r"^\.model sky130_fd_pr__res_generic_m4 .*\n", "")
    with pytest.raises(KitError, match=r"met4: no \.model sky130_fd_pr__res_generic_m4"):
        read_coefficients(model_copy)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(KitError, match="cannot read SPICE model file"):
        read_coefficients(tmp_path / "models_resistors.spice")


@pytest.mark.parametrize("temperature", [None, "hot", float("nan"), True])
def test_corner_temperature_must_be_a_number(temperature):
    with pytest.raises(KitError, match="temperature"):
        read_kit("nominal", temperature)


def test_model_file_that_is_not_text_fails(model_copy):
    data = open(model_copy, "rb").read()
    open(model_copy, "wb").write(data.replace(b"tc1sky130_fd_pr__res_generic_m5", b"tc1\xffsky130_fd_pr__res_generic_m5", 1))
    with pytest.raises(KitError, match=rf"{re.escape(str(model_copy))}:\d+: byte 0xff is not UTF-8"):
        read_coefficients(model_copy)
