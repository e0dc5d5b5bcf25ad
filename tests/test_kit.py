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


def lef_value(path, layer, keyword):
    block = re.search(rf"^LAYER {layer}\n(.*?)^END {layer}$", open(path).read(), re.MULTILINE | re.DOTALL)
    return float(re.search(rf"^\s*{keyword}\s+(\S+)\s*;", block.group(1), re.MULTILINE).group(1))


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


@pytest.mark.parametrize("ratio, fails", [(1.106, True), (1.094, False), (0.894, True), (0.906, False)])
def test_met3_thickness_against_lef(copies, ratio, fails):
    # the real kit already differs by 5.6 % here, Magic 0.845 against LEF 0.8
    tech, lef = copies
    thickness = lef_value(lef, "met3", "THICKNESS") * ratio
    edit(tech, r"^(\s*height\s+allm3\s+2\.7861\s+)0\.845\b", rf"\g<1>{thickness:.6f}")
    if fails:
        with pytest.raises(KitError, match=r"met3 thickness_um"):
            read_kit("nominal", 25.0, tech_file=tech, lef_file=lef)
    else:
        _, differences = read_kit("nominal", 25.0, tech_file=tech, lef_file=lef)
        row = difference(differences, "met3", "thickness_um")
        assert row.magic == pytest.approx(thickness)
        assert row.percent == pytest.approx(100 * (ratio - 1), abs=0.01)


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


# Broken LEF

def test_garbled_lef_number(copies):
    tech, lef = copies
    edit(lef, r"^(LAYER met1\n(?:.*\n)*?\s*RESISTANCE RPERSQ )0\.125\b", r"\g<1>0.1x25")
    number = line_of(lef, r"RPERSQ 0\.1x25 ;")
    with pytest.raises(KitError) as error:
        read_kit("nominal", 25.0, tech_file=tech, lef_file=lef)
    assert f"{lef}:{number}:" in str(error.value)
    assert "met1" in str(error.value)


def test_missing_edge_capacitance(copies):
    tech, lef = copies
    edit(lef, r"^\s*EDGECAPACITANCE 37\.759E-6 ;\n", "")
    with pytest.raises(KitError, match=r"met2: LAYER block has no EDGECAPACITANCE"):
        read_kit("nominal", 25.0, tech_file=tech, lef_file=lef)


def before_end_library(text, addition=""):
    return text[: text.rindex("END LIBRARY")] + addition


TRUNCATED = {
    "no END met3": (lambda text: text.replace("END met3\n", "", 1), "block met3 has no END met3"),
    "no END LIBRARY": (before_end_library, "ends without END LIBRARY"),
    "open statement at the end": (
        lambda text: before_end_library(text, "USEMINSPACING OBS OFF\n"), "'USEMINSPACING' has no closing ';'"),
    "open statement before END LIBRARY": (
        lambda text: before_end_library(text, "USEMINSPACING OBS OFF\nEND LIBRARY\n"),
        "'USEMINSPACING' has no closing ';'"),
    "open statement before END met3": (
        lambda text: text.replace("DENSITYCHECKSTEP 70 ;\nEND met3", "DENSITYCHECKSTEP 70\nEND met3", 1),
        "'DENSITYCHECKSTEP' has no closing ';'"),
    "cut inside met3": (lambda text: text[: text.index("  THICKNESS 0.8 ;")], "block met3 has no END met3"),
    "cut inside END met5": (lambda text: text[: text.index("END met5") + len("END me")], "block met5 has no END met5"),
    "cut after met5": (lambda text: text[: text.index("END met5\n") + len("END met5\n")], "ends without END LIBRARY"),
    "LAYER at the end": (lambda text: before_end_library(text, "LAYER met6\n"), "block met6 has no END met6"),
    "empty": (lambda text: "", "ends without END LIBRARY"),
}


@pytest.mark.parametrize("case", TRUNCATED)
def test_truncated_lef(copies, case):
    tech, lef = copies
    cut, message = TRUNCATED[case]
    text = open(lef).read()
    open(lef, "w").write(cut(text))
    assert open(lef).read() != text
    with pytest.raises(KitError) as error:
        read_kit("nominal", 25.0, tech_file=tech, lef_file=lef)
    assert re.match(rf"{re.escape(str(lef))}:\d+: ", str(error.value))
    assert message in str(error.value)


def test_lef_that_is_not_text(copies):
    tech, lef = copies
    number = line_of(lef, r"^\s*THICKNESS 0\.8 ;")
    lines = open(lef, "rb").read().split(b"\n")
    lines[number - 1] = lines[number - 1].replace(b"0.8", b"0\xe9.8")
    open(lef, "wb").write(b"\n".join(lines))
    with pytest.raises(KitError, match=rf"{re.escape(str(lef))}:{number}: byte 0xe9 is not UTF-8 text"):
        read_kit("nominal", 25.0, tech_file=tech, lef_file=lef)


def test_tech_file_that_is_not_text(copies):
    tech, lef = copies
    number = line_of(tech, r"^\s*defaultareacap\s+allm1\s+metal1\s+25\.78\b")
    lines = open(tech, "rb").read().split(b"\n")
    lines[number - 1] = lines[number - 1].replace(b"25.78", b"25\xe9.78")
    open(tech, "wb").write(b"\n".join(lines))
    with pytest.raises(KitError, match=rf"{re.escape(str(tech))}:{number}: byte 0xe9 is not UTF-8 text"):
        read_layers("nominal", 25.0, tech_file=tech, lef_file=lef)
