# ----------------------------------------------------------------------------
# test_readme.py: the example of the README builds its cells
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def example():
    text = (ROOT / "README.md").read_text()
    section = text.split("## 4 Building a cell", 1)[1].split("\n## ", 1)[0]
    blocks = re.findall(r"```python\n(.*?)```", section, re.S)
    assert len(blocks) == 1
    return blocks[0]


def test_readme_example_writes_every_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    exec(compile(example(), "README example", "exec"), {})
    for name in ("my_mirror", "my_pair"):
        for path in (f"build/gds/{name}.gds", f"build/gds/{name}.json",
                     f"build/netlist/{name}.spice", f"build/netlist/{name}.sim.spice"):
            assert (tmp_path / path).stat().st_size > 0, path
    mirror = json.loads((tmp_path / "build/gds/my_mirror.json").read_text())
    assert [unit["device"] for unit in mirror["units"]].count("mout") == 8
    pair = (tmp_path / "build/netlist/my_pair.spice").read_text()
    assert ".subckt my_pair vdd inp inn outa outb tail" in pair
