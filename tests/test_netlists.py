import pathlib
import runpy

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("block", ["ffe_driver", "ser8to2"])
def test_generated_netlist_is_current(block, tmp_path, monkeypatch):
    committed = (ROOT / "spice" / f"{block}.sp").read_text()
    written = {}
    monkeypatch.setattr(pathlib.Path, "write_text", lambda self, text: written.setdefault(self.name, text))
    runpy.run_path(str(ROOT / "scripts" / f"{block}.py"), run_name="__main__")
    assert written[f"{block}.sp"] == committed
