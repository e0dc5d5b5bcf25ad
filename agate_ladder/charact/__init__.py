"""NLDM characterisation with ngspice of our driver cells and of the kit cells of the kit check, and their Liberty files."""

from .tables import CellResult, characterise, characterise_all, kept, left_out, pending_problems
from .kitcells import KIT_CELLS, KitCellError, kit_sample
from .liberty import file_name, library_name, liberty_text, write_liberty
from .logic import CharacterisationError

__all__ = ["CellResult", "CharacterisationError", "KIT_CELLS", "KitCellError", "characterise", "characterise_all",
           "file_name", "kept", "kit_sample", "left_out", "library_name", "liberty_text", "pending_problems",
           "write_liberty"]
