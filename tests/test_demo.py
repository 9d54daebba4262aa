import importlib.util
import re
from pathlib import Path

import pytest

from twinport.benches import function_pattern

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("demo", ROOT / "scripts" / "demo.py")
demo = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(demo)


def deck_columns():
    """The vectors that the committed function deck writes, in order."""
    deck = (ROOT / "benches" / "function.sp").read_text()
    found = re.findall(r"^wrdata function\.data (.+)$", deck, re.MULTILINE)
    assert len(found) == 1
    return found[0].split()


def write_run(path, columns, supply=1.2):
    stop = function_pattern().stop_ns * 1e-9
    lines = ["time " + " ".join(columns)]
    for time in (0.0, stop / 2, stop):
        lines.append(f"{time:g} " + " ".join(f"{supply:g}" for _ in columns))
    path.write_text("\n".join(lines) + "\n")


def test_demo_reads_what_the_function_deck_writes(tmp_path, capsys):
    data = tmp_path / "function.data"
    write_run(data, deck_columns())
    assert demo.show(data) == 0
    out = capsys.readouterr().out
    assert "edge ns" in out
    assert " read " in out and " write " in out


@pytest.mark.parametrize("drop", ["v(qb3)", "v(xmacro.sae_b)"])
def test_demo_fails_on_a_missing_column(tmp_path, capsys, drop):
    data = tmp_path / "function.data"
    write_run(data, [name for name in deck_columns() if name != drop])
    assert demo.show(data) == 1
    assert "header" in capsys.readouterr().err
