"""Tests of the bench copy with a skewed stage 1 pair."""

import pytest

from duiker import offset

POSTAMP = """.subckt duiker_postamp vpre op2 on2 vm fast nbias pd vdd vss
XM11 op1 vpre t1 vss sg13_lv_nmos w=16u l=0.25u ng=4 m=1
XM12 on1 vlp t1 vss sg13_lv_nmos w=16u l=0.25u ng=4 m=1
.ends
"""
CORE = """.subckt core pdin op2 on2 vm fast nbias pd vdd vss
xpre pdin vpre nbias pd vdd vss duiker_preamp
xpost vpre op2 on2 vm fast nbias pd vdd vss duiker_postamp
.ends core
"""
RECEIVER = """.include core.spice

.subckt duiker_rx vdd vss pdin iref pd tm tdata outp outn rxd
xcore pdin op2 on2 vm fast nbias pd vdd vss core
.ends duiker_rx
"""


def test_only_the_device_on_vpre_is_skewed():
    text = offset.channel(POSTAMP, CORE, RECEIVER)
    assert "XM11 op1 vpre t1 vss sg13_lv_nmos w={16u*offset_scale} l=0.25u" in text
    assert "XM12 on1 vlp t1 vss sg13_lv_nmos w=16u l=0.25u" in text


def test_copies_are_renamed_and_the_preamp_is_kept():
    text = offset.channel(POSTAMP, CORE, RECEIVER)
    assert ".subckt duiker_postamp_offset vpre" in text
    assert "xpost vpre op2 on2 vm fast nbias pd vdd vss duiker_postamp_offset" in text
    assert "xcore pdin op2 on2 vm fast nbias pd vdd vss core_offset" in text
    assert ".subckt duiker_rx_offset vdd" in text
    assert "duiker_preamp" in text and "duiker_preamp_offset" not in text
    assert ".include core.spice" not in text


def test_missing_input_device_fails():
    with pytest.raises(offset.CopyError):
        offset.channel(POSTAMP.replace("XM11 op1 vpre", "XM11 op1 vx"), CORE, RECEIVER)


def test_missing_files_fail(tmp_path, capsys):
    assert offset.main([str(tmp_path / "none.spice"), str(tmp_path)]) == 1
    assert "offset copy failed" in capsys.readouterr().err
