import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import device_kinds  # noqa: E402

CASES = os.path.join(HERE, "cases", "device_kinds")


def test_analog_blocks_use_only_allowed_devices():
    files = device_kinds.block_files(os.path.join(HERE, "..", "circuits"))
    assert len(files) == len(device_kinds.BLOCKS)
    assert device_kinds.findings(files) == []


def test_known_findings_in_block_and_helper():
    files = device_kinds.block_files(CASES, blocks=("mixed",))
    assert device_kinds.findings(files) == [
        "mixed.sp: mixed: xthick calls sg13_hv_nmos",
        "mixed.sp: mixed: r1 is a bare element, not a kit device",
        "mixed.sp: mixed_helper: xhp calls sg13_hv_pmos",
    ]


def test_continuation_line_is_joined():
    lines = device_kinds.element_lines("\n.subckt s a\nxm a\n+ a a a sg13_lv_nmos w=1u l=1u\n.ends s\n")
    assert lines == [("s", "xm a a a a sg13_lv_nmos w=1u l=1u".split())]


def test_missing_file_or_subcircuit_fails():
    with pytest.raises(OSError):
        device_kinds.block_files(CASES, blocks=("absent",))
    with pytest.raises(ValueError):
        device_kinds.block_files(CASES, blocks=("empty",))
