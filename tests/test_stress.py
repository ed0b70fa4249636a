import os
import subprocess
import sys

import numpy
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import stress  # noqa: E402


def write_raw(path, waves, binary=False):
    names = ["time"] + [name for name in waves if name != "time"]
    points = len(waves["time"])
    lines = [
        "Title: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    if binary:
        lines.append("Binary:")
        table = numpy.array([waves[name] for name in names], dtype="<f8").T
        with open(path, "wb") as handle:
            handle.write(("\n".join(lines) + "\n").encode())
            handle.write(table.tobytes())
        return
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{waves[names[0]][point]:.12e}")
        for name in names[1:]:
            lines.append(f"\t{waves[name][point]:.12e}")
        lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(netlist, raw):
    result = subprocess.run(
        [sys.executable, os.path.join(HERE, "..", "scripts", "stress.py"),
         "--netlist", os.path.join(CASES, netlist), "--raw", str(raw)],
        capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def pair_waves(nmos_gate=4.5, pmos_well=10.2):
    # nmos: vgs 4.5 V is the least margin (1.0 V), its well sits 1 V under the source
    # pmos: source 10 V, well 10.2 V, drain 5 V, gate 6 V, so its least is forward 0.5 V
    return {
        "time": [0.0, 1e-3, 2e-3],
        "v(dn)": [0.0, 8.0, 8.0],
        "v(gn)": [0.0, nmos_gate, 0.0],
        "v(wn)": [-1.0, -1.0, -1.0],
        "v(dp)": [5.0, 5.0, 5.0],
        "v(gp)": [6.0, 6.0, 6.0],
        "v(tp)": [10.0, 10.0, 10.0],
        "v(wp)": [pmos_well, pmos_well, pmos_well],
    }


def test_known_margin_ascii(tmp_path):
    write_raw(tmp_path / "a.raw", pair_waves())
    result, figures = run("stress_pair.sp", tmp_path / "a.raw")
    assert result.returncode == 0, result.stderr
    assert figures["margin_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["margin_vgs_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["margin_vds_v"] == pytest.approx(2.5, abs=1e-6)
    assert figures["margin_mim_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["rated_devices"] == 3


def test_known_margin_binary(tmp_path):
    write_raw(tmp_path / "b.raw", pair_waves(), binary=True)
    result, figures = run("stress_pair.sp", tmp_path / "b.raw")
    assert result.returncode == 0, result.stderr
    assert figures["margin_vgs_v"] == pytest.approx(1.0, abs=1e-6)


def test_pmos_forward_sign(tmp_path):
    # a well 0.2 V above the source is reverse bias for a pmos: forward margin 0.5 V, not 0.1 V
    waves = pair_waves()
    write_raw(tmp_path / "c.raw", waves)
    _, figures = run("stress_swapped.sp", tmp_path / "c.raw")
    assert figures["margin_body_source_forward_v"] == pytest.approx(0.5, abs=1e-6)
    # the well 0.4 V under the source is forward: margin -0.1 V
    waves = pair_waves(pmos_well=9.6)
    write_raw(tmp_path / "d.raw", waves)
    _, figures = run("stress_swapped.sp", tmp_path / "d.raw")
    assert figures["margin_v"] == pytest.approx(-0.1, abs=1e-6)


def test_worst_in_both_orders(tmp_path):
    # nmos gate at 5.3 V (margin 0.2 V) is worse than the pmos forward 0.5 V
    write_raw(tmp_path / "e.raw", pair_waves(nmos_gate=5.3))
    for netlist in ("stress_pair.sp", "stress_swapped.sp"):
        result, figures = run(netlist, tmp_path / "e.raw")
        assert figures["margin_v"] == pytest.approx(0.2, abs=1e-6)
        assert "xdut.xmn" in result.stdout.splitlines()[0]
    # and the pmos worse than the nmos
    write_raw(tmp_path / "f.raw", pair_waves(nmos_gate=4.0, pmos_well=9.9))
    for netlist in ("stress_pair.sp", "stress_swapped.sp"):
        result, figures = run(netlist, tmp_path / "f.raw")
        assert figures["margin_v"] == pytest.approx(0.2, abs=1e-6)
        assert "xdut.xmp" in result.stdout.splitlines()[0]


def test_worst_time_is_found(tmp_path):
    waves = pair_waves()
    waves["v(gn)"] = [0.0, 1.0, 5.0]
    write_raw(tmp_path / "g.raw", waves)
    result, figures = run("stress_pair.sp", tmp_path / "g.raw")
    assert figures["margin_vgs_v"] == pytest.approx(0.5, abs=1e-6)
    assert any("vgs" in line and "2.000 ms" in line for line in result.stdout.splitlines())


def test_well_junctions(tmp_path):
    waves = {"time": [0.0, 1.0], "v(pwell)": [-6.0, -6.0], "v(dnw)": [0.0, 0.5]}
    write_raw(tmp_path / "h.raw", waves)
    _, figures = run("stress_wells.sp", tmp_path / "h.raw")
    # p-well 6.5 V under its deep n-well: 4.0 V of 10.5 V left
    assert figures["margin_reverse_v"] == pytest.approx(4.0, abs=1e-6)
    waves["v(dnw)"] = [-6.4, -6.4]
    write_raw(tmp_path / "i.raw", waves)
    _, figures = run("stress_wells.sp", tmp_path / "i.raw")
    # deep n-well under the substrate and p-well over it: both forward
    assert figures["margin_v"] == pytest.approx(0.3 - 6.4, abs=1e-6)


def test_missing_waveforms_fail(tmp_path):
    result, figures = run("stress_pair.sp", tmp_path / "none.raw")
    assert result.returncode != 0
    assert "margin_v" not in figures


def test_missing_node_fails(tmp_path):
    waves = pair_waves()
    del waves["v(wp)"]
    write_raw(tmp_path / "j.raw", waves)
    result, figures = run("stress_pair.sp", tmp_path / "j.raw")
    assert result.returncode != 0
    assert "wp" in result.stderr


def test_garbled_waveforms_fail(tmp_path):
    write_raw(tmp_path / "k.raw", pair_waves())
    text = (tmp_path / "k.raw").read_text().replace("8.000000000000e+00", "8.0x", 1)
    (tmp_path / "k.raw").write_text(text)
    result, _ = run("stress_pair.sp", tmp_path / "k.raw")
    assert result.returncode != 0
    write_raw(tmp_path / "l.raw", pair_waves(), binary=True)
    data = (tmp_path / "l.raw").read_bytes()
    (tmp_path / "l.raw").write_bytes(data[:-20])
    result, _ = run("stress_pair.sp", tmp_path / "l.raw")
    assert result.returncode != 0


def test_unknown_cell_fails(tmp_path):
    write_raw(tmp_path / "m.raw", pair_waves())
    result, _ = run("stress_unknown_cell.sp", tmp_path / "m.raw")
    assert result.returncode != 0
    assert "missing_cell" in result.stderr


def test_unbalanced_quote_fails():
    with pytest.raises(stress.StressError):
        stress.tokenize("xm1 a b c d model w='1")


def test_missing_netlist_fails(tmp_path):
    write_raw(tmp_path / "n.raw", pair_waves())
    result, _ = run("no_such_netlist.sp", tmp_path / "n.raw")
    assert result.returncode != 0
