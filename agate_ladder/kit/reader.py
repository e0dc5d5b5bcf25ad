"""Metal layer records of a sky130 kit, checked against the LEF and across corners."""

import os
from pathlib import Path

from .lef import check_lef, lef_differences, lef_layer, read_lef
from .magic import magic_layer, read_extract_style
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


def kit_files(pdk="sky130A", pdk_root=None):
    return tech_path(pdk, pdk_root), lef_path(pdk, pdk_root)


def check_variant(variant):
    if variant not in VARIANTS:
        raise KitError(f"unknown variant '{variant}', expected one of {', '.join(VARIANTS)}")


def build_records(style, lef_layers, lef_file, variant):
    records = {}
    for layer in LAYERS:
        block = lef_layer(lef_layers, layer, lef_file)
        records[layer] = LayerRecord(
            layer=layer,
            variant=variant,
            **magic_layer(style, layer, variant),
            min_width_um=block.min_width(),
            min_spacing_um=block.min_spacing(),
            tech_file=style.path,
        )
    return records


def resolve(pdk, pdk_root, tech_file, lef_file):
    tech = Path(tech_file) if tech_file is not None else tech_path(pdk, pdk_root)
    lef = Path(lef_file) if lef_file is not None else lef_path(pdk, pdk_root)
    return tech, lef


def read_layers(variant="nominal", pdk="sky130A", pdk_root=None, tech_file=None, lef_file=None):
    check_variant(variant)
    tech, lef = resolve(pdk, pdk_root, tech_file, lef_file)
    return build_records(read_extract_style(tech), read_lef(lef), lef, variant)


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


def read_kit(variant, pdk="sky130A", pdk_root=None, tech_file=None, lef_file=None):
    check_variant(variant)
    tech, lef = resolve(pdk, pdk_root, tech_file, lef_file)
    style = read_extract_style(tech)
    lef_layers = read_lef(lef)

    records = build_records(style, lef_layers, lef, variant)
    nominal = records if variant == "nominal" else build_records(style, lef_layers, lef, "nominal")

    differences = lef_differences(nominal, lef)
    check_lef(differences)
    if variant != "nominal":
        check_corner(records, nominal)
    return records, differences
