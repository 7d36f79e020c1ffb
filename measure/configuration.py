"""Sign-off configurations with the files that they include"""

import tomllib
from pathlib import Path

from measure import MeasureError


def tables(path, key, root="."):
    """The [[key]] tables of a configuration and of every file that it includes, in order.

    Each comes as (table, file it came from). An included file's tables come before those of the
    file that includes it. Included paths are relative to root, the project's root, as signoff
    reads them.
    """
    found = []

    def read(name, including):
        path = Path(root) / name
        resolved = path.resolve()
        if resolved in including:
            raise MeasureError(f"{path} includes itself")
        if not path.is_file():
            raise MeasureError(f"{path}: no such configuration")
        try:
            document = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{path}: unreadable ({error})") from None
        included = document.get("include", [])
        for child in [included] if isinstance(included, str) else included:
            read(child, including | {resolved})
        found.extend((table, path) for table in document.get(key, []))

    read(path, frozenset())
    return found


def drawn(path, root="."):
    """Cells that a configuration simulates from their layout, in the order that it lists them."""
    cells = []
    for table, _ in tables(path, "cell", root):
        if table.get("layout") and table.get("name") not in cells:
            cells.append(table["name"])
    return cells


def view(path, root="."):
    """The view of a configuration's runs in words, such as 'lna_core and bias_mirror extracted'."""
    cells = drawn(path, root)
    if not cells:
        return "every block from its schematic"
    return f"{words(cells)} extracted"


def words(names):
    """Names as a list in words, such as 'a, b and c'."""
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
