from .lef import LefDifference, check_lef, format_lef_differences, lef_differences
from .reader import check_corner, kit_files, read_kit, read_layers
from .records import LAYERS, VARIANTS, KitError, LayerRecord

__all__ = [
    "LAYERS",
    "VARIANTS",
    "KitError",
    "LayerRecord",
    "LefDifference",
    "check_corner",
    "check_lef",
    "format_lef_differences",
    "kit_files",
    "lef_differences",
    "read_kit",
    "read_layers",
]
