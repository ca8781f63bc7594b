import json
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

DELETE = object()


def set_key(table, key, value):
    *parents, last = key.split(".")
    for name in parents:
        table = table.setdefault(name, {})
    if value is DELETE:
        del table[last]
    else:
        table[last] = value


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    return json.dumps(value)


def dump_toml(table, prefix=""):
    lines = []
    scalars = {name: value for name, value in table.items() if not isinstance(value, dict)}
    if scalars and prefix:
        lines.append(f"[{prefix}]")
    lines += [f"{name} = {toml_value(value)}" for name, value in scalars.items()]
    if scalars:
        lines.append("")
    for name, value in table.items():
        if isinstance(value, dict):
            lines.append(dump_toml(value, f"{prefix}.{name}" if prefix else name))
    return "\n".join(lines)


@pytest.fixture
def write_sizes(tmp_path):
    """Writes the frozen sizes with some keys changed (DELETE removes one) and returns its path."""

    def write(changes=None):
        with open(ROOT / "tests" / "cases" / "sizes" / "base.toml", "rb") as handle:
            sizes = tomllib.load(handle)
        for key, value in (changes or {}).items():
            set_key(sizes, key, value)
        path = tmp_path / "sizes.toml"
        path.write_text(dump_toml(sizes), encoding="utf-8")
        return path

    return write
