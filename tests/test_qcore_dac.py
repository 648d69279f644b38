"""The DAC's current records (layout/qcore_dac.py) against the schematic's mirror fingers."""
import fcntl
import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))


@pytest.fixture(scope="module")
def straps():
    # importing the kit's PCell library writes a scratch file in /tmp: one drawing at a time
    with open("/tmp/qbpf_pcell.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        import klayout.db as db
        import qcore_dac
        ly = db.Layout()
        ly.dbu = 0.001
        _, _, records = qcore_dac.draw_dac(ly)
    return records


def schematic_fingers():
    """Conducting mirror fingers of each tail in spice/qcore.sp: a leg whose switch gate is vss never conducts."""
    lines = open(os.path.join(ROOT, "spice", "qcore.sp")).read().splitlines()
    gate = {}
    for ln in lines:
        w = ln.split()
        if w and w[0].startswith("xs") and "sg13_lv_nmos" in w:
            gate[w[1]] = w[2]
    tails = {"taila": 0, "tailb": 0}
    for ln in lines:
        w = ln.split()
        if w and w[0].startswith("xm") and "sg13_hv_nmos" in w and w[1] in tails:
            if gate[w[3]] != "vss":
                tails[w[1]] += int(re.search(r"ng=(\d+)", ln).group(1))
    return tails


def test_schematic_fingers_are_63_codes_fine_bits_and_kick():
    assert schematic_fingers() == {"taila": 63 * 4 + 3 + 32, "tailb": 63 * 4 + 3}


def test_taila_strap_carries_every_taila_finger(straps):
    nf = [f for what, kind, size, width, f in straps if what == "DAC taila strap to its pin"]
    assert nf == [schematic_fingers()["taila"]]


def test_vss_risers_carry_both_tails_and_no_dummy(straps):
    nf = sum(f for what, kind, size, width, f in straps if what == "DAC vss riser to its pin")
    assert nf == sum(schematic_fingers().values())


def test_every_quadrant_riser_carries_a_quarter_of_the_legs(straps):
    risers = sorted(f for what, kind, size, width, f in straps if kind == "Metal3" and what.endswith(" riser"))
    # two taila quadrants (kick half each, lsb / 4 in one) and two tailb ones (lsb / 4 in one)
    assert risers == [127, 128, 143, 144]
