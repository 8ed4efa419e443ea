"""Finger merging of an extracted netlist"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from merge_fingers import NetlistError, merge, parse_device  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def merged_cases():
    with open(os.path.join(CASES, "fingers.spice")) as handle:
        return merge(handle.readlines())


def devices(lines):
    return {line.split()[0]: parse_device(line) for line in lines
            if len(line.split()) > 5 and line.split()[5].startswith("sg13_lv_")}


# Parallel fingers become one device
def test_fingers_merge_with_summed_width_and_areas():
    found = devices(merged_cases())
    assert set(found) == {"X0", "X3"}
    _, drain, gate, source, bulk, _, parameters = found["X0"]
    assert (drain, gate, source, bulk) == ("a", "b", "c", "vss")
    assert parameters["w"] == "12u" and parameters["ng"] == "3"

    # X1 is flipped, so its drain area lands on the merged source
    assert parameters["ad"] == "2.28p" and parameters["as"] == "2.62p"
    assert parameters["pd"] == "13.14u" and parameters["ps"] == "16.06u"


def test_other_devices_and_parasitics_stay():
    lines = merged_cases()
    assert "X4 a b cap_cmim l=7u w=7u" in lines
    assert "Cw0 a b 1.5e-17" in lines
    assert devices(lines)["X3"][6]["ng"] == "1"


def test_gate_decides_the_group():
    lines = merged_cases()
    assert devices(lines)["X3"][2] == "c"
    assert len(devices(lines)) == 2


# Bad input
def test_continuation_line_is_refused():
    with pytest.raises(NetlistError, match="continuation"):
        merge([".subckt cell a b vss\n", "X0 a b a vss sg13_lv_nmos w=1u l=0.13u\n", "+ ng=2\n", ".ends\n"])


def test_device_without_width_is_refused():
    with pytest.raises(NetlistError, match="no w"):
        merge([".subckt cell a b vss\n", "X0 a b a vss sg13_lv_nmos l=0.13u\n", ".ends\n"])


def test_unterminated_subcircuit_is_refused():
    with pytest.raises(NetlistError, match="inside"):
        merge([".subckt cell a b vss\n", "X0 a b a vss sg13_lv_nmos w=1u l=0.13u\n"])


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "merge_fingers" in result.stderr
