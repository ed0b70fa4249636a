import math
import os
import shutil
import subprocess
import sys

import numpy
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "scripts", "stress.py")
sys.path.insert(0, os.path.dirname(SCRIPT))

import stress  # noqa: E402


def write_raw(path, waves, binary=False):
    names = ["time"] + [name for name in waves if name != "time"]
    points = len(waves["time"])
    lines = [
        "Title: test",
        "Date: none",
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


def run(netlist, raw, *options):
    """Run the script as signoff does and return its result and figures."""
    command = [sys.executable, SCRIPT, "--netlist", os.path.join(CASES, netlist)]
    if raw is not None:
        command += ["--raw", str(raw)]
    result = subprocess.run(command + list(options), capture_output=True, text=True)
    return result, figures_of(result.stdout)


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def call(capsys, netlist, raw, *options):
    """Run the script in this process; much faster for the many known answers."""
    code = stress.main(["--netlist", os.path.join(CASES, netlist), "--raw", str(raw)] + list(options))
    output = capsys.readouterr()
    return code, output.out, output.err, figures_of(output.out)


# known answers

QUIET_NFET = {"d": 0.0, "g": 0.0, "s": 0.0, "b": -1.0}
QUIET = {
    "nfet": QUIET_NFET,
    "pfet": {terminal: 10.0 - value for terminal, value in QUIET_NFET.items()},
    "mim": {"a": 0.0, "c": 0.0},
    "diode": {"a": -1.0, "c": 0.0},
    "well": {"a": -1.0, "c": 0.0},
}


def device_waves(changes, stressed_at=1e-3):
    """Every device quiet (least margin 1.3 V, junctions 1 V reverse), changed at one time."""
    times = [0.0, 1e-3, 2e-3]
    waves = {"time": times}
    for kind, quiet in QUIET.items():
        for number in (1, 2):
            for terminal, value in quiet.items():
                stressed = changes.get((kind, number), {}).get(terminal, value)
                waves[f"v(xhvgm.{kind}{number}_{terminal})"] = [
                    stressed if time == stressed_at else value for time in times]
    return waves


def pmos(values):
    return {terminal: 10.0 - value for terminal, value in values.items()}


# (kind, label, worse device's voltages, better device's, least margin, next margin)
NFET_CASES = [
    ("vgs", {"g": 5.0}, {"g": 4.8}, 0.5),
    ("vgd", {"g": 0.0, "s": 2.0, "d": 10.0, "b": 1.0}, {"g": 0.0, "s": 2.0, "d": 9.8, "b": 1.0}, 0.5),
    ("vds", {"s": 0.0, "d": 10.4, "g": 3.0, "b": 0.05}, {"s": 0.0, "d": 10.3, "g": 3.0, "b": 0.04}, 0.1),
    ("body-source reverse", {"b": -5.2}, {"b": -5.0}, 0.3),
    ("body-drain reverse", {"d": 9.9, "g": 4.0, "s": 4.0, "b": -0.3},
     {"d": 9.7, "g": 4.0, "s": 4.0, "b": -0.3}, 0.3),
    ("body-source forward", {"b": 0.2, "d": 1.0}, {"b": 0.1, "d": 1.0}, 0.1),
    ("body-drain forward", {"b": 0.2, "s": 1.0}, {"b": 0.1, "s": 1.0}, 0.1),
]
CASES_BY_KIND = (
    [("nfet",) + case for case in NFET_CASES]
    + [("pfet", label, pmos(worse), pmos(better), margin) for label, worse, better, margin in NFET_CASES]
    + [
        ("mim", "mim", {"a": 0.0, "c": 4.6}, {"a": 4.4, "c": 0.0}, 0.4),
        ("diode", "diode reverse", {"c": 4.6, "a": 0.0}, {"c": 4.4, "a": 0.0}, 0.4),
        ("diode", "diode forward", {"a": 0.1}, {"a": -0.05}, 0.2),
        ("well", "well reverse", {"c": 10.2, "a": 0.0}, {"c": 10.0, "a": 0.0}, 0.3),
        ("well", "well forward", {"a": 0.1}, {"a": -0.05}, 0.2),
    ]
)


@pytest.mark.parametrize("netlist", ["stress_devices.sp", "stress_devices_swapped.sp"])
@pytest.mark.parametrize("worse", [1, 2])
@pytest.mark.parametrize("kind, label, worse_values, better_values, margin", CASES_BY_KIND,
                         ids=[f"{case[0]}-{case[1].replace(' ', '_')}" for case in CASES_BY_KIND])
def test_known_answer(tmp_path, capsys, netlist, worse, kind, label, worse_values, better_values, margin):
    better = 3 - worse
    write_raw(tmp_path / "case.raw",
              device_waves({(kind, worse): worse_values, (kind, better): better_values}))
    code, out, err, figures = call(capsys, netlist, tmp_path / "case.raw")
    assert code == 0, err
    assert figures["margin_v"] == pytest.approx(margin, abs=1e-6)
    name = label.replace("-", "_").replace(" ", "_")
    assert figures[f"margin_{name}_v"] == pytest.approx(margin, abs=1e-6)
    first = out.splitlines()[0]
    ordinal = ["one", "two"][worse - 1]
    assert f" {label} at 1.0000 ms " in first
    assert f"{kind}_{ordinal} (" in first
    assert figures["rated_devices"] == 10


def test_terminal_voltages_listed(tmp_path, capsys):
    write_raw(tmp_path / "a.raw", device_waves({("nfet", 2): NFET_CASES[1][1]}))
    code, out, err, _ = call(capsys, "stress_devices_swapped.sp", tmp_path / "a.raw")
    assert code == 0, err
    first = out.splitlines()[0]
    assert first.startswith("stress: +0.500 V vgd at 1.0000 ms xhvgm.mnfet_two (nfet_g5v0d10v5__model): ")
    assert first.endswith("d xhvgm.nfet2_d 10.000 V g xhvgm.nfet2_g 0.000 V "
                          "s xhvgm.nfet2_s 2.000 V b xhvgm.nfet2_b 1.000 V")


def test_worst_listing_is_ordered(tmp_path, capsys):
    write_raw(tmp_path / "b.raw", device_waves({("nfet", 1): {"g": 5.0}, ("well", 2): {"a": 0.1}}))
    code, out, _, _ = call(capsys, "stress_devices.sp", tmp_path / "b.raw", "--worst", "3")
    listing = [line for line in out.splitlines() if line.startswith("stress: ")]
    assert code == 0 and len(listing) == 3
    assert "well forward" in listing[0] and "xwell_two" in listing[0]
    assert "vgs" in listing[1] and "xnfet_one" in listing[1]
    assert listing[2].startswith("stress: +1.300 V")


def test_binary_waveforms(tmp_path, capsys):
    write_raw(tmp_path / "c.raw", device_waves({("pfet", 2): pmos({"b": -5.2})}), binary=True)
    code, out, err, figures = call(capsys, "stress_devices.sp", tmp_path / "c.raw")
    assert code == 0, err
    assert figures["margin_v"] == pytest.approx(0.3, abs=1e-6)
    assert "body-source reverse" in out.splitlines()[0]


def test_worst_time_is_found(tmp_path, capsys):
    waves = device_waves({})
    waves["v(xhvgm.nfet2_g)"] = [0.0, 1.0, 5.2]
    write_raw(tmp_path / "d.raw", waves)
    code, out, _, figures = call(capsys, "stress_devices.sp", tmp_path / "d.raw")
    assert figures["margin_v"] == pytest.approx(0.3, abs=1e-6)
    assert " vgs at 2.0000 ms xhvgm.xnfet_two " in out.splitlines()[0]


def test_run_from_zero(tmp_path, capsys):
    # every node at 0 V at the start: each junction sits at zero bias there
    waves = device_waves({})
    for name in waves:
        if name != "time":
            waves[name][0] = 0.0
    write_raw(tmp_path / "e.raw", waves)
    code, out, err, figures = call(capsys, "stress_devices.sp", tmp_path / "e.raw")
    assert code == 0, err
    assert figures["margin_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["margin_vgs_v"] == pytest.approx(5.5, abs=1e-6)
    assert " at 0.0000 ms " in out.splitlines()[0]


# node mapping

def mapping_waves():
    return {"time": [0.0, 2e-3], "v(low)": [3.0, 3.0], "v(high)": [3.5, 3.5],
            "v(xhvgm.xcell.drain)": [3.0, 3.0], "v(xhvgm.xcell.well)": [2.0, 2.0], "v(vpwr)": [4.0, 4.0],
            "v(spare)": [7.0, 7.0]}


def test_ports_and_globals_mapped(tmp_path, capsys):
    # the port common of the cell carries low (3 V); read as a local node or ground it would not
    write_raw(tmp_path / "f.raw", mapping_waves())
    code, out, err, figures = call(capsys, "stress_mapping.sp", tmp_path / "f.raw", "--worst", "14")
    assert code == 0, err
    assert figures["margin_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["margin_vgs_v"] == pytest.approx(5.0, abs=1e-6)
    assert figures["margin_vds_v"] == pytest.approx(9.5, abs=1e-6)
    assert figures["margin_body_source_reverse_v"] == pytest.approx(4.5, abs=1e-6)
    assert figures["margin_well_reverse_v"] == pytest.approx(8.5, abs=1e-6)
    assert "xhvgm.xcell.xn (nfet_g5v0d10v5): d xhvgm.xcell.drain 3.000 V g high 3.500 V s low 3.000 V" in out
    assert "xhvgm.xcell.xp (pfet_g5v0d10v5): d xhvgm.xcell.drain 3.000 V g high 3.500 V s vpwr 4.000 V" in out


def test_global_node_missing_fails(tmp_path, capsys):
    waves = mapping_waves()
    del waves["v(vpwr)"]
    write_raw(tmp_path / "g.raw", waves)
    code, out, err, _ = call(capsys, "stress_mapping.sp", tmp_path / "g.raw")
    assert code != 0 and "margin_v" not in out
    assert "node vpwr is not in the waveforms" in err


def test_includes_followed_and_kit_files_skipped(tmp_path, capsys):
    waves = {"time": [0.0, 2e-3]}
    for index, value in enumerate([1.0, 2.0, 0.0, -1.0]):
        waves[f"v(xhvgm.n{index + 1})"] = [value, value]
    write_raw(tmp_path / "h.raw", waves)
    code, out, err, figures = call(capsys, "stress_include.sp", tmp_path / "h.raw")
    assert code == 0, err
    assert figures["margin_v"] == pytest.approx(1.3, abs=1e-6)
    assert figures["rated_devices"] == 1


def test_raw_named_by_the_deck(tmp_path):
    # the waveforms default to the file that the deck writes, beside the deck
    for name in ("stress_include.sp", "stress_cells.spice"):
        shutil.copy(os.path.join(CASES, name), tmp_path / name)
    waves = {"time": [0.0, 2e-3]}
    for index, value in enumerate([1.0, 2.0, 0.0, -1.0]):
        waves[f"xhvgm.n{index + 1}"] = [value, value]
    write_raw(tmp_path / "stress_include.raw", waves, binary=True)
    result = subprocess.run([sys.executable, SCRIPT, "--netlist", str(tmp_path / "stress_include.sp")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["margin_v"] == pytest.approx(1.3, abs=1e-6)


def test_signoff_run_folder(tmp_path):
    # signoff runs the script with no options in the run folder
    shutil.copy(os.path.join(CASES, "stress_include.sp"), tmp_path / "run.sp")
    shutil.copy(os.path.join(CASES, "stress_cells.spice"), tmp_path / "stress_cells.spice")
    waves = {"time": [0.0, 2e-3]}
    for index, value in enumerate([1.0, 2.0, 0.0, -1.0]):
        waves[f"v(xhvgm.n{index + 1})"] = [value, value]
    write_raw(tmp_path / "stress_include.raw", waves, binary=True)
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["margin_v"] == pytest.approx(1.3, abs=1e-6)


def test_bench_parts_are_not_rated(tmp_path, capsys):
    waves = {"time": [0.0, 2e-3], "v(select)": [0.0, 0.0], "v(xlogic.n2)": [0.0, 0.0], "v(vddl)": [0.0, 0.0]}
    for index, value in enumerate([1.0, 2.0, 0.0, -1.0]):
        waves[f"v(xhvgm.n{index + 1})"] = [value, value]
    write_raw(tmp_path / "i.raw", waves)
    code, out, err, figures = call(capsys, "stress_bench.sp", tmp_path / "i.raw")
    assert code == 0, err
    # the bench's own kit device is rated too: its body and source sit at 0 V
    assert figures["rated_devices"] == 2
    assert figures["margin_v"] == pytest.approx(0.3, abs=1e-6)


# an extracted core, flat, with its wells at the level above

def extracted_waves(well_b=3.3):
    levels = {"select_a": 3.3, "select_b": 3.3, "vdd": 3.3, "xhvgm.tap": 6.6,
              "electrode_a": 6.6, "electrode_b": 6.6, "xhvgm.well_a": 3.3, "xhvgm.well_b": 3.3,
              "xhvgm.xpair_a.xpositive_node2": 0.0, "xhvgm.xpair_b.xpositive_node2": 0.0,
              "xhvgm.xpair_a.xpositive_xup3b_pullb": 9.9, "xhvgm.xpair_b.xpositive_xup3b_pullb": 9.9}
    waves = {"time": [0.0, 1e-3, 2e-3]}
    for name, value in levels.items():
        waves[f"v({name})"] = [value] * 3
    waves["v(xhvgm.well_b)"][1] = well_b
    return waves


def test_extracted_core(tmp_path, capsys):
    # pair b's well drops 0.5 V below the source of its pfet at 1 ms
    write_raw(tmp_path / "e.raw", extracted_waves(well_b=2.8))
    code, out, err, figures = call(capsys, "stress_extracted.sp", tmp_path / "e.raw", "--extracted", "core")
    assert code == 0, err
    assert figures["margin_v"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["margin_mim_v"] == pytest.approx(5.0, abs=1e-6)
    assert figures["margin_well_reverse_v"] == pytest.approx(7.2, abs=1e-6)
    # x0, x1, the MIM x2 and x5 of each pair and both well junctions; resistors carry no rating
    assert figures["rated_devices"] == 10
    assert out.splitlines()[0] == (
        "stress: -0.200 V body-source forward at 1.0000 ms xhvgm.xpair_b.x0 (pfet_g5v0d10v5): "
        "d xhvgm.xpair_b.xpositive_node2 0.000 V g select_b 3.300 V s vdd 3.300 V b xhvgm.well_b 2.800 V")


def test_extracted_source_by_potential(tmp_path, capsys):
    # x5 lists its 9.9 V diffusion as its source; it is the drain, and vdd the source
    write_raw(tmp_path / "s.raw", extracted_waves())
    code, out, err, figures = call(capsys, "stress_extracted.sp", tmp_path / "s.raw", "--extracted", "core")
    assert code == 0, err
    assert figures["margin_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["margin_body_drain_reverse_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["margin_body_source_reverse_v"] == pytest.approx(2.2, abs=1e-6)
    assert figures["margin_vgd_v"] == pytest.approx(3.9, abs=1e-6)
    assert (" body-drain reverse at 0.0000 ms xhvgm.xpair_a.x5 (nfet_g5v0d10v5): "
            "d xhvgm.xpair_a.xpositive_xup3b_pullb 9.900 V g select_a 3.300 V s vdd 3.300 V b 0 0.000 V") in out

    # read in netlist order, the same device is far over its body-source rating
    code, out, err, figures = call(capsys, "stress_extracted.sp", tmp_path / "s.raw")
    assert code == 0, err
    assert figures["margin_v"] == pytest.approx(-4.4, abs=1e-6)
    assert " body-source reverse at 0.0000 ms xhvgm.xpair_" in out.splitlines()[0]


@pytest.mark.parametrize("good, bad, message", [
    ("Cw1 tap vss 2.24412e-15", "Cw1 tap vss 2.24412x-15", "xhvgm.xpair_a.cw1: primitive 'c' element"),
    ("Cw0 select xpositive_node2 1.2062e-16", "Cw0 select xpositive_node2 well 1.2062e-16",
     "xhvgm.xpair_a.cw0: primitive 'c' element"),
    ("X1 vss select xpositive_node2 vss", "X1 vss select xpositive_node2",
     "xhvgm.xpair_a.x1: 3 terminals for sky130_fd_pr__nfet_g5v0d10v5"),
    ("sky130_fd_pr__res_high_po_0p35 l=53\nX4", "sky130_fd_pr__res_high_po_0p3 l=53\nX4",
     "no rating known for sky130_fd_pr__res_high_po_0p3 "),
    (".ends core", "", "subcircuit core has no .ends"),
])
def test_garbled_extraction_fails(tmp_path, good, bad, message):
    shutil.copy(os.path.join(CASES, "stress_extracted.sp"), tmp_path / "run.sp")
    with open(os.path.join(CASES, "stress_extracted_cells.spice")) as handle:
        text = handle.read()
    assert good in text
    (tmp_path / "stress_extracted_cells.spice").write_text(text.replace(good, bad, 1))
    write_raw(tmp_path / "f.raw", extracted_waves())
    result = subprocess.run([sys.executable, SCRIPT, "--netlist", str(tmp_path / "run.sp"),
                             "--raw", str(tmp_path / "f.raw")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "margin_v" not in figures_of(result.stdout)
    assert message in result.stderr


# what cannot be rated

def quiet_waves():
    waves = {"time": [0.0, 1e-3, 2e-3]}
    for index, value in enumerate([1.0, 2.0, 0.0, -1.0]):
        waves[f"v(xhvgm.n{index + 1})"] = [value] * 3
    return waves


@pytest.mark.parametrize("netlist, message", [
    ("stress_count_x.sp", "3 terminals for sky130_fd_pr__nfet_g5v0d10v5, which has 4"),
    ("stress_count_m.sp", "5 terminals for sky130_fd_pr__nfet_g5v0d10v5__model, which has 4"),
    ("stress_count_c.sp", "3 terminals for sky130_fd_pr__cap_mim_m3_1, which has 2"),
    ("stress_count_d.sp", "1 terminals for sky130_fd_pr__diode_pw2nd_11v0__no_rs, which has 2"),
    ("stress_count_cell.sp", "xhvgm.xbad: 2 nodes for pair with 3 ports"),
    ("stress_primitive_d.sp", "xhvgm.dbad: primitive 'd' element"),
    ("stress_primitive_m.sp", "xhvgm.mbad: primitive 'm' element"),
    ("stress_primitive_r.sp", "xhvgm.rbad: primitive 'r' element"),
    ("stress_source.sp", "xhvgm.vbad: an element of kind 'v'"),
    ("stress_controlled.sp", "xhvgm.bbad: an element of kind 'b'"),
    ("stress_xspice.sp", "xhvgm.abad: an element of kind 'a'"),
    ("stress_unknown_model.sp", "no rating known for sky130_fd_pr__nokit"),
    ("stress_unknown_cell.sp", "no subcircuit or kit device named missing_cell"),
    ("stress_ground_port.sp", "xhvgm.xcell: port gnd of cell is a ground name"),
    ("stress_no_tran.sp", "no transient analysis"),
    ("stress_no_macro.sp", "no instance of hvgm"),
    ("stress_missing_include.sp", "stress_no_such_cells.spice"),
    ("no_such_netlist.sp", "cannot read netlist"),
])
def test_netlist_faults_fail(tmp_path, netlist, message):
    write_raw(tmp_path / "j.raw", quiet_waves())
    result, figures = run(netlist, tmp_path / "j.raw")
    assert result.returncode != 0
    assert "margin_v" not in figures
    assert message in result.stderr


def test_quiet_case_passes(tmp_path):
    # the same waveforms pass on a netlist with no fault, so the faults above are what fails
    write_raw(tmp_path / "k.raw", quiet_waves())
    result, figures = run("stress_include.sp", tmp_path / "k.raw")
    assert result.returncode == 0, result.stderr
    assert figures["margin_v"] == pytest.approx(1.3, abs=1e-6)


def test_missing_node_fails(tmp_path):
    waves = device_waves({})
    del waves["v(xhvgm.well2_c)"]
    write_raw(tmp_path / "l.raw", waves)
    result, figures = run("stress_devices_swapped.sp", tmp_path / "l.raw")
    assert result.returncode != 0 and "margin_v" not in figures
    assert "xhvgm.dwell_two: node xhvgm.well2_c is not in the waveforms" in result.stderr


def test_short_waveforms_fail(tmp_path):
    waves = device_waves({})
    waves["time"] = [0.0, 1e-3, 1.99e-3]
    write_raw(tmp_path / "m.raw", waves, binary=True)
    result, figures = run("stress_devices.sp", tmp_path / "m.raw")
    assert result.returncode != 0 and "margin_v" not in figures
    assert "short of the 2 ms stop time" in result.stderr


def test_missing_waveforms_fail(tmp_path):
    result, figures = run("stress_devices.sp", tmp_path / "none.raw")
    assert result.returncode != 0 and "margin_v" not in figures
    assert "cannot read waveforms" in result.stderr


def test_deck_without_write_needs_raw(tmp_path):
    result, figures = run("stress_devices.sp", None)
    assert result.returncode != 0 and "margin_v" not in figures
    assert "--raw" in result.stderr


@pytest.mark.parametrize("fault", ["value", "index", "count", "cut", "nan", "plot"])
def test_garbled_waveforms_fail(tmp_path, fault):
    waves = device_waves({})
    if fault == "nan":
        waves["v(xhvgm.mim1_a)"][1] = math.nan
    binary = fault in ("cut", "nan")
    write_raw(tmp_path / "n.raw", waves, binary=binary)
    data = (tmp_path / "n.raw").read_bytes()
    if fault == "value":
        data = data.replace(b"-1.000000000000e+00", b"-1.0000x0000000e+00", 1)
    elif fault == "index":
        data = data.replace(b"\n 1\t", b"\n 7\t", 1)
    elif fault == "count":
        data = data.replace(b"No. Variables:", b"No. Varables:", 1)
    elif fault == "cut":
        data = data[:-20]
    elif fault == "plot":
        data = data.replace(b"Transient Analysis", b"Operating Point", 1)
    (tmp_path / "n.raw").write_bytes(data)
    result, figures = run("stress_devices.sp", tmp_path / "n.raw")
    assert result.returncode != 0, fault
    assert "margin_v" not in figures


def test_unbalanced_quote_fails():
    with pytest.raises(stress.StressError):
        stress.tokenize("xm1 a b c d model w='1")


def test_spice_numbers():
    assert stress.spice_number("45m") == pytest.approx(45e-3)
    assert stress.spice_number("2meg") == pytest.approx(2e6)
    assert stress.spice_number("1.5us") == pytest.approx(1.5e-6)
    assert stress.spice_number("3") == pytest.approx(3.0)
    assert stress.spice_number("{tstop}") is None


# first exceeded rating after an instant (the clock-stop measurement)

def stop_waves(first, second):
    """Device one exceeds vgs at first ms, device two at second ms (None: never)."""
    waves = device_waves({})
    waves["time"] = [0.0, 1e-3, 2e-3, 2.5e-3]
    for number, at in ((1, first), (2, second)):
        waves[f"v(xhvgm.nfet{number}_g)"] = [
            5.6 if at is not None and time >= at * 1e-3 else 0.0 for time in waves["time"]]
        for name in list(waves):
            if name.startswith(f"v(xhvgm.") and len(waves[name]) == 3:
                waves[name] = waves[name] + [waves[name][-1]]
    return waves


@pytest.mark.parametrize("first, second", [(1.0, 2.5), (2.5, 1.0)])
def test_first_violation_after(tmp_path, capsys, first, second):
    write_raw(tmp_path / "f.raw", stop_waves(first, second))
    code, out, err, figures = call(capsys, "stress_devices.sp", tmp_path / "f.raw", "--after", "0.5m")
    assert code == 0, err
    assert figures["first_new_violation_after_ms"] == pytest.approx(0.5, abs=1e-9)
    assert figures["margin_v"] == pytest.approx(-0.1, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.0, 2.5), (2.5, 1.0)])
def test_violation_before_the_instant_is_not_counted(tmp_path, capsys, first, second):
    waves = stop_waves(first, second)
    for number in (1, 2):
        gate = waves[f"v(xhvgm.nfet{number}_g)"]
        waves[f"v(xhvgm.nfet{number}_g)"] = [5.6 if index == 1 and value else (
            0.0 if index == 2 else value) for index, value in enumerate(gate)]
    write_raw(tmp_path / "g.raw", waves)
    code, out, err, figures = call(capsys, "stress_devices.sp", tmp_path / "g.raw", "--after", "1.5m")
    assert code == 0, err
    assert figures["first_new_violation_after_ms"] == pytest.approx(1.0, abs=1e-9)


def test_no_violation_after(tmp_path, capsys):
    write_raw(tmp_path / "h.raw", stop_waves(None, None))
    code, out, err, figures = call(capsys, "stress_devices.sp", tmp_path / "h.raw", "--after", "1m")
    assert code == 0, err
    assert figures["no_new_violation_for_ms"] == pytest.approx(1.5, abs=1e-9)
    assert "first_new_violation_after_ms" not in figures


@pytest.mark.parametrize("after", ["soon", "3m", "-1m"])
def test_bad_instant_fails(tmp_path, after):
    write_raw(tmp_path / "i.raw", stop_waves(1.0, None))
    result, figures = run("stress_devices.sp", tmp_path / "i.raw", "--after", after)
    assert result.returncode == 2
    assert "margin_v" not in figures


def test_device_over_before_the_instant_is_left_out(tmp_path, capsys):
    # device one is over its rating before and after the instant, device two never
    waves = stop_waves(1.0, None)
    write_raw(tmp_path / "j.raw", waves)
    code, out, err, figures = call(capsys, "stress_devices.sp", tmp_path / "j.raw", "--after", "1.5m")
    assert code == 0, err
    assert figures["no_new_violation_for_ms"] == pytest.approx(1.0, abs=1e-9)
    assert figures["margin_v"] == pytest.approx(-0.1, abs=1e-6)


# a rating counted as held only from a later instant, past a settling start

def settling_waves(early, late):
    """Device `early` is over vgs at 1 ms and again from 3 ms, device `late` from 4 ms."""
    waves = device_waves({})
    waves["time"] = [0.0, 1e-3, 2e-3, 3e-3, 4e-3]
    for name in list(waves):
        if name != "time":
            waves[name] = waves[name] + [waves[name][-1]] * 2
    waves[f"v(xhvgm.nfet{early}_g)"] = [0.0, 5.6, 0.0, 5.6, 5.6]
    waves[f"v(xhvgm.nfet{late}_g)"] = [0.0, 0.0, 0.0, 0.0, 5.6]
    return waves


NAMES = {1: "xhvgm.xnfet_one", 2: "xhvgm.xnfet_two"}


@pytest.mark.parametrize("early, late", [(1, 2), (2, 1)])
def test_rating_held_from_an_instant(tmp_path, capsys, early, late):
    write_raw(tmp_path / "k.raw", settling_waves(early, late))

    code, out, err, figures = call(capsys, "stress_devices.sp", tmp_path / "k.raw", "--after", "1.5m")
    assert code == 0, err
    assert figures["first_new_violation_after_ms"] == pytest.approx(2.5, abs=1e-9)
    assert f"first new violation at 4.0000 ms, vgs, {NAMES[late]}" in out

    code, out, err, figures = call(capsys, "stress_devices.sp", tmp_path / "k.raw",
                                   "--after", "1.5m", "--held-from", "1.5m")
    assert code == 0, err
    assert figures["first_new_violation_after_ms"] == pytest.approx(1.5, abs=1e-9)
    assert f"first new violation at 3.0000 ms, vgs, {NAMES[early]}" in out


@pytest.mark.parametrize("arguments", [
    ["--after", "1m", "--held-from", "2m"],
    ["--held-from", "1m"],
    ["--after", "1m", "--held-from", "soon"],
])
def test_bad_held_instant_fails(tmp_path, arguments):
    write_raw(tmp_path / "l.raw", settling_waves(1, 2))
    result, figures = run("stress_devices.sp", tmp_path / "l.raw", *arguments)
    assert result.returncode == 2
    assert "margin_v" not in figures


# the save list that a deck asks of the script before its run

def saves(netlist, *options):
    result, _ = run(netlist, None, "--saves", *options)
    return result, result.stdout.split()


def test_saves_known_answer():
    # the bench's own kit device is rated, so its nodes are saved; ground is not
    result, listed = saves("stress_bench.sp")
    assert result.returncode == 0, result.stderr
    assert listed == ["v(select)", "v(vddl)", "v(xhvgm.n1)", "v(xhvgm.n2)", "v(xhvgm.n3)",
                      "v(xhvgm.n4)", "v(xlogic.n2)"]
    # ports take the node they are given, a global keeps its name, a node on no device is left out
    result, listed = saves("stress_mapping.sp")
    assert result.returncode == 0, result.stderr
    assert listed == ["v(high)", "v(low)", "v(vpwr)", "v(xhvgm.xcell.drain)", "v(xhvgm.xcell.well)"]


def test_saves_leave_out_unrated_devices():
    # the resistor carries no rating, so vdd and vss, on it alone, are not saved
    result, listed = saves("stress_devices.sp")
    assert result.returncode == 0, result.stderr
    assert len(listed) == 28
    assert "v(xhvgm.nfet1_d)" in listed
    assert not {"v(xhvgm.vdd)", "v(xhvgm.vss)", "v(vdd)", "v(vss)"} & set(listed)


@pytest.mark.parametrize("netlist", ["stress_devices.sp", "stress_devices_swapped.sp"])
def test_saves_are_what_the_ratings_read(tmp_path, capsys, netlist):
    result, listed = saves(netlist)
    assert result.returncode == 0, result.stderr
    waves = device_waves({("nfet", 2): {"g": 5.0}})
    kept = {name: values for name, values in waves.items() if name == "time" or name in listed}
    assert len(kept) == len(listed) + 1
    write_raw(tmp_path / "s.raw", kept)
    code, out, err, figures = call(capsys, netlist, tmp_path / "s.raw")
    assert code == 0, err
    assert figures["margin_v"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("netlist, message", [
    ("stress_no_macro.sp", "no instance of hvgm"),
    ("stress_unknown_model.sp", "no rating known for sky130_fd_pr__nokit"),
    ("stress_count_x.sp", "3 terminals for sky130_fd_pr__nfet_g5v0d10v5"),
    ("no_such_netlist.sp", "cannot read netlist"),
])
def test_saves_netlist_faults_fail(netlist, message):
    # an empty list would leave the deck to save nothing the ratings need
    result, listed = saves(netlist)
    assert result.returncode != 0 and listed == []
    assert message in result.stderr


@pytest.mark.parametrize("options", [["--raw", "x.raw"], ["--after", "1m"]])
def test_saves_take_no_waveform_options(options):
    result, listed = saves("stress_devices.sp", *options)
    assert result.returncode != 0 and listed == []


ROOT = os.path.join(HERE, "..")
KIT_MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "ngspice",
                          "sky130.lib.spice")


def deck_save_lines(deck):
    """The lines of a rated bench deck that set the script's path and ask for its list."""
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        lines = handle.read().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("setcs rating_script"))
    return lines[start:start + 2]


RATED_DECKS = ["stress.sp", "stress_reset.sp", "wake.sp"]


def test_rated_decks_ask_alike():
    # the run below stands for each rated deck, so they must ask for the list in the same words
    asked = [deck_save_lines(deck) for deck in RATED_DECKS]
    assert all(lines[0] == asked[0][0] for lines in asked)
    assert all(lines[1].rsplit("`", 1)[0] == asked[0][1].rsplit("`", 1)[0] for lines in asked)


def test_deck_saves_from_a_mixed_case_root(tmp_path):
    # ngspice lowers the case of control lines, so a root with capitals must still be found
    root = tmp_path / "MixedCase"
    (root / "scripts").mkdir(parents=True)
    shutil.copy(SCRIPT, root / "scripts" / "stress.py")
    setcs, save = [line.replace("$ROOT", str(root)) for line in deck_save_lines(RATED_DECKS[0])]
    save = save.split("`")
    save = "`".join(save[:2]) + "`"
    (root / "run.sp").write_text("\n".join([
        "a rated deck's save list",
        f".lib {KIT_MODELS} tt",
        ".subckt hvgm a y vdd",
        "xn y a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5",
        "xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5",
        ".ends",
        "xhvgm in out vdd hvgm",
        "vdd vdd 0 3.3",
        "vin in 0 pulse(0 3.3 1n 1n 1n 5n 10n)",
        ".tran 0.1n 20n",
        ".control", setcs, save, "run", "write run.raw", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=root, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    variables, _ = stress.read_raw(str(root / "run.raw"))
    assert [name for name, _ in variables] == ["time", "v(in)", "v(out)", "v(vdd)"]
    result = subprocess.run([sys.executable, SCRIPT, "--netlist", str(root / "run.sp")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["rated_devices"] == 2
