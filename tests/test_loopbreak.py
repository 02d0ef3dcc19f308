"""Tests of the core copy with its loops opened at a gate."""

import pytest

from duiker import loopbreak
from duiker.offset import CopyError

POSTAMP = """.subckt duiker_postamp vpre op2 on2 vm fast nbias pd vdd vss
XMT1T t1 vt1g sw1 vss sg13_lv_nmos w=100u l=0.3u ng=20 m=1
XCLT vt1g vss cap_cmim w=14u l=14u m=1
XMLB vt1g vref tl vdd sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XMPT t2 vsv vdd vdd sg13_lv_pmos w=32u l=0.3u ng=8 m=1
XME2 vsv vm te vss sg13_lv_nmos w=72u l=0.5u ng=12 m=1
XRZ vz vsv vss rppd w=1u l=15u m=1 b=0
.ends
"""
CORE = """.subckt core pdin op2 on2 vm fast nbias pd vdd vss
xpre pdin vpre nbias pd vdd vss duiker_preamp
xpost vpre op2 on2 vm fast nbias pd vdd vss duiker_postamp
.ends core
"""


def test_only_the_gates_move():
    text = loopbreak.core_copy(POSTAMP, CORE)
    assert "XMPT t2 vsg vdd vdd sg13_lv_pmos" in text
    assert "XMT1T t1 vt1t sw1 vss sg13_lv_nmos" in text
    assert "XME2 vsv vm te vss sg13_lv_nmos" in text
    assert "XRZ vz vsv vss rppd" in text
    assert "XMLB vt1g vref tl vdd" in text
    assert "XCLT vt1g vss cap_cmim" in text


def test_every_finger_of_a_drawn_device_moves():
    extracted = POSTAMP.replace(
        "XMPT t2 vsv vdd vdd sg13_lv_pmos w=32u l=0.3u ng=8 m=1",
        "X7 t2 vsv vdd vdd sg13_lv_pmos w=4u l=0.3u\nX11 vdd vsv t2 vdd sg13_lv_pmos w=4u l=0.3u")
    text = loopbreak.move_gates(extracted)
    assert "X7 t2 vsg vdd vdd" in text and "X11 vdd vsg t2 vdd" in text


def test_copies_are_renamed_and_the_preamp_is_kept():
    text = loopbreak.core_copy(POSTAMP, CORE)
    assert ".subckt duiker_postamp_loops vpre" in text
    assert ".subckt core_loops pdin" in text
    assert "xpost vpre op2 on2 vm fast nbias pd vdd vss duiker_postamp_loops" in text
    assert "duiker_preamp_loops" not in text


def test_missing_gate_fails():
    with pytest.raises(CopyError, match="vsv"):
        loopbreak.core_copy(POSTAMP.replace("XMPT t2 vsv", "XMPT t2 vsx"), CORE)


def test_gate_net_already_used_fails():
    with pytest.raises(CopyError, match="vsg"):
        loopbreak.core_copy(POSTAMP.replace("XRZ vz vsv", "XRZ vz vsg"), CORE)


def test_wrong_netlists_fail(tmp_path, capsys):
    with pytest.raises(CopyError):
        loopbreak.core_copy(CORE, CORE)
    with pytest.raises(CopyError):
        loopbreak.core_copy(POSTAMP, POSTAMP)
    assert loopbreak.main([str(tmp_path / "none.spice"), str(tmp_path / "core.spice")]) == 1
    assert "loop copy failed" in capsys.readouterr().err
