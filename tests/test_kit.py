import dataclasses
import re
import shutil

import pytest

from agate_ladder.kit import (
    LAYERS,
    KitError,
    LayerRecord,
    LefDifference,
    check_corner,
    check_lef,
    format_lef_differences,
    kit_files,
    read_kit,
    read_layers,
)


@pytest.fixture(scope="module")
def nominal():
    return read_kit("nominal", 25.0)


@pytest.fixture(scope="module")
def hrhc():
    return read_kit("hrhc", 100.0)[0]


@pytest.fixture(scope="module")
def lrlc():
    return read_kit("lrlc", -40.0)[0]


@pytest.fixture
def copies(tmp_path):
    tech, lef, _ = kit_files()
    return shutil.copy(tech, tmp_path / tech.name), shutil.copy(lef, tmp_path / lef.name)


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


def difference(differences, layer, quantity):
    return next(row for row in differences if row.layer == layer and row.quantity == quantity)


# Real kit values

def test_nominal_values(nominal):
    records, differences = nominal
    assert records["met2"].area_cap_af_per_um2 == pytest.approx(17.5)
    assert difference(differences, "met2", "area_cap_af_per_um2").percent == pytest.approx(3.29, abs=0.01)
    assert records["met5"].sheet_ohm == pytest.approx(0.029)
    assert difference(differences, "met5", "sheet_ohm").percent == pytest.approx(1.75, abs=0.01)

    met1 = records["met1"]
    assert (met1.height_um, met1.thickness_um) == pytest.approx((1.3761, 0.36))
    assert (met1.sidewall_af, met1.sidewall_offset_um) == pytest.approx((44.0, 0.25))
    assert check_lef(differences) is None
    assert "met5" in format_lef_differences(differences)


def test_corner_values(hrhc, lrlc):
    assert (hrhc["met5"].sidewall_af, hrhc["met5"].sidewall_offset_um) == pytest.approx((118.7, 1.6))
    assert hrhc["met5"].sheet_ohm == pytest.approx(0.036)
    assert lrlc["met1"].sheet_ohm == pytest.approx(0.105)
    assert hrhc["met1"].variant == "hrhc"


def test_rules_from_lef(nominal):
    records, _ = nominal
    assert (records["met1"].min_width_um, records["met1"].min_spacing_um) == pytest.approx((0.14, 0.14))
    assert (records["met5"].min_width_um, records["met5"].min_spacing_um) == pytest.approx((1.6, 1.6))


# LEF comparison

def test_resist_slip_against_lef(copies):
    tech, lef = copies
    edit(tech, r"^(\s*resist\s+\(allm5\)/metal5\s+)29\b", r"\g<1>290")
    with pytest.raises(KitError, match=r"met5 sheet_ohm"):
        read_kit("nominal", 25.0, tech_file=tech, lef_file=lef)


@pytest.mark.parametrize("percent, fails", [(10.01, True), (-10.01, True), (9.99, False), (-9.99, False)])
def test_lef_limit(percent, fails):
    rows = [LefDifference("met3", "thickness_um", 1.0 + percent / 100, 1.0, percent)]
    if fails:
        with pytest.raises(KitError, match=r"met3 thickness_um: Magic .*, LEF 1 "):
            check_lef(rows)
    else:
        assert check_lef(rows) is None


# Corner limits

def flat_records(variant, **values):
    fields = dict(
        height_um=1.0, thickness_um=1.0, sheet_ohm=1.0, area_cap_af_per_um2=1.0, perimeter_cap_af_per_um=1.0,
        sidewall_af=1.0, sidewall_offset_um=0.0, min_width_um=1.0, min_spacing_um=1.0,
        temperature_c=25.0, tc1=0.0, tc2=0.0, tnom_c=30.0,
    )
    return {layer: LayerRecord(layer=layer, variant=variant, **(fields | values)) for layer in LAYERS}


@pytest.mark.parametrize("quantity", ["sheet_ohm", "area_cap_af_per_um2", "perimeter_cap_af_per_um", "sidewall_af"])
@pytest.mark.parametrize("ratio, fails", [(2.001, True), (1.999, False), (0.4999, True), (0.5001, False)])
def test_corner_limit(quantity, ratio, fails):
    nominal = flat_records("nominal")
    corner = flat_records("hrhc")
    corner["met4"] = dataclasses.replace(corner["met4"], **{quantity: ratio})
    if fails:
        with pytest.raises(KitError, match=rf"met4 variant hrhc {quantity}"):
            check_corner(corner, nominal)
    else:
        assert check_corner(corner, nominal) is None


# Broken kit files

def test_garbled_field(copies):
    tech, lef = copies
    edit(tech, r"^(\s*defaultareacap\s+allm1\s+metal1\s+)25\.78\b", r"\g<1>25.7x8")
    number = line_of(tech, r"25\.7x8")
    with pytest.raises(KitError) as error:
        read_layers("nominal", 25.0, tech_file=tech, lef_file=lef)
    assert f"{tech}:{number}:" in str(error.value)
    assert "met1" in str(error.value)


def test_missing_perimeter(copies):
    tech, lef = copies
    edit(tech, r"^\s*defaultperimeter\s+allm4\s+metal4\s+36\.68\s*\n", "")
    with pytest.raises(KitError, match=r"met4.*defaultperimeter"):
        read_layers("nominal", 25.0, tech_file=tech, lef_file=lef)


def test_missing_lef_layer(copies):
    tech, lef = copies
    edit(lef, r"^LAYER met3\n(.*\n)*?END met3\n", "")
    with pytest.raises(KitError, match=r"met3"):
        read_layers("nominal", 25.0, tech_file=tech, lef_file=lef)


def test_missing_kit(monkeypatch):
    with pytest.raises(KitError, match=r"nokit"):
        kit_files(pdk="nokit")
    with pytest.raises(KitError, match=r"nokit"):
        read_layers("nominal", 25.0, pdk="nokit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match=r"PDK_ROOT"):
        kit_files()


def test_unknown_variant():
    with pytest.raises(KitError, match=r"typical"):
        read_kit("typical", 25.0)
    with pytest.raises(KitError, match=r"typical"):
        read_layers("typical", 25.0)
