# ----------------------------------------------------------------------
# test_bench_copies.py  Transconductor copies of the conv bench
# ----------------------------------------------------------------------
import pytest

from conftest import ROOT

NETLIST = ROOT / "views" / "sky130" / "qmixer.spice"
BENCH   = ROOT / "benches" / "sky130" / "conv.sp"
DEVICES = ("i1", "i2", "i3", "i4", "q1", "q2", "q3", "q4")
MODEL   = "sky130_fd_pr__nfet_01v8_lvt"


def instances(text, prefix):
    """Name, nets and parameters of each subcircuit line whose name starts with prefix."""
    out = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith(prefix):
            position = fields.index(MODEL)
            parameters = dict(field.split("=", 1) for field in fields[position + 1:])
            out[fields[0].lower()[len(prefix):]] = (fields[1:position], parameters)
    return out


def followers(text):
    """Output net of each e source in the bench, with the block net that drives it."""
    out = {}
    for line in text.split("\n.control\n")[0].splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("e"):
            output, reference, control, control_reference, gain = fields[1:6]
            assert (reference, control_reference, gain) == ("0", "0", "1"), line
            out[output] = control.removeprefix("xdut.")
    return out


@pytest.fixture(scope="module")
def block():
    found = instances(NETLIST.read_text(), "xmt")
    assert sorted(found) == sorted(DEVICES)
    return found


@pytest.fixture(scope="module")
def copies():
    found = instances(BENCH.read_text(), "xc")
    assert sorted(found) == sorted(DEVICES)
    return found


@pytest.mark.parametrize("device", DEVICES)
def test_copy_sized_as_block(block, copies, device):
    _, sizes = block[device]
    _, copied = copies[device]
    for name in ("w", "l", "m"):
        assert copied.get(name) == sizes.get(name), f"{name} of copy {device}"
    assert copied == sizes


@pytest.mark.parametrize("device", DEVICES)
def test_copy_follows_block_nets(block, copies, device):
    drain, gate, source, _ = block[device][0]
    copy_nets = copies[device][0]
    driven = followers(BENCH.read_text())
    assert [driven.get(net) for net in copy_nets[:3]] == [drain, gate, source]
    assert copy_nets[3] == "0"


def test_every_copy_measured():
    text = BENCH.read_text()
    loop = next(line for line in text.splitlines() if line.startswith("foreach device"))
    assert loop.split()[2:] == list(DEVICES)
    assert 'echo "transconductor_ua_$device = ' in text
