import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("make_sram", ROOT / "scripts" / "make_sram.py")
make_sram = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_sram)


def test_write_data_lines_carry_wire_to_their_columns(tmp_path):
    output = tmp_path / "sram.spice"
    assert make_sram.main(["--output", str(output)]) == 0
    text = output.read_text()
    pitch = float(re.search(r"periphery_wire_c=([\d.]+)f", (ROOT / "spice" / "wire_loads.spice").read_text()).group(1))
    loads = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^cwd(\d) wd\d vss ([\d.]+)f$", text, re.M)}
    assert sorted(loads) == list(range(8))
    for bit in range(7):
        assert abs(loads[bit] - 8 * (bit + 1) * pitch) < 0.01
    assert abs(loads[7] - 63 * pitch) < 0.01
