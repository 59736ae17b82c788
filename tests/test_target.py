# ----------------------------------------------------------------------------
# test_target.py : the target reader accepts good files and names faults
# ----------------------------------------------------------------------------

import re
import tomllib

import pytest

from conftest import CASES, ROOT
from hutch_rail import render, target

BASE = CASES / "targets" / "base.toml"
ONE_RAIL = CASES / "targets" / "one_rail.toml"


def edited(tmp_path, old, new, name="edited.toml", source=BASE):
    text = source.read_text()
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def failure(path):
    with pytest.raises(target.TargetError) as caught:
        target.load(path)
    return str(caught.value)


# ----------------------------------------------------------------------------
# Good files
# ----------------------------------------------------------------------------

def test_base_case_reads():
    loaded = target.load(BASE)
    assert loaded.name == "rail_clamp_2x"
    assert loaded.operating["vddh"] == pytest.approx(3.3)
    assert loaded.operating["pulse_width"] == pytest.approx(100e-9)
    assert loaded.operating["powerup_time"] == pytest.approx(1e-3)
    assert loaded.fets["MT"] == {"w": 4.0, "l": 0.15, "fingers": 300}
    assert loaded.first_cut


def test_project_target_reads():
    assert target.load(ROOT / "targets" / "rail_clamp_2x.toml").name == "rail_clamp_2x"


@pytest.mark.parametrize("text, unit, value", [
    ("100 ns", "s", 100e-9), ("0.1 us", "s", 100e-9), ("1e-7 s", "s", 100e-9),
    ("1 ms", "s", 1e-3), ("4 um", "m", 4e-6), ("3.3V", "V", 3.3), ("500 mA", "A", 0.5),
])
def test_quantities(text, unit, value):
    assert target.quantity(text, unit, "here") == pytest.approx(value)


@pytest.mark.parametrize("text, unit", [("3.3", "V"), ("V", "V"), ("3.3 v", "V"), ("1 xs", "s"),
                                        ("1 ms", "V"), (3.3, "V"), ("3.3 V V", "V")])
def test_bad_quantities(text, unit):
    with pytest.raises(target.TargetError, match="here"):
        target.quantity(text, unit, "here")


# ----------------------------------------------------------------------------
# Faulty files
# ----------------------------------------------------------------------------

def test_missing_key_named():
    message = failure(CASES / "targets" / "missing_key.toml")
    assert "pulse_width" in message and "missing_key.toml" in message


def test_wrong_unit_named():
    message = failure(CASES / "targets" / "wrong_unit.toml")
    assert "operating.vdd" in message and "not in V" in message and "wrong_unit.toml" in message


def test_garbled_file():
    message = failure(CASES / "targets" / "garbled.toml")
    assert "garbled.toml" in message and "not a valid TOML" in message


def test_binary_file():
    assert "binary.toml" in failure(CASES / "targets" / "binary.toml")


def test_absent_file(tmp_path):
    assert "no such target file" in failure(tmp_path / "absent.toml")


def test_unknown_kit():
    message = failure(CASES / "targets" / "nokit.toml")
    assert "block.kit" in message and "nokit" in message


def test_unknown_key(tmp_path):
    assert "unknown key 'fingerz'" in failure(edited(tmp_path, "fingers = 300", "fingerz = 300"))


def test_missing_device(tmp_path):
    path = edited(tmp_path, "[sizes.MK]", "[sizes.MX]")
    assert "sizes" in failure(path)


def test_number_for_string(tmp_path):
    assert "operating.vddh" in failure(edited(tmp_path, 'vddh          = "3.3 V"', "vddh = 3.3"))


def test_whole_number_required(tmp_path):
    assert "whole number" in failure(edited(tmp_path, "fingers = 300", "fingers = 300.5"))


def test_odd_resistor_width(tmp_path):
    path = edited(tmp_path, '[sizes.R1]\nw        = "0.35 um"', '[sizes.R1]\nw        = "0.5 um"')
    assert "sizes.R1.w" in failure(path)


def test_vdd_above_vddh(tmp_path):
    path = edited(tmp_path, 'vddh          = "3.3 V"', 'vddh          = "1.7 V"')
    assert "vdd" in failure(path)


def test_edges_wider_than_pulse(tmp_path):
    path = edited(tmp_path, 'pulse_edge    = "2 ns"', 'pulse_edge    = "20 ns"')
    path.write_text(path.read_text().replace('pulse_width   = "100 ns"', 'pulse_width   = "30 ns"'))
    assert "pulse_edge" in failure(path)


# ----------------------------------------------------------------------------
# Bounds, just inside and just past each one
# ----------------------------------------------------------------------------

def bound_cases():
    cases = []
    for key, (unit, least, greatest) in target.OPERATING.items():
        cases.append(("operating", key, unit, least, greatest))
    for key, bounds in (("w", target.FET_W), ("l", target.FET_L)):
        cases.append(("sizes.MT", key, "m", bounds[0] * 1e-6, bounds[1] * 1e-6))
    cases.append(("sizes.C1", "w", "m", target.MIM_SIDE[0] * 1e-6, target.MIM_SIDE[1] * 1e-6))
    cases.append(("sizes.R1", "l", "m", target.RES_L[0] * 1e-6, target.RES_L[1] * 1e-6))
    return cases


def with_value(tmp_path, section, key, text):
    raw = tomllib.loads(BASE.read_text())
    where = raw
    for part in section.split("."):
        where = where[part]
    where[key] = text
    # keep the cross-checks out of the way of single bounds
    if section == "operating" and key == "vdd":
        raw["operating"]["vddh"] = "3.96 V"
    if section == "operating" and key == "vddh":
        raw["operating"]["vdd"] = "1 V"
    if section == "operating" and key in ("pulse_width", "pulse_edge"):
        raw["operating"]["pulse_width"] = raw["operating"]["pulse_width"] if key == "pulse_width" else "1 us"
        raw["operating"]["pulse_edge"] = raw["operating"]["pulse_edge"] if key == "pulse_edge" else "0.1 ns"
        raw["operating"][key] = text
    return target.parse(raw)


@pytest.mark.parametrize("section, key, unit, least, greatest", bound_cases())
def test_bounds(tmp_path, section, key, unit, least, greatest):
    with_value(tmp_path, section, key, f"{least:.10g} {unit}")
    with_value(tmp_path, section, key, f"{greatest:.10g} {unit}")
    for value in (least * 0.99, greatest * 1.01):
        with pytest.raises(target.TargetError, match=re.escape(f"{section}.{key}")):
            with_value(tmp_path, section, key, f"{value:.10g} {unit}")


@pytest.mark.parametrize("value, good", [(1, True), (0, False), (2000, True), (2001, False)])
def test_finger_bounds(tmp_path, value, good):
    raw = tomllib.loads(BASE.read_text())
    raw["sizes"]["MB"]["fingers"] = value
    if good:
        assert target.parse(raw).fets["MB"]["fingers"] == value
    else:
        with pytest.raises(target.TargetError, match="sizes.MB.fingers"):
            target.parse(raw)


# ----------------------------------------------------------------------------
# The 1.8 V clamp
# ----------------------------------------------------------------------------

def test_one_rail_case_reads():
    loaded = target.load(ONE_RAIL)
    assert loaded.name == "rail_clamp_1x"
    assert loaded.operating == pytest.approx({"vdd": 1.8, "pulse_current": 1.0, "pulse_width": 100e-9,
                                              "pulse_edge": 2e-9, "powerup_time": 1e-3})
    assert set(loaded.fets) == {"MN", "MP1", "MN1", "MP2", "MN2", "MP3", "MN3", "MG", "MC"}
    assert loaded.fets["MN"] == {"w": 4.0, "l": 0.18, "fingers": 500}
    assert loaded.resistors == {"R1": {"w": 0.35, "l": 10.0, "segments": 2}}
    assert loaded.capacitors == {"C1": {"w": 80.0, "l": 80.0}}


def test_project_one_rail_target_reads():
    loaded = target.load(ROOT / "targets" / "rail_clamp_1x.toml")
    assert loaded.name == "rail_clamp_1x" and not loaded.first_cut
    assert set(loaded.requirements) == set(target.SIZING["chain"]["requirements"])
    assert loaded.sizes_from == ROOT / "targets" / "rail_clamp_1x.sizes.toml"


def test_one_rail_missing_device(tmp_path):
    text = ONE_RAIL.read_text()
    path = tmp_path / "no_mn3.toml"
    path.write_text(re.sub(r"(?s)\[sizes\.MN3\].*?\n\n", "", text))
    assert "sizes: missing key 'MN3'" in failure(path)


def test_one_rail_wrong_unit(tmp_path):
    path = edited(tmp_path, 'vdd           = "1.8 V"', 'vdd           = "1.8 A"', source=ONE_RAIL)
    message = failure(path)
    assert "operating.vdd" in message and "not in V" in message


def test_one_rail_size_in_wrong_unit(tmp_path):
    path = edited(tmp_path, 'w        = "0.35 um"', 'w        = "0.35 Ohm"', source=ONE_RAIL)
    assert "sizes.R1.w" in failure(path)


def test_one_rail_takes_no_vddh(tmp_path):
    path = edited(tmp_path, "[operating]\n", '[operating]\nvddh          = "3.3 V"\n', source=ONE_RAIL)
    assert "unknown key 'vddh'" in failure(path)


def test_one_rail_takes_no_device_of_the_other_block(tmp_path):
    path = edited(tmp_path, "[sizes.MN3]", "[sizes.MK]", source=ONE_RAIL)
    assert "unknown key 'MK'" in failure(path)


def test_unknown_block(tmp_path):
    path = edited(tmp_path, 'name = "rail_clamp_2x"', 'name = "rail_clamp_3x"')
    message = failure(path)
    assert "block.name" in message and "rail_clamp_3x" in message and "rail_clamp_1x" in message


def test_override_names_a_device_of_its_own_block(tmp_path):
    good = ONE_RAIL.read_text() + '\n[overrides.first]\ndevice = "MP1"\nfingers = 100\nreason = "a test"\n'
    path = tmp_path / "override.toml"
    path.write_text(good)
    assert target.load(path).overrides["first"]["sizes"] == {"fingers": 100}
    path.write_text(good.replace('device = "MP1"', 'device = "MT"'))
    message = failure(path)
    assert "overrides.first.device" in message and "MN3" in message and "MK" not in message


# ----------------------------------------------------------------------------
# A bad target writes nothing
# ----------------------------------------------------------------------------

def test_bad_target_writes_nothing(tmp_path):
    with pytest.raises(target.TargetError):
        render.render(CASES / "targets" / "wrong_unit.toml", root=tmp_path)
    assert not any(tmp_path.rglob("*.sp*"))


# ----------------------------------------------------------------------------
# Sizes from the sizing tool's file
# ----------------------------------------------------------------------------

def without_sizes(tmp_path, name="block.toml"):
    text = BASE.read_text()
    text = text[:re.search(r"(?m)^\[sizes\]", text).start()]
    path = tmp_path / name
    path.write_text(text)
    return path


def test_project_target_types_no_size():
    raw = tomllib.loads((ROOT / "targets" / "rail_clamp_2x.toml").read_text())
    assert "sizes" not in raw
    loaded = target.load(ROOT / "targets" / "rail_clamp_2x.toml")
    assert loaded.sizes_from == ROOT / "targets" / "rail_clamp_2x.sizes.toml"
    assert not loaded.first_cut


def test_sizes_come_from_the_file_beside_the_target(tmp_path):
    path = without_sizes(tmp_path)
    sizes = BASE.read_text()
    (tmp_path / "block.sizes.toml").write_text(sizes[re.search(r"(?m)^\[sizes\]", sizes).start():]
                                               .replace("fingers = 300", "fingers = 123", 1))
    loaded = target.load(path)
    assert loaded.fets["MT"]["fingers"] == 123
    assert loaded.sizes_from == tmp_path / "block.sizes.toml"


def test_missing_sizes_file_fails(tmp_path):
    message = failure(without_sizes(tmp_path))
    assert "no sizes file" in message and "hutch_rail size" in message


def test_garbled_sizes_file_fails(tmp_path):
    path = without_sizes(tmp_path)
    (tmp_path / "block.sizes.toml").write_text("[sizes\nMT = 1\n")
    assert "block.sizes.toml: not a valid TOML file" in failure(path)


def test_sizes_file_with_a_bad_size_names_the_file(tmp_path):
    path = without_sizes(tmp_path)
    sizes = BASE.read_text()
    (tmp_path / "block.sizes.toml").write_text(sizes[re.search(r"(?m)^\[sizes\]", sizes).start():]
                                               .replace('w       = "4 um"', 'w       = "4 V"', 1))
    message = failure(path)
    assert message.startswith(str(tmp_path / "block.sizes.toml")) and "sizes.MT.w" in message


def test_sizing_reads_no_sizes(tmp_path):
    loaded = target.load(without_sizes(tmp_path), sizes=False)
    assert loaded.fets == {} and loaded.sizes_from is None


# ----------------------------------------------------------------------------
# Limits of the layout checks
# ----------------------------------------------------------------------------

LAYOUT = {"tap_spacing": "3 um", "finger_width": "4 um", "guard_width": "0.41 um", "guard_contact_gap": "1.5 um",
          "clamp": {"p-well": "MT", "substrate": "MB"}}


def with_layout(**changes):
    raw = tomllib.loads(BASE.read_text())
    raw["layout"] = {**LAYOUT, **changes}
    return raw


@pytest.mark.parametrize("block, clamp", [
    ("rail_clamp_2x", {"p-well": "MT", "substrate": "MB"}),
    ("rail_clamp_1x", {"substrate": "MN"}),
])
def test_project_target_gives_layout_limits(block, clamp):
    loaded = target.load(ROOT / "targets" / f"{block}.toml")
    assert loaded.layout == pytest.approx({"tap_spacing": 3e-6, "finger_width": 4e-6,
                                           "guard_width": 0.41e-6, "guard_contact_gap": 1.5e-6})
    assert loaded.clamp == clamp


def test_layout_limits_optional_for_the_reader():
    assert target.load(BASE).layout == {} and target.load(BASE).clamp == {}
    assert target.parse(with_layout()).layout["tap_spacing"] == pytest.approx(3e-6)


@pytest.mark.parametrize("key, text, message", [
    ("tap_spacing",       "3 V",      "layout.tap_spacing: '3 V' is not in m"),
    ("tap_spacing",       3,          "layout.tap_spacing: expected a value in m"),
    ("finger_width",      "0.4 um",   "layout.finger_width: 0.4 um lies outside"),
    ("guard_width",       "0.1 um",   "layout.guard_width: 0.1 um lies outside"),
    ("guard_contact_gap", "200 um",   "layout.guard_contact_gap: 200 um lies outside"),
])
def test_bad_layout_limits(key, text, message):
    with pytest.raises(target.TargetError, match=re.escape(message)):
        target.parse(with_layout(**{key: text}))


def test_layout_keys_checked():
    with pytest.raises(target.TargetError, match="unknown key 'tap_pitch'"):
        target.parse(with_layout(tap_pitch="3 um"))
    raw = with_layout()
    del raw["layout"]["finger_width"]
    with pytest.raises(target.TargetError, match="missing key 'finger_width'"):
        target.parse(raw)
    raw["layout"] = "3 um"
    with pytest.raises(target.TargetError, match="'layout' must be a table"):
        target.parse(raw)


@pytest.mark.parametrize("clamp, message", [
    ({"p-well": "MT", "substrate": "MP1"}, "layout.clamp.substrate: 'MP1' is not an nfet of the block (nfets: MT, MB, MK, MR)"),
    ({"substrate": "MN"},                  "layout.clamp.substrate: 'MN' is not an nfet of the block"),
    ({"deep n-well": "MT"},                "layout.clamp: unknown key 'deep n-well'"),
    ({},                                   "layout.clamp: names no clamp device (wells: p-well, substrate)"),
    ("MB",                                 "layout: 'clamp' must be a table"),
])
def test_bad_clamp_devices(clamp, message):
    with pytest.raises(target.TargetError, match=re.escape(message)):
        target.parse(with_layout(clamp=clamp))


def test_clamp_devices_required_with_the_limits():
    raw = with_layout()
    del raw["layout"]["clamp"]
    with pytest.raises(target.TargetError, match="layout: missing key 'clamp'"):
        target.parse(raw)
