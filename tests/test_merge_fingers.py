# ==============================================================================
# test_merge_fingers.py          Parallel fingers of an extracted leaf
# ==============================================================================

import pytest

import merge_fingers
from conftest import assert_fails, run_script
from waveform import MeasurementError

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def device(name, drain, gate, source, bulk, model=NFET, w=8, l=1, ad=1.0, as_=2.0, pd=3.0, ps=4.0):
    return f"{name} {drain} {gate} {source} {bulk} {model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l}"


def fields(line):
    words = line.split()
    return words[:6], dict(word.split("=") for word in words[6:])


def test_swapped_fingers_merge_with_their_sums_kept():
    lines = [".subckt cell a b g vss",
             device("X0", "a", "g", "b", "vss", ad=1.0, as_=2.0, pd=3.0, ps=4.0),
             device("X1", "b", "g", "a", "vss", ad=3.0, as_=2.0, pd=5.0, ps=4.0),
             "C0 a vss 1.5f",
             ".ends"]
    merged = merge_fingers.merge(lines)
    assert merged[0] == ".subckt cell a b g vss" and merged[-2:] == ["C0 a vss 1.5f", ".ends"]
    assert len(merged) == 4
    nets, values = fields(merged[1])
    assert nets == ["X0", "a", "g", "b", "vss", NFET]
    assert values["m"] == "2" and values["w"] == "8" and values["l"] == "1"
    assert 2 * float(values["ad"]) == pytest.approx(4.0) and 2 * float(values["pd"]) == pytest.approx(8.0)


def test_devices_that_differ_stay_apart_in_both_orders():
    base = device("X0", "a", "g", "b", "vss")
    others = [device("X1", "a", "h", "b", "vss"),              # another gate
              device("X2", "a", "g", "c", "vss"),              # another source
              device("X3", "a", "g", "b", "vss", w=4),         # another width
              device("X4", "a", "g", "b", "vss", l=0.5),       # another length
              device("X5", "a", "g", "b", "vdd", model=PFET)]  # another model and bulk
    for lines in ([base, *others], [*reversed(others), base]):
        merged = merge_fingers.merge(lines)
        assert len(merged) == 6
        assert all("m=" not in line for line in merged)


def test_three_fingers_and_one_apart():
    lines = [device(f"X{index}", "d", "g", "s", "vss") for index in range(3)]
    lines.insert(1, device("X9", "d", "g2", "s", "vss"))
    merged = merge_fingers.merge(lines)
    assert [line.split()[0] for line in merged] == ["X0", "X9"]
    assert fields(merged[0])[1]["m"] == "3" and "m=" not in merged[1]


def test_garbled_device_lines_fail():
    with pytest.raises(MeasurementError, match="unparsed parameter"):
        merge_fingers.merge([device("X0", "a", "g", "b", "vss") + " junk"])
    with pytest.raises(MeasurementError, match="no w or l"):
        merge_fingers.merge([f"X0 a g b vss {NFET} ad=1 l=1"])
    with pytest.raises(MeasurementError, match="already a multiple"):
        merge_fingers.merge([device("X0", "a", "g", "b", "vss") + " m=2"])
    with pytest.raises(MeasurementError, match="non-numeric"):
        merge_fingers.merge([device("X0", "a", "g", "b", "vss", ad="1u")])


def test_command_fails_on_missing_or_empty_input(tmp_path):
    assert_fails(run_script("merge_fingers.py", tmp_path / "none.spice", tmp_path / "out.spice"),
                 "none.spice", "file not found")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell a\n.ends\n")
    assert_fails(run_script("merge_fingers.py", empty, tmp_path / "out.spice"), "no kit transistor")
    continued = tmp_path / "continued.spice"
    continued.write_text(f"X0 a g b vss {NFET}\n+ w=1 l=1\n")
    assert_fails(run_script("merge_fingers.py", continued, tmp_path / "out.spice"), "continuation")
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text("\n".join([device("X0", "a", "g", "b", "vss"), device("X1", "b", "g", "a", "vss"), ""]))
    result = run_script("merge_fingers.py", source, tmp_path / "out.spice")
    assert result.returncode == 0, result.stderr
    assert "2 fingers as 1 devices" in result.stdout
    assert (tmp_path / "out.spice").read_text().count("m=2") == 1
