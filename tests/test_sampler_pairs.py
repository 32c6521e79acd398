import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sampler_pairs  # noqa: E402
from sampler_pairs import BadRun  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "sampler_pairs"


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = [
        "Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack("<" + "d" * len(names), *(vectors[name][row] for name in names))
                    for row in range(points))
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def waveforms(**changes):
    time = np.linspace(0, 10e-9, 11)
    flat = np.zeros_like(time)
    vectors = {
        "time": time,
        "vdda": flat + 1.2,
        "in": flat + 0.3,
        "out": flat + 0.3,
        "clk": flat + 1.2,
        "v(xcell.inner)": flat + 1.2,
        "xcell.well": flat,
        "xside.inner": flat + 1.2,
        "xside.well": flat,
    }
    for name, value in changes.items():
        vectors[name] = value
    return vectors


def run(tmp_path, vectors, selections=("xcell", "xside")):
    raw = tmp_path / "run.raw"
    write_raw(raw, vectors)
    return sampler_pairs.collect((CASE / "run.sp").read_text(), (CASE / "cells.spice").read_text(),
                                 sampler_pairs.read_raw(raw), list(selections))


def test_known_span_is_found_with_its_device_and_time(tmp_path):
    inner = np.full(11, 1.2)
    inner[4] = -0.6
    pairs, _ = run(tmp_path, waveforms(**{"v(xcell.inner)": inner}))
    value, index, name, pair, net_a, net_b = pairs[0]
    assert value == pytest.approx(1.8)
    assert (name, index) == ("xcell.xkeep", 4)
    assert pair in ("drain-gate", "drain-source", "drain-bulk")


def test_without_a_peak_the_supply_is_the_largest_span(tmp_path):
    pairs, _ = run(tmp_path, waveforms())
    assert pairs[0][0] == pytest.approx(1.2)


def test_drain_to_bulk_counts(tmp_path):
    out = np.full(11, 0.3)
    out[7] = 2.5
    pairs, _ = run(tmp_path, waveforms(out=out))
    value, index, name, pair, net_a, net_b = pairs[0]
    assert value == pytest.approx(2.5)
    assert (name, pair, index, net_a, net_b) == ("xcell.xswitch", "drain-bulk", 7, "out", "0")


def test_capacitor_counts(tmp_path):
    inner = np.full(11, 1.2)
    inner[6] = 3.0
    pairs, _ = run(tmp_path, waveforms(**{"v(xcell.inner)": inner}))
    value, index, name, pair, _, _ = pairs[0]
    assert value == pytest.approx(2.7)
    assert (name, pair, index) == ("xcell.xhold", "plus-minus", 6)


def test_worst_is_picked_in_either_order(tmp_path):
    first, second = np.full(11, 1.2), np.full(11, 1.2)
    first[2], second[8] = 2.8, 3.1
    pairs, _ = run(tmp_path, waveforms(**{"v(xcell.inner)": first, "xside.inner": second}))
    assert pairs[0][2] == "xside.xhold" and pairs[0][0] == pytest.approx(2.8)
    pairs, _ = run(tmp_path, waveforms(**{"v(xcell.inner)": second, "xside.inner": first}))
    assert pairs[0][2] == "xcell.xhold" and pairs[0][0] == pytest.approx(2.8)


def test_wire_loads_are_left_out_and_wells_are_junctions(tmp_path):
    well = np.zeros(11)
    well[3] = -0.5
    pairs, junctions = run(tmp_path, waveforms(**{"xcell.well": well}))
    assert not any(name.endswith("xwire") or name.endswith("xwell") for _, _, name, *_ in pairs)
    assert junctions[0][2] == "xcell.xwell" and junctions[0][0] == pytest.approx(1.7)
    assert any(name == "xcell.xkeep" and pair == "substrate-nwell" and value == pytest.approx(1.2)
               for value, _, name, pair, *_ in junctions)


def test_port_filter_keeps_only_pairs_on_those_ports(tmp_path):
    clock = np.full(11, 1.2)
    clock[5] = 1.6
    pairs, _ = run(tmp_path, waveforms(clk=clock), selections=("xcell:OUT",))
    assert {name for _, _, name, *_ in pairs} == {"xcell.xswitch", "xcell.xhold"}
    assert all("out" in (net_a, net_b) for *_, net_a, net_b in pairs)
    assert pairs[0][0] == pytest.approx(1.3) and pairs[0][3] == "drain-gate"


def test_missing_net_fails(tmp_path):
    vectors = waveforms()
    del vectors["xside.inner"]
    with pytest.raises(BadRun, match="xside.inner"):
        run(tmp_path, vectors)


def test_unknown_instance_fails(tmp_path):
    with pytest.raises(BadRun):
        run(tmp_path, waveforms(), selections=("xnone",))


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "run.raw"
    write_raw(raw, waveforms())
    raw.write_bytes(raw.read_bytes()[:-40])
    with pytest.raises(BadRun, match="cut short"):
        sampler_pairs.read_raw(raw)
    raw.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(BadRun):
        sampler_pairs.read_raw(raw)


def test_unknown_device_fails(tmp_path):
    cells = (CASE / "cells.spice").read_text().replace("cap_cmim w=2u l=2u\nxwire", "mystery_cap w=2u\nxwire")
    raw = tmp_path / "run.raw"
    write_raw(raw, waveforms())
    with pytest.raises(BadRun, match="unknown device"):
        sampler_pairs.collect((CASE / "run.sp").read_text(), cells, sampler_pairs.read_raw(raw), ["xcell"])
