"""Load the cell template that tech/measure_template.py measured from the kit."""
import tomllib
from pathlib import Path


class TemplateError(RuntimeError):
    """The template file is missing or is not valid TOML."""


def load(path="tech/template.toml") -> dict:
    """Return tech/template.toml as a dict (lengths in um)."""
    path = Path(path)
    try:
        with path.open("rb") as f:
            return tomllib.load(f)
    except FileNotFoundError:
        raise TemplateError(f"{path}: template not found "
                            "(write it with python3 tech/measure_template.py)") from None
    except tomllib.TOMLDecodeError as e:
        raise TemplateError(f"{path}: not valid TOML ({e})") from None
