"""Thin-oxide stress measurement."""

import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import lv_stress  # noqa: E402

NETLIST = """* two levels
.subckt inner a b vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u
xm2 a b vss vss sg13_hv_nmos w=1u l=0.45u
.ends
.subckt outer p q vss
xi1 p n1 vss inner
xi2 n1 q vss
+ inner
.ends
xtop out in 0 outer
.control
xfake a b c d sg13_lv_nmos
.endc
"""


def write_raw(path, vectors):
    """An ngspice binary raw file holding the given vectors."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    table = numpy.column_stack([numpy.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())


def devices():
    subcircuits, top = lv_stress.parse(NETLIST)
    return list(lv_stress.flatten(subcircuits, top))


def test_flatten_maps_ports_and_inner_nodes():
    print("flattening a two-level netlist")
    found = {path: nodes for path, model, nodes in devices() if model == "sg13_lv_nmos"}
    assert found == {"xtop.xi1.xm1": ["out", "xtop.n1", "0", "0"], "xtop.xi2.xm1": ["xtop.n1", "in", "0", "0"]}


def test_worst_finds_known_peak(tmp_path):
    print("judging a known gate-to-drain peak of 1.5 V at 2 us")
    time = numpy.linspace(0, 4e-6, 401)
    out = numpy.full_like(time, 0.6)
    out[200] = 1.5
    write_raw(tmp_path / "run.raw", {"time": time, "out": out, "xtop.n1": numpy.zeros_like(time), "in": numpy.full_like(time, 0.3)})
    volts, path, when = lv_stress.worst(devices(), lv_stress.read_raw(tmp_path / "run.raw"))
    assert volts == pytest.approx(1.5)
    assert path == "xtop.xi1.xm1"
    assert when == pytest.approx(2e-6)


@pytest.mark.parametrize("high", ["out", "in"])
def test_worst_picks_larger_in_both_orders(tmp_path, high):
    print(f"judging two devices with the larger stress on {high}")
    time = numpy.linspace(0, 1e-6, 11)
    levels = {"out": 0.8, "in": 0.8, "xtop.n1": numpy.zeros_like(time)}
    levels[high] = 1.1
    write_raw(tmp_path / "run.raw", {"time": time, **{name: numpy.broadcast_to(value, time.shape) for name, value in levels.items()}})
    volts, path, _ = lv_stress.worst(devices(), lv_stress.read_raw(tmp_path / "run.raw"))
    assert volts == pytest.approx(1.1)
    assert path == ("xtop.xi1.xm1" if high == "out" else "xtop.xi2.xm1")


def test_missing_raw_fails(tmp_path):
    print("reading a raw file that is not there")
    with pytest.raises(lv_stress.StressError):
        lv_stress.read_raw(tmp_path / "none.raw")


def test_garbled_raw_fails(tmp_path):
    print("reading a raw file cut short")
    time = numpy.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "run.raw", {"time": time, "out": time})
    (tmp_path / "cut.raw").write_bytes((tmp_path / "run.raw").read_bytes()[:-40])
    with pytest.raises(lv_stress.StressError):
        lv_stress.read_raw(tmp_path / "cut.raw")


def test_unsaved_node_fails(tmp_path):
    print("judging a device whose node was not saved")
    time = numpy.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "run.raw", {"time": time, "out": time})
    with pytest.raises(lv_stress.StressError):
        lv_stress.worst(devices(), lv_stress.read_raw(tmp_path / "run.raw"))


def test_undefined_subcircuit_fails():
    print("flattening an instance of an undefined block")
    subcircuits, top = lv_stress.parse("xa n1 n2 missing_block\n")
    with pytest.raises(lv_stress.StressError):
        list(lv_stress.flatten(subcircuits, top))
