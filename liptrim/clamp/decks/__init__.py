"""Clamp deck templates"""

from pathlib import Path

from liptrim.kit.deck import Templates

TEMPLATES = Templates(Path(__file__).resolve().parent)


def render(name, **values):
    return TEMPLATES.render(name, **values)


def macro_lines(name, macro, *arguments):
    return TEMPLATES.macro_lines(name, macro, *arguments)
