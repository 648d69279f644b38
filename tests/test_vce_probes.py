import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import vce_probes  # noqa: E402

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
    pairs = vce_probes.probes(vce_probes.read_subckts(str(tmp_path)))
    assert pairs == [("vdd", "xdut.xone.e"), ("xdut.xone.e", "xdut.mid")]


def test_ground_is_node_zero(tmp_path):
    write(tmp_path, qbpf=TOP, blk=BLOCK.replace("xd e e q vss", "xd e e vss vss"))
    text = vce_probes.render(vce_probes.probes(vce_probes.read_subckts(str(tmp_path))))
    assert "v(xdut.xone.e)-0" in text
    assert "v(0)" not in text


def test_missing_block_fails(tmp_path):
    write(tmp_path, qbpf=TOP)
    with pytest.raises(SystemExit):
        vce_probes.probes(vce_probes.read_subckts(str(tmp_path)))


def test_no_transistor_fails(tmp_path):
    write(tmp_path, qbpf=TOP, blk=".subckt blk p q vdd vss\nr1 p q 1k\n.ends blk\n")
    with pytest.raises(SystemExit):
        vce_probes.probes(vce_probes.read_subckts(str(tmp_path)))


def test_committed_probes_are_current():
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "tools", "vce_probes.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
