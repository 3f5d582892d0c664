import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("block", ["drv", "pa_core", "bias"])
def test_committed_schematic_is_its_generator_output(tmp_path, block):
    target = tmp_path / f"{block}.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem/generate" / f"{block}.py"), str(target)], check=True)
    assert target.read_text() == (ROOT / "xschem" / f"{block}.sch").read_text()
