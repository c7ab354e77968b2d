import hashlib
import json
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "lod_check.py"

# layers as layout/ota.py writes them
DIFF, POLY = (65, 20), (66, 20)


def sidecar(path):
    return Path(path).with_suffix(".lod.json")


def write_array(path, gates, length=1.0, width=2.0, dummies=(), marked=True, vertical=False):
    """One diffusion from x = 0 to the last gate plus 0.29 um, with gates whose left edges are given, and
    the marker file beside it."""
    end = max(gates) + length + 0.29
    cell = gdstk.Cell("top")

    def corners(x0, y0, x1, y1):
        return (y0, x0, y1, x1) if vertical else (x0, y0, x1, y1)

    def box(layer, *edges):
        x0, y0, x1, y1 = corners(*edges)
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    box(DIFF, 0, 0, end, width)
    for left in gates:
        box(POLY, left, -0.3, left + length, width + 0.13)
    library = gdstk.Library("cases", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))

    record = {"generated_by": "tests/test_lod_check.py", "gds": Path(path).name, "cell": "top",
              "sha256": hashlib.sha256(Path(path).read_bytes()).hexdigest(),
              "arrays": [{"name": "pair", "box": list(corners(0, 0, end, width))}] if marked else [],
              "dummies": [list(corners(gates[index], 0, gates[index] + length, width)) for index in dummies]}
    sidecar(path).write_text(json.dumps(record))
    return end


def run(path):
    result = subprocess.run([sys.executable, str(CHECK), str(path)], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def gate_lines(output):
    """(kind, first side, distance, second side, distance) for each gate line."""
    return [(kind, first, float(a), second, float(b)) for kind, first, a, second, b in
            re.findall(r"gate +\d+ (dummy|matched) +(\w+) +([\d.]+) um +(\w+) +([\d.]+) um", output)]


def legal_gates():
    # 4 dummies, 8 matched, 4 dummies at a 1.29 um pitch: first matched gate 0.29 + 4 * 1.29 = 5.45 um in
    return [0.29 + index * 1.29 for index in range(16)], [0, 1, 2, 3, 12, 13, 14, 15]


def test_legal_array_passes_with_known_distances(tmp_path):
    gates, dummies = legal_gates()
    path = tmp_path / "legal.gds"
    write_array(path, gates, dummies=dummies)
    code, output = run(path)
    assert code == 0, output
    lines = gate_lines(output)
    assert len(lines) == 16
    assert [kind for kind, *_ in lines].count("matched") == 8
    first = next(line for line in lines if line[0] == "matched")
    assert first[1:] == ("left", 5.45, "right", 14.48)
    assert "tightest matched gate is pair gate 5, 5.450 um" in output


def test_unequal_sides_are_not_swapped(tmp_path):
    # diffusion 17 um long; the matched gate lies 6 um from the left edge and 10 um from the right
    path = tmp_path / "unequal.gds"
    assert write_array(path, [0.29, 6.0, 15.71], dummies=[0, 2]) == 17.0
    code, output = run(path)
    assert code == 0, output
    matched = [line for line in gate_lines(output) if line[0] == "matched"]
    assert matched == [("matched", "left", 6.0, "right", 10.0)]


def test_gate_at_4_8_um_on_the_left_fails(tmp_path):
    path = tmp_path / "left.gds"
    write_array(path, [0.29, 4.8, 6.09, 7.38, 12.67], dummies=[0, 4])
    code, output = run(path)
    assert code != 0
    assert "pair gate 2 is 4.800 um from the left edge" in output
    assert "from the right edge" not in output.split("tightest")[1]


def test_gate_at_4_8_um_on_the_right_fails(tmp_path):
    # diffusion 13.96 um long; the last matched gate ends at 9.16 um
    path = tmp_path / "right.gds"
    write_array(path, [0.29, 5.58, 6.87, 8.16, 12.67], dummies=[0, 4])
    code, output = run(path)
    assert code != 0
    assert "pair gate 4 is 4.800 um from the right edge" in output
    assert "from the left edge" not in output.split("tightest")[1]


def test_vertical_array_is_measured_along_its_channel(tmp_path):
    gates, dummies = legal_gates()
    path = tmp_path / "vertical.gds"
    write_array(path, gates, dummies=dummies, vertical=True)
    code, output = run(path)
    assert code == 0, output
    first = next(line for line in gate_lines(output) if line[0] == "matched")
    assert first[1:] == ("bottom", 5.45, "top", 14.48)


def test_dummies_near_the_edge_are_reported_not_judged(tmp_path):
    gates, dummies = legal_gates()
    path = tmp_path / "legal.gds"
    write_array(path, gates, dummies=dummies)
    code, output = run(path)
    assert code == 0
    assert ("dummy", "left", 0.29, "right", 19.64) in gate_lines(output)


def test_unmarked_dummy_is_judged(tmp_path):
    gates, dummies = legal_gates()
    path = tmp_path / "unmarked.gds"
    write_array(path, gates, dummies=dummies[1:])
    code, output = run(path)
    assert code != 0
    assert "pair gate 1 is 0.290 um from the left edge" in output


def test_layout_without_marked_array_fails(tmp_path):
    gates, dummies = legal_gates()
    path = tmp_path / "unmarked.gds"
    write_array(path, gates, dummies=dummies, marked=False)
    code, output = run(path)
    assert code != 0
    assert "no matched array" in output


def test_missing_file_fails(tmp_path):
    code, output = run(tmp_path / "absent.gds")
    assert code != 0
    assert "does not exist" in output


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07" + b"not a stream" * 40)
    code, output = run(path)
    assert code != 0
    assert "FAIL" in output


def test_truncated_file_fails(tmp_path):
    gates, dummies = legal_gates()
    whole = tmp_path / "whole.gds"
    write_array(whole, gates, dummies=dummies)
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[:300])
    code, output = run(path)
    assert code != 0
    assert "FAIL" in output


def test_missing_marker_file_fails(tmp_path):
    gates, dummies = legal_gates()
    path = tmp_path / "legal.gds"
    write_array(path, gates, dummies=dummies)
    sidecar(path).unlink()
    code, output = run(path)
    assert code != 0
    assert "marker file" in output and "does not exist" in output


def test_marker_file_of_another_layout_fails(tmp_path):
    # the markers of the legal array beside a layout whose first matched gate is 4.8 um in
    gates, dummies = legal_gates()
    legal = tmp_path / "legal.gds"
    write_array(legal, gates, dummies=dummies)
    path = tmp_path / "left.gds"
    write_array(path, [0.29, 4.8, 6.09, 7.38, 12.67], dummies=[0, 4])
    sidecar(path).write_bytes(sidecar(legal).read_bytes())
    code, output = run(path)
    assert code != 0
    assert "does not match" in output


def test_marker_file_naming_another_cell_fails(tmp_path):
    gates, dummies = legal_gates()
    path = tmp_path / "legal.gds"
    write_array(path, gates, dummies=dummies)
    record = json.loads(sidecar(path).read_text())
    record["cell"] = "ota"
    sidecar(path).write_text(json.dumps(record))
    code, output = run(path)
    assert code != 0
    assert "no top cell" in output


def test_garbled_marker_file_fails(tmp_path):
    gates, dummies = legal_gates()
    path = tmp_path / "legal.gds"
    write_array(path, gates, dummies=dummies)
    sidecar(path).write_text('{"cell": "top", "sha256": ')
    code, output = run(path)
    assert code != 0
    assert "can't be read" in output
