from dataclasses import dataclass
from pathlib import Path

VARIANTS = ("nominal", "hrhc", "lrlc")
LAYERS = ("met1", "met2", "met3", "met4", "met5")


class KitError(Exception):
    """A kit file that is missing, incomplete or does not parse."""


def read_text(path, kind):
    """A kit file as UTF-8 text; a bad byte is an error at its line."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise KitError(f"{path}: cannot read {kind} ({error.strerror})") from None
    try:
        return data.decode()
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise KitError(f"{path}:{line}: byte {data[error.start]:#04x} is not UTF-8 text") from None


@dataclass(frozen=True)
class LayerRecord:
    layer: str
    variant: str   # sheet_ohm and the capacitances are the variant's, at room temperature
    height_um: float
    thickness_um: float
    sheet_ohm: float
    area_cap_af_per_um2: float
    perimeter_cap_af_per_um: float
    sidewall_af: float
    sidewall_offset_um: float
    min_width_um: float
    min_spacing_um: float
    temperature_c: float
    tc1: float
    tc2: float
    tnom_c: float
    tech_file: str = ""

    @property
    def temperature_factor(self):
        delta = self.temperature_c - self.tnom_c
        return 1 + self.tc1 * delta + self.tc2 * delta * delta

    @property
    def wire_sheet_ohm(self):
        """The variant's sheet resistance taken to the corner's temperature."""
        return self.sheet_ohm * self.temperature_factor

    @property
    def resistivity_ohm_m(self):
        return self.wire_sheet_ohm * self.thickness_um * 1e-6

    def sidewall_af_per_um(self, separation_um):
        """Coupling to a parallel wire on the same layer, per µm of run, as Magic computes it."""
        return self.sidewall_af / (separation_um + self.sidewall_offset_um)
