import runpy
import shutil
import sys
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
SCRIPTS = sorted(CELLS.glob("*_schematic.py"))


@pytest.mark.parametrize("script", SCRIPTS, ids=[script.stem for script in SCRIPTS])
def test_committed_schematic_is_what_its_script_writes(script, tmp_path):
    copy = tmp_path / script.name
    shutil.copyfile(script, copy)
    sys.path.insert(0, str(CELLS.parent))
    arguments = sys.argv
    sys.argv = [str(copy)]
    try:
        runpy.run_path(str(copy), run_name="__main__")
    finally:
        sys.argv = arguments
        sys.path.remove(str(CELLS.parent))
    name = script.name.removesuffix("_schematic.py") + ".sch"
    assert (tmp_path / name).read_text() == (CELLS / name).read_text()


def test_every_script_has_its_schematic():
    assert SCRIPTS
    for script in SCRIPTS:
        assert (CELLS / (script.name.removesuffix("_schematic.py") + ".sch")).exists()
