"""SPICE deck templates"""

from contextlib import contextmanager
from pathlib import Path

import jinja2


class DeckError(RuntimeError):
    pass


def number(value):
    # Convert first, because float() of a missing value raises its UndefinedError, which the format would hide.
    return f"{float(value):.6g}"


def environment(folder):
    """Templates from folder, each number written as %.6g with the number filter."""
    found = jinja2.Environment(loader=jinja2.FileSystemLoader(folder), undefined=jinja2.StrictUndefined,
                               keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    found.filters["number"] = number
    return found


class Templates:
    """The deck templates of one folder."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.environment = environment(self.folder)

    @contextmanager
    def _faults(self, name):
        """Turn jinja2's errors into a DeckError that names the template and what it lacks."""
        try:
            yield
        except jinja2.TemplateNotFound as error:
            if error.name == name:
                raise DeckError(f"no deck template {name} in {self.folder}") from None
            raise DeckError(f"deck {name}: no template {error.name} in {self.folder}") from None
        except jinja2.TemplateSyntaxError as error:
            raise DeckError(f"deck {error.name or name} line {error.lineno}: {error.message}") from None
        except jinja2.UndefinedError as error:
            raise DeckError(f"deck {name}: {error.message}") from None

    def render(self, name, **values):
        """The deck that a template of the folder types out with these values."""
        with self._faults(name):
            return self.environment.get_template(name).render(**values)

    def macro_lines(self, name, macro, *arguments):
        """The lines that one macro of a template types out."""
        with self._faults(name):
            module = self.environment.get_template(name).module
            if not hasattr(module, macro):
                raise DeckError(f"deck {name} has no macro {macro}")
            return str(getattr(module, macro)(*arguments)).splitlines()
