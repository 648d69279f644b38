import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import probes  # noqa: E402

TOP = """.subckt qbpf a b vdd vss
xone a mid vdd vss blk
.ends qbpf
"""
BLOCK = """.subckt blk p q vdd vss
* two units in parallel share a pair
xq1 vdd p e vss npn13G2 Nx=4
xq2 vdd p e vss npn13G2 Nx=4
xd e e q vss npn13G2 Nx=4
xm q p vss vss sg13_hv_nmos w=1u l=1u
.ends blk
"""


def write(folder, **files):
    for name, text in files.items():
        (folder / f"{name}.sp").write_text(text)


def test_pairs_follow_the_hierarchy(tmp_path):
    write(tmp_path, qbpf=TOP, blk=BLOCK)
    pairs = probes.probes(probes.read_subckts(str(tmp_path)))
    assert pairs == [("vdd", "xdut.xone.e"), ("xdut.xone.e", "xdut.mid")]


def test_ground_is_node_zero(tmp_path):
    write(tmp_path, qbpf=TOP, blk=BLOCK.replace("xd e e q vss", "xd e e vss vss"))
    text = probes.render(probes.probes(probes.read_subckts(str(tmp_path))))
    assert "v(xdut.xone.e)-0" in text
    assert "v(0)" not in text


def test_missing_block_fails(tmp_path):
    write(tmp_path, qbpf=TOP)
    with pytest.raises(SystemExit):
        probes.probes(probes.read_subckts(str(tmp_path)))


def test_no_transistor_fails(tmp_path):
    write(tmp_path, qbpf=TOP, blk=".subckt blk p q vdd vss\nr1 p q 1k\n.ends blk\n")
    with pytest.raises(SystemExit):
        probes.probes(probes.read_subckts(str(tmp_path)))


def test_committed_probes_are_current():
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "tools", "probes.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


LV_BLOCK = """.subckt blk p q vdd vss
* two switches in parallel, and an inverter on vdd
xs1 p g vss vss sg13_lv_nmos w=1u l=0.13u
xs2 p g vss vss sg13_lv_nmos w=1u l=0.13u
xn q p vss vss sg13_lv_nmos w=1u l=0.13u
xp q p vdd vdd sg13_lv_pmos
+ w=2u l=0.13u
xh q p vss vss sg13_hv_nmos w=1u l=1u
.ends blk
"""


def lv_pairs(tmp_path, block):
    write(tmp_path, qbpf=TOP, blk=block)
    paths = [str(tmp_path / "qbpf.sp"), str(tmp_path / "blk.sp")]
    return probes.probes(probes.read_subckts(paths), probes.every_terminal_pair, "lv")


def test_lv_pairs_cover_every_terminal_once(tmp_path):
    pairs = lv_pairs(tmp_path, LV_BLOCK)
    assert pairs == [("a", "xdut.xone.g"), ("a", "0"), ("xdut.xone.g", "0"),
                     ("xdut.mid", "a"), ("xdut.mid", "0"), ("xdut.mid", "vdd"), ("a", "vdd")]


def test_lv_continuation_line_is_joined(tmp_path):
    pairs = lv_pairs(tmp_path, LV_BLOCK.replace("xp q p vdd vdd sg13_lv_pmos\n+ w=2u", "xp q p vdd vdd\n+ sg13_lv_pmos w=2u"))
    assert ("xdut.mid", "vdd") in pairs


def test_lv_render_takes_magnitudes(tmp_path):
    text = probes.render_lv(lv_pairs(tmp_path, LV_BLOCK), chunk=2)
    assert "abs(v(a)-v(xdut.xone.g))" in text
    assert "abs(v(a)-0)" in text
    assert text.count("set lv_pairs = ( $lv_pairs") == 4
    assert "v(0)" not in text


def test_lv_none_fails(tmp_path):
    with pytest.raises(SystemExit):
        lv_pairs(tmp_path, BLOCK)


def test_lv_garbled_device_fails(tmp_path):
    with pytest.raises(SystemExit):
        lv_pairs(tmp_path, LV_BLOCK.replace("xs1 p g vss vss", "xs1 p g vss"))
