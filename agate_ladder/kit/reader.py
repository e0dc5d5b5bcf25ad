"""Metal layer records of a sky130 kit, checked against the LEF and across corners."""

import math
import os
from pathlib import Path

from .lef import check_lef, lef_differences, lef_layer, read_lef
from .magic import magic_layer, read_extract_style
from .resistors import read_coefficients
from .records import LAYERS, VARIANTS, KitError, LayerRecord

CELL_LIBRARY = "sky130_fd_sc_hd"
CORNER_QUANTITIES = ("sheet_ohm", "area_cap_af_per_um2", "perimeter_cap_af_per_um", "sidewall_af")
CORNER_RATIO = 2.0


def kit_root(pdk, pdk_root):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set and no pdk_root was given")
    return Path(root) / pdk


def tech_path(pdk, pdk_root):
    path = kit_root(pdk, pdk_root) / "libs.tech" / "magic" / f"{pdk}.tech"
    if not path.is_file():
        raise KitError(f"{path}: Magic tech file not found")
    return path


def lef_path(pdk, pdk_root):
    path = kit_root(pdk, pdk_root) / "libs.ref" / CELL_LIBRARY / "techlef" / f"{CELL_LIBRARY}__nom.tlef"
    if not path.is_file():
        raise KitError(f"{path}: technology LEF not found")
    return path


def resistor_model_path(pdk, pdk_root):
    path = kit_root(pdk, pdk_root) / "libs.tech" / "combined" / "continuous" / "models_resistors.spice"
    if not path.is_file():
        raise KitError(f"{path}: SPICE models of the metal resistors not found")
    return path


def kit_files(pdk="sky130A", pdk_root=None):
    return tech_path(pdk, pdk_root), lef_path(pdk, pdk_root), resistor_model_path(pdk, pdk_root)


def check_variant(variant):
    if variant not in VARIANTS:
        raise KitError(f"unknown variant '{variant}', expected one of {', '.join(VARIANTS)}")


def check_temperature(temperature_c):
    if isinstance(temperature_c, bool) or not isinstance(temperature_c, (int, float)) or not math.isfinite(temperature_c):
        raise KitError(f"corner temperature {temperature_c!r} is not a number of degrees Celsius")
    return float(temperature_c)


def build_records(style, lef_layers, lef_file, coefficients, variant, temperature_c):
    records = {}
    for layer in LAYERS:
        block = lef_layer(lef_layers, layer, lef_file)
        wire = coefficients[layer]
        records[layer] = LayerRecord(
            layer=layer,
            variant=variant,
            **magic_layer(style, layer, variant),
            min_width_um=block.min_width(),
            min_spacing_um=block.min_spacing(),
            temperature_c=temperature_c,
            tc1=wire.tc1,
            tc2=wire.tc2,
            tnom_c=wire.tnom_c,
            tech_file=style.path,
        )
    return records


def resolve(pdk, pdk_root, tech_file, lef_file, model_file):
    tech = Path(tech_file) if tech_file is not None else tech_path(pdk, pdk_root)
    lef = Path(lef_file) if lef_file is not None else lef_path(pdk, pdk_root)
    models = Path(model_file) if model_file is not None else resistor_model_path(pdk, pdk_root)
    return tech, lef, models


def read_layers(variant, temperature_c, pdk="sky130A", pdk_root=None, tech_file=None, lef_file=None, model_file=None):
    """Layer records of one RC variant, with the wire resistance at the corner's temperature."""
    check_variant(variant)
    temperature_c = check_temperature(temperature_c)
    tech, lef, models = resolve(pdk, pdk_root, tech_file, lef_file, model_file)
    return build_records(read_extract_style(tech), read_lef(lef), lef, read_coefficients(models), variant, temperature_c)


def check_corner(records_variant, records_nominal):
    """A corner value more than a factor of 2 away from nominal is a slip in the corner block."""
    for layer in LAYERS:
        if layer not in records_variant or layer not in records_nominal:
            raise KitError(f"{layer}: missing from the records compared across corners")
        corner, nominal = records_variant[layer], records_nominal[layer]
        for quantity in CORNER_QUANTITIES:
            value, reference = getattr(corner, quantity), getattr(nominal, quantity)
            if reference <= 0:
                raise KitError(f"{layer} {quantity}: nominal value {reference:g} cannot scale a corner")
            ratio = value / reference
            if not 1.0 / CORNER_RATIO <= ratio <= CORNER_RATIO:
                raise KitError(
                    f"{layer} variant {corner.variant} {quantity}: {value:g} against nominal {reference:g} "
                    f"(ratio {ratio:.3g}, outside {1.0 / CORNER_RATIO:g} to {CORNER_RATIO:g})"
                )


def read_kit(variant, temperature_c, pdk="sky130A", pdk_root=None, tech_file=None, lef_file=None, model_file=None):
    check_variant(variant)
    temperature_c = check_temperature(temperature_c)
    tech, lef, models = resolve(pdk, pdk_root, tech_file, lef_file, model_file)
    style = read_extract_style(tech)
    lef_layers = read_lef(lef)
    coefficients = read_coefficients(models)

    records = build_records(style, lef_layers, lef, coefficients, variant, temperature_c)
    nominal = records if variant == "nominal" else build_records(style, lef_layers, lef, coefficients, "nominal", temperature_c)

    differences = lef_differences(nominal, lef)
    check_lef(differences)
    if variant != "nominal":
        check_corner(records, nominal)
    return records, differences
