"""SPICE deck templates"""

from contextlib import contextmanager
from pathlib import Path

import jinja2

FOLDER = Path(__file__).resolve().parent / "decks"


class DeckError(RuntimeError):
    pass


def number(value):
    # Convert first, because float() of a missing value raises its UndefinedError, which the format would hide.
    return f"{float(value):.6g}"


def environment(folder=FOLDER):
    """Templates from folder, each number written as %.6g with the number filter."""
    found = jinja2.Environment(loader=jinja2.FileSystemLoader(folder), undefined=jinja2.StrictUndefined,
                               keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    found.filters["number"] = number
    return found


ENVIRONMENT = environment()


@contextmanager
def _faults(name):
    """Turn jinja2's errors into a DeckError that names the template and what it lacks."""
    try:
        yield
    except jinja2.TemplateNotFound as error:
        folder = ENVIRONMENT.loader.searchpath[0]
        if error.name == name:
            raise DeckError(f"no deck template {name} in {folder}") from None
        raise DeckError(f"deck {name}: no template {error.name} in {folder}") from None
    except jinja2.TemplateSyntaxError as error:
        raise DeckError(f"deck {error.name or name} line {error.lineno}: {error.message}") from None
    except jinja2.UndefinedError as error:
        raise DeckError(f"deck {name}: {error.message}") from None


def render(name, **values):
    """The deck that a template in liptrim/decks types out with these values."""
    with _faults(name):
        return ENVIRONMENT.get_template(name).render(**values)


def macro_lines(name, macro, *arguments):
    """The lines that one macro of a template types out."""
    with _faults(name):
        module = ENVIRONMENT.get_template(name).module
        if not hasattr(module, macro):
            raise DeckError(f"deck {name} has no macro {macro}")
        return str(getattr(module, macro)(*arguments)).splitlines()
