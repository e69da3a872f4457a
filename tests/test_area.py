import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import area  # noqa: E402


def test_transistor_footprint():
    words = "xm1 d g s b sg13_lv_nmos w=2u l=1u".split()
    assert area.device_area(words) == pytest.approx((2 + 0.7) * 1.6 * 2.0)
    fingers = "xm1 d g s b sg13_lv_pmos w=40u l=1u ng=8".split()
    assert area.device_area(fingers) == pytest.approx((5 + 0.7) * 8 * 1.6 * 2.0)


def test_thick_oxide_footprint():
    # 0.54 um more each way than the thin-oxide device of the same size
    words = "xm1 d g s b sg13_hv_nmos w=0.6u l=0.45u".split()
    assert area.device_area(words) == pytest.approx((0.6 + 0.7 + 0.54) * (0.45 + 0.6 + 0.54) * 2.0)
    thin = area.device_area("xm1 d g s b sg13_lv_nmos w=0.6u l=0.45u".split())
    assert area.device_area(words) > 1.5 * thin


def test_capacitor_and_resistor_footprint():
    assert area.device_area("xc a b cap_cmim w=10u l=10u".split()) == pytest.approx(11.2 * 11.2 * 1.1)
    # b bends give b + 1 segments of length l
    assert area.device_area("xr a b vss rppd w=0.5u l=100u b=4".split()) == pytest.approx((500 * 1.0 + 4) * 1.2)


def test_subcircuit_calls_add_up():
    text = """.subckt leaf a b
xm1 a b b b sg13_lv_nmos w=1u l=1u
.ends leaf
.subckt top a b
xl1 a b leaf
xl2 a b leaf
xc a b cap_cmim w=2u l=2u
xw a b cparasitic c=2f
.ends top
"""
    library = area.subcircuits(text)
    leaf = area.device_area("xm1 a b b b sg13_lv_nmos w=1u l=1u".split())
    assert area.block_area("top", library) == pytest.approx(2 * leaf + 3.2 * 3.2 * 1.1)


def test_wire_load_has_no_area_and_unknown_model_fails():
    assert area.device_area("xw a b cparasitic c=2f".split()) == 0.0
    with pytest.raises(ValueError):
        area.device_area("xm1 d g s b nokit_nmos w=1u l=1u".split())


def test_garbled_length_fails():
    with pytest.raises(ValueError):
        area.device_area("xm1 d g s b sg13_lv_nmos w=two l=1u".split())
    with pytest.raises(KeyError):
        area.device_area("xm1 d g s b sg13_lv_nmos l=1u".split())


def test_logic_area_needs_its_report(tmp_path):
    stat = tmp_path / "gates.stat"
    stat.write_text("   Chip area for module '\\pixel_logic': 843.696000\n")
    assert area.logic_area(str(stat)) == pytest.approx(843.696)
    stat.write_text("no area here\n")
    with pytest.raises(ValueError):
        area.logic_area(str(stat))
