# ----------------------------------------------------------------------------
# test_merge_extracted.py    known answers for the finger merge
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "merge_extracted.py")
CASES = os.path.join(ROOT, "tests", "cases")
LAYOUT = os.path.join(CASES, "merge_layout.spice")
SCHEMATIC = os.path.join(CASES, "merge_schematic.spice")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_extracted  # noqa: E402

number = merge_extracted.number


def run(layout, schematic, output, form="m"):
    return subprocess.run([sys.executable, SCRIPT, "cell", str(layout), str(schematic), str(output),
                           "--form", form], capture_output=True, text=True)


def devices(path):
    """Instances and elements of the merged file by name: nets, model and parameters."""
    found = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith(("*", ".")):
                continue
            nets = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            found[words[0]] = (nets, parameters)
    return found


def merge_case(directory, form):
    output = directory / f"cell_{form}.spice"
    result = run(LAYOUT, SCHEMATIC, output, form)
    assert result.returncode == 0, result.stderr
    return devices(output)


@pytest.fixture(scope="module")
def merged(tmp_path_factory):
    return merge_case(tmp_path_factory.mktemp("merge"), "m")


@pytest.fixture(scope="module")
def merged_ng(tmp_path_factory):
    return merge_case(tmp_path_factory.mktemp("merge"), "ng")


# ============================================================================
# Merging
# ============================================================================

def test_three_fingers_make_one_instance_with_m(merged):
    nets, parameters = merged["Xsw"]
    assert nets[:4] == ["a", "g", "b", "vss"]
    assert number(parameters["w"]) == pytest.approx(2e-6)
    assert parameters["m"] == "3"
    assert parameters["ng"] == "1"
    assert parameters["l"] == "0.5u"
    assert parameters["pre_layout"] == "0"


def test_three_fingers_make_one_device_with_ng(merged_ng):
    nets, parameters = merged_ng["Xsw"]
    assert nets[:4] == ["a", "g", "b", "vss"]
    assert number(parameters["w"]) == pytest.approx(6e-6)
    assert parameters["ng"] == "3"
    assert "m" not in parameters


# X1 has its drain on b, so its 0.38p drain area belongs to the source side
# of the merged device, which has its drain on a
TOTALS = {"ad": (0.38 + 0.68 + 0.38) * 1e-12, "as": (0.68 + 0.38 + 0.38) * 1e-12,
          "pd": (2.38 + 4.68 + 2.38) * 1e-6, "ps": (4.68 + 2.38 + 2.38) * 1e-6}


@pytest.mark.parametrize("key", sorted(TOTALS))
def test_turned_finger_adds_to_its_own_nets(merged, merged_ng, key):
    assert number(merged_ng["Xsw"][1][key]) == pytest.approx(TOTALS[key])
    assert number(merged["Xsw"][1][key]) * 3 == pytest.approx(TOTALS[key])


def test_unequal_fingers(tmp_path):
    layout = tmp_path / "layout.spice"
    layout.write_text(".subckt cell vdd vss a b c g q\n"
                      "X0 a g b vss sg13_lv_nmos ad=0.68p as=0.68p w=2u l=0.5u\n"
                      "X1 b g a vss sg13_lv_nmos ad=0.34p as=0.34p w=1u l=0.5u\n"
                      ".ends cell\n")
    assert run(layout, SCHEMATIC, tmp_path / "m.spice", "m").returncode == 0
    assert run(layout, SCHEMATIC, tmp_path / "ng.spice", "ng").returncode == 0

    # m keeps each finger width, so the two stay apart
    found = devices(tmp_path / "m.spice")
    assert sorted(number(parameters["w"]) for _, parameters in found.values()) == \
        pytest.approx([1e-6, 2e-6])

    found = devices(tmp_path / "ng.spice")
    assert len(found) == 1
    (_, parameters), = found.values()
    assert number(parameters["w"]) == pytest.approx(3e-6)
    assert parameters["ng"] == "2"


def test_other_length_is_not_merged(merged_ng):
    _, parameters = merged_ng["Xlong"]
    assert number(parameters["w"]) == pytest.approx(1e-6)
    assert number(parameters["l"]) == pytest.approx(1e-6)
    assert parameters["ng"] == "1"


def test_other_net_is_not_merged(merged_ng):
    nets, parameters = merged_ng["Xside"]
    assert nets[:4] == ["a", "g", "c", "vss"]
    assert number(parameters["w"]) == pytest.approx(1e-6)


@pytest.mark.parametrize("form", ["m", "ng"])
def test_transistor_count(tmp_path, form):
    found = merge_case(tmp_path, form)
    transistors = [name for name, (nets, _) in found.items() if nets[-1].startswith("sg13_")]
    assert sorted(transistors) == ["X5", "Xlong", "Xside", "Xsw"]


def test_shorted_dummy_dropped(merged):
    assert "X6" not in merged


def test_passives_kept(merged):
    assert merged["X7"] == (["a", "b", "cap_cmim"], {"l": "5u", "w": "5u"})
    assert merged["R0"][0] == ["c", "0", "1e15"]


def test_parallel_wire_capacitors_summed(merged):
    assert number(merged["Cw0"][0][2]) == pytest.approx(3e-16)
    assert "Cw1" not in merged
    assert number(merged["Cw2"][0][2]) == pytest.approx(5e-17)


# ============================================================================
# Names from the schematic
# ============================================================================

def test_name_taken_with_source_and_drain_either_way(merged):
    # Xlong is written b g a in the schematic
    assert merged["Xlong"][0][:4] == ["a", "g", "b", "vss"]


def test_two_schematic_devices_fit_so_no_name(merged):
    assert "X5" in merged
    assert "Xup1" not in merged and "Xup2" not in merged


def test_name_matched_on_total_width(merged_ng):
    assert "Xsw" in merged_ng


def test_width_two_percent_off_takes_no_name(tmp_path):
    schematic = tmp_path / "schematic.spice"
    with open(SCHEMATIC) as handle:
        schematic.write_text(handle.read().replace("w=1.005u", "w=1.02u"))
    output = tmp_path / "cell.spice"
    result = run(LAYOUT, schematic, output)
    assert result.returncode == 0, result.stderr
    found = devices(output)
    assert "Xside" not in found
    assert found["X4"][0][:4] == ["a", "g", "c", "vss"]


# ============================================================================
# Bad input
# ============================================================================

def test_missing_input_fails(tmp_path):
    result = run(tmp_path / "absent.spice", SCHEMATIC, tmp_path / "cell.spice")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "cell.spice").exists()


def test_truncated_input_fails(tmp_path):
    result = run(os.path.join(CASES, "merge_garbled.spice"), SCHEMATIC, tmp_path / "cell.spice")
    assert result.returncode != 0
    assert "no .ends" in result.stderr
    assert not (tmp_path / "cell.spice").exists()


@pytest.mark.parametrize("line, message", [
    ("X0 a g b vss sg13_lv_nmos w=2u pre_layout=0", "without l"),
    ("X0 a g b vss sg13_lv_nmos w=u2 l=0.5u", "not a number"),
    ("X0 a g b vss sg13_lv_nmos w= l=0.5u", "garbled parameter"),
    ("Cw0 a b", "garbled capacitor"),
])
def test_garbled_line_fails(tmp_path, line, message):
    layout = tmp_path / "layout.spice"
    layout.write_text(f".subckt cell vdd vss a b c g q\n{line}\n.ends cell\n")
    result = run(layout, SCHEMATIC, tmp_path / "cell.spice")
    assert result.returncode != 0
    assert message in result.stderr


def test_other_cell_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "ota", LAYOUT, SCHEMATIC, tmp_path / "ota.spice"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no .subckt ota" in result.stderr
