"""SPICE netlist lines"""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class NetlistError(Exception):
    pass


def relative(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def statements(path):
    """Logical lines of a SPICE file with continuations joined and comments cut."""
    if not os.path.exists(path):
        raise NetlistError(f"{relative(path)} is missing")
    logical = []
    with open(path) as handle:
        for line, raw in enumerate(handle.read().splitlines(), 1):
            text = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
            if not text or text.startswith("*"):
                continue
            where = f"{relative(path)}:{line}"
            if text.startswith("+"):
                if not logical:
                    raise NetlistError(f"{where}: continuation with no line before it")
                logical[-1] = (logical[-1][0], logical[-1][1] + " " + text[1:])
            else:
                logical.append((where, text))
    return logical
