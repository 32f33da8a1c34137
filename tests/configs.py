"""Drawn cells of the sign-off configurations"""

import os
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def kind_of(path):
    config = read_toml(path)
    if "kind" in config:
        return config["kind"]
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        kind = kind_of(os.path.join(ROOT, name))
        if kind:
            return kind
    return None


def drawn_cells(path):
    """Cells with a layout in an analog configuration, as cell: (layout, schematics)."""
    if kind_of(path) != "analog":
        return {}
    config = read_toml(path)
    library = config.get("library", {})
    own = {cell["name"]: cell for cell in config.get("cell", [])}
    extra = config.get("spice", {}).get("include", [])
    cells = {}
    for cell in dict.fromkeys(library.get("cells", []) + list(own)):
        entry = {**library, **own.get(cell, {})}
        layout = os.path.expandvars(entry.get("layout", "").replace("{cell}", cell))
        # A schematic may be one file or a list, as for the assembled top.
        schematic = entry.get("schematic", [])
        schematics = [os.path.expandvars(name.replace("{cell}", cell))
                      for name in ([schematic] if isinstance(schematic, str) else schematic)]
        # A cell with no layout yet is only noted by the sign-off, and has no bodies.
        if layout:
            cells[cell] = (layout, schematics + extra)
    return cells
