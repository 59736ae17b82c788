# ----------------------------------------------------------------------------
# test_size.py : sizing equations, bounds and the size command
# ----------------------------------------------------------------------------

import math
import re
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT
from hutch_rail import __main__ as command
from hutch_rail import devices, size, target

BASE = CASES / "size" / "base.toml"
BOLTZMANN = 8.617e-5
CORNERS = ("tt_27", "tt_m40", "tt_125", "ss_m40", "ss_27", "ss_125", "ff_m40", "ff_27", "ff_125")


# ----------------------------------------------------------------------------
# Fake device data
# ----------------------------------------------------------------------------

class FakeCurves:
    """EKV-style currents on the grid of the device data. shift moves the
    threshold of (corner, kind) or (corner, kind, l), and slope sets the
    subthreshold factor of a corner."""

    LENGTHS = {"nfet": (0.15, 0.5, 1.0), "pfet": (0.15, 0.18, 0.25, 0.5, 4.0)}
    THRESHOLD = {"nfet": 0.75, "pfet": 0.7}
    GAIN = {"nfet": 300e-6, "pfet": 80e-6}
    PROCESS = {"tt": (0.0, 1.0), "ss": (0.05, 0.85), "ff": (-0.05, 1.15)}

    def __init__(self, shift=None, slope=None):
        self.shift = shift or {}
        self.slope = slope or {}

    def corners(self):
        return list(CORNERS)

    def lengths(self, kind):
        return list(self.LENGTHS[kind])

    def current(self, corner, kind, w, l, vgs, vds):
        gate = np.asarray(vgs, dtype=float)
        if gate.min() < 0 or gate.max() > 3.3 + 1e-9 or not 0.05 - 1e-9 <= vds <= 3.3 + 1e-9:
            raise devices.DeviceError(f"vgs {vgs}, vds {vds} off the grid")
        if l not in self.LENGTHS[kind]:
            raise devices.DeviceError(f"no {kind} of l = {l}")
        process, temperature = corner.split("_")
        temperature = -float(temperature[1:]) if temperature.startswith("m") else float(temperature)
        kelvin = temperature + 273.15
        thermal = BOLTZMANN * kelvin
        offset, gain = self.PROCESS[process]
        factor = self.slope.get(corner, 1.5)
        threshold = (self.THRESHOLD[kind] + offset + 0.1 * math.log10(l / 0.15) - 1e-3 * (temperature - 27)
                     - 0.01 / l * vds + self.shift.get((corner, kind), 0.0) + self.shift.get((corner, kind, l), 0.0))
        beta = self.GAIN[kind] * gain * (300.15 / kelvin) ** 1.5
        pinch = (gate - threshold) / factor
        forward = np.logaddexp(0, pinch / (2 * thermal)) ** 2
        reverse = np.logaddexp(0, (pinch - vds) / (2 * thermal)) ** 2
        result = 2 * factor * beta * thermal**2 * w / l * (forward - reverse)
        return float(result) if np.ndim(vgs) == 0 else result

    def diode(self, corner, w, l, v):
        if not 0 <= v <= 1.8 + 1e-9:
            raise devices.DeviceError(f"diode at {v} V off the grid")
        return self.current(corner, "pfet", w, l, v, max(v, 0.05)) if v > 0 else 0.0


def variant(tmp_path, name="variant.toml", source=BASE, **values):
    """A copy of the base case with keys set to new values, written as they
    appear in TOML."""
    text = source.read_text()
    for key, value in values.items():
        pattern = re.compile(rf"(?m)^{key}(\s*)= .*$")
        assert len(pattern.findall(text)) == 1, key
        text = pattern.sub(lambda match: f"{key}{match[1]}= {value}", text)
    path = tmp_path / name
    path.write_text(text)
    return path


def run(path=BASE, curves=None, passives=None):
    return size.size(path, curves or FakeCurves(), passives)


def condition(result, name, corner=None):
    found = [entry for entry in result.conditions if entry.name == name and corner in (None, entry.corner)]
    assert found, name
    return found[0]


@pytest.fixture(scope="module")
def base():
    return run()


@pytest.fixture(scope="module")
def passives():
    return size.Passives()


# ----------------------------------------------------------------------------
# Hand equations
# ----------------------------------------------------------------------------

def test_tau_is_in_seconds():
    # 1 us of tau over a 1 ms ramp of 3.3 V lags by 3.3 mV
    assert size.lag(1e-6, 3.3, 1e-3) == pytest.approx(3.3e-3)

    # ln(3.8 / 0.75) = 1.6227, so the hold is about 1.6 us
    assert size.on_time(1e-6, 3.8, 0.75) == pytest.approx(1.6227e-6, rel=1e-4)


def test_longest_tau_is_in_seconds():
    curves = FakeCurves()
    allowed, factor = curves.current("ff_125", "pfet", 120.0, 0.18, 0.0, 1.5) * 2, 1.5
    tau = size.longest_tau(curves, "ff_125", 120.0, 0.18, allowed, 1.5, 3.3, 1e-3, factor)
    behind = tau * factor * 3.3 / 1e-3
    assert 1e-9 < tau < 1e-3
    assert curves.current("ff_125", "pfet", 120.0, 0.18, behind, 1.5) == pytest.approx(allowed, rel=1e-6)


def test_longest_tau_ends():
    curves = FakeCurves()
    leak = curves.current("ff_125", "pfet", 120.0, 0.18, 0.0, 1.5)
    assert size.longest_tau(curves, "ff_125", 120.0, 0.18, leak * 0.99, 1.5, 3.3, 1e-3, 1.0) == 0.0
    assert size.longest_tau(curves, "ff_125", 120.0, 0.18, 1.0, 1.5, 3.3, 1e-3, 1.0) == math.inf


def test_contacts_follow_the_finger_count():
    assert size.contact_resistance(300, 185.0, 11) == pytest.approx(0.45, abs=0.01)
    assert size.contact_resistance(600, 185.0, 11) == pytest.approx(size.contact_resistance(300, 185.0, 11) / 2)


def test_oxide_comes_from_the_kit():
    assert size.oxide("nfet")[0] == pytest.approx(4.148e-9)
    assert size.oxide("pfet")[0] == pytest.approx(4.23e-9)
    assert size.oxide("nfet")[1] == pytest.approx(8.32e-15, rel=0.01)


def test_currents_stay_on_the_grid():
    curves = FakeCurves()
    top = curves.current("ss_125", "nfet", 4.0, 0.15, 3.3, 1.0)
    below = curves.current("ss_125", "nfet", 4.0, 0.15, 3.25, 1.0)
    assert size.drain(curves, "ss_125", "nfet", 4.0, 0.15, 4.3, 1.0) == pytest.approx(top + (top - below) * 20)
    assert size.drain(curves, "ss_125", "nfet", 4.0, 0.15, 2.0, 0.02) == pytest.approx(
        curves.current("ss_125", "nfet", 4.0, 0.15, 2.0, 0.05) * 0.4)
    assert size.drain(curves, "ss_125", "nfet", 4.0, 0.15, 2.0, 5.0) == curves.current(
        "ss_125", "nfet", 4.0, 0.15, 2.0, 3.3)
    assert size.drain(curves, "ss_125", "nfet", 4.0, 0.15, 2.0, 0.0) == 0.0


def test_cmid_falls_with_its_leakage():
    curves = FakeCurves()
    assert size.cmid_voltage(curves, "ff_125", 1, 3.3, 0.0) == pytest.approx(1.65, abs=1e-5)
    lower = size.cmid_voltage(curves, "ff_125", 1, 3.3, 1e-9)
    assert lower < 1.65
    assert size.cmid_voltage(curves, "ff_125", 1, 3.3, 2e-9) < lower


def test_clamp_splits_the_rail():
    curves = FakeCurves()
    vddh, mid = size.clamp_channel(curves, "ss_125", 300, 1.0)
    w = 1200.0
    assert curves.current("ss_125", "nfet", w, 0.15, vddh - mid, vddh - mid) == pytest.approx(1.0, rel=1e-3)
    assert size.drain(curves, "ss_125", "nfet", w, 0.15, vddh, mid) == pytest.approx(1.0, rel=1e-3)
    assert size.clamp_channel(curves, "ss_125", 1, 1000.0)[0] == math.inf


# ----------------------------------------------------------------------------
# The base case
# ----------------------------------------------------------------------------

def test_base_case_meets_every_condition(base):
    assert base.missed() == []
    assert set(base.sizes) == {*target.FETS, *target.RESISTORS, *target.CAPACITORS}
    assert 100e-9 < base.predictions["tau_tt_27"] < 10e-6
    assert {entry.name for entry in base.conditions} == set(size.CONDITIONS)


def test_overrides_replace_computed_sizes(base):
    assert base.overridden == {"MP1": "mp1_spike", "MP2": "mp2_spike", "R2": "r2_shortest"}
    assert base.sizes["MP1"] == {"w": 5.0, "l": 0.18, "fingers": 24}
    assert base.sizes["R2"]["l"] == 0.51 and base.computed["R2"]["l"] > 0.51
    line = next(line for line in size.report(base).splitlines() if re.match(r"  MP1\s{2,}", line))
    assert line.split()[1:] == [*size.describe(base.computed["MP1"]).split(), "24", "x", "5/0.18",
                                "24", "x", "5/0.18", "(mp1_spike)"]


def test_report_states_its_models(base):
    text = size.report(base)
    assert "t_on = tau x ln(Vp / Vt1)" in text
    assert "turn-on spike is not predicted" in text
    assert "toxe" in text
    line = condition(base, "hold").line()
    assert re.fullmatch(r"hold at ss_125: on-time [\d.]+ x tau [\d.]+ ns = [\d.]+ ns >= 2 x 100 ns x 1.2 = "
                        r"240 ns: met, margin [\d.]+", line), line


def test_report_prints_every_mp1_length(base):
    assert [row["l"] for row in base.trade] == list(FakeCurves.LENGTHS["pfet"])
    text = size.report(base)
    for row in base.trade:
        assert re.search(rf"(?m)^\s+{row['l']:g}\s+\d+\s+\S+ \w?A\s+\S+ \w?A", text)


# ----------------------------------------------------------------------------
# Worst corners and least sizes, in both orders
# ----------------------------------------------------------------------------

def leaky(corner, factor=1.0):
    """Fake data whose MP1 leaks at one corner by a threshold shift."""
    return FakeCurves(shift={(corner, "pfet", 0.18): -0.15 * factor})


@pytest.mark.parametrize("corner, other", [("ff_125", "ff_m40"), ("ff_m40", "ff_125")])
def test_powerup_binds_at_the_leakier_corner(corner, other):
    result = run(curves=leaky(corner, 2.0))
    window = result.window
    assert window["binding"] == corner
    assert window["upper"][corner] < window["upper"][other]


def test_mp1_takes_the_least_off_state_current(tmp_path):
    text = BASE.read_text()
    path = tmp_path / "computed_mp1.toml"
    path.write_text(text[:text.index("[overrides.mp1_spike]")] + text[text.index("[overrides.mp2_spike]"):])

    plain = run(path)
    chosen = [row for row in plain.trade if row.get("chosen")]
    fits = [row for row in plain.trade if row.get("fits")]
    assert len(chosen) == 1 and chosen[0]["off"] == min(row["off"] for row in fits)
    assert plain.sizes["MP1"]["l"] == chosen[0]["l"]

    # make another length the least leaky
    other = next(row["l"] for row in fits if row is not chosen[0])
    curves = FakeCurves(shift={("ff_125", "pfet", other): 0.4})
    moved = run(path, curves)
    assert moved.sizes["MP1"]["l"] == other


@pytest.mark.parametrize("corner", ["tt_m40", "ss_27"])
def test_cmid_band_takes_the_worst_corner(corner):
    curves = FakeCurves(slope={corner: 4.0})
    result = run(curves=curves)
    assert condition(result, "cmid_band").corner == corner


@pytest.mark.parametrize("corner", ["tt_m40", "ss_27"])
def test_keeper_takes_the_worst_corner(corner):
    curves = FakeCurves(shift={(corner, "pfet", size.MP2_FINGER[1]): -0.5})
    result = run(curves=curves)
    assert condition(result, "keeper").corner == corner


@pytest.mark.parametrize("corner", ["tt_125", "ff_27"])
def test_mims_are_sized_at_the_lowest_capacitance(corner):
    scaled = size.Passives()
    scaled.cards[corner] = {**scaled.cards[corner], "sw_cap_mim_ca": 1.5e-15}
    result = run(passives=scaled)
    rc_load = condition(result, "rc_load")
    assert rc_load.corner == corner
    assert rc_load.met and rc_load.margin < 1.01


@pytest.mark.parametrize("corner", ["tt_m40", "ss_27"])
def test_gate_feed_takes_the_highest_resistance(corner):
    scaled = size.Passives()
    scaled.cards[corner] = {**scaled.cards[corner], "sw_sky130_fd_pr__res_xhigh_po_rs": 3000.0}
    result = run(passives=scaled)
    assert condition(result, "gate_feed").corner == corner


def test_clamp_takes_the_fewest_fingers(tmp_path, base):
    fingers = base.sizes["MT"]["fingers"]
    plateau = base.predictions["plateau_ss_125"]
    margin = 0.5
    meets = run(variant(tmp_path, pulse_limit=f'"{plateau + margin + 1e-4:.6f} V"'))
    assert meets.sizes["MT"]["fingers"] == fingers
    misses = run(variant(tmp_path, pulse_limit=f'"{plateau + margin - 1e-4:.6f} V"'))
    assert misses.sizes["MT"]["fingers"] == fingers + 1


def test_r1_takes_the_fewest_segments_that_hold(tmp_path, base):
    window = base.window

    # a hold margin that puts the bound just under and just over whole segments
    segments = base.sizes["R1"]["segments"] + 1
    for scale, expected in ((0.99, segments), (1.01, segments + 1)):
        hold = 1.2 * segments * window["unit"] * scale / window["lower"]
        result = run(variant(tmp_path, hold=f"{hold:.9g}"))
        assert result.sizes["R1"]["segments"] == expected
        assert condition(result, "hold").met


def test_keeper_takes_the_fewest_fingers(tmp_path, base):
    keeper = condition(base, "keeper")
    ratio = keeper.value / keeper.bound * 10
    assert run(variant(tmp_path, keeper=f"{ratio * 0.99:.9g}")).sizes["MK"]["fingers"] == 1
    assert run(variant(tmp_path, keeper=f"{ratio * 1.01:.9g}")).sizes["MK"]["fingers"] == 2


def test_release_takes_the_fewest_fingers(tmp_path, base):
    """MR's margin just under and just over what one finger carries."""
    release = condition(base, "release")
    ratio = release.value / release.bound * 2.0
    one = run(variant(tmp_path, release=f"{ratio * 0.99:.9g}"))
    assert one.sizes["MR"]["fingers"] == 1 and condition(one, "release").met
    two = run(variant(tmp_path, release=f"{ratio * 1.01:.9g}"))
    assert two.sizes["MR"]["fingers"] == 2 and condition(two, "release").met


def test_release_reads_the_slow_corner(base):
    assert condition(base, "release").corner == size.SHORT_RC


def test_stack_takes_the_fewest_fingers(tmp_path, base):
    hot = condition(base, "bias_leak").value
    leak = hot / 10
    meets = run(variant(tmp_path, cmid_leakage=f'"{leak * 0.99 * 1e12:.9g} pA"'))
    assert meets.sizes["MS"]["fingers"] == 1
    grows = run(variant(tmp_path, cmid_leakage=f'"{leak * 1.01 * 1e12:.9g} pA"'))
    assert grows.sizes["MS"]["fingers"] == 2


def test_rt_sits_just_under_its_ceiling(base, passives):
    rise = condition(base, "top_rise")
    assert rise.met and rise.margin < 1.01
    longer = {**base.sizes["RT"], "l": base.sizes["RT"]["l"] + 0.01}
    leak = rise.value / passives.resistance(**base.sizes["RT"], corner="ff_125")
    assert passives.resistance(**longer, corner="ff_125") * leak > rise.bound


# ----------------------------------------------------------------------------
# Bounds, just met and just missed
# ----------------------------------------------------------------------------

def powerup_setup(tmp_path, curves):
    """A power-up limit just above MP1's leakage, so that the window's upper
    bound comes down near the hold, and segments short enough to resolve it."""
    probe = run(variant(tmp_path, segment_length='"1 um"'), curves)
    mp1 = probe.sizes["MP1"]
    leak = max(size.drain(curves, corner, "pfet", mp1["w"] * mp1["fingers"], mp1["l"], 0.0, 1.5)
               for corner in size.POWERUP)
    return {"segment_length": '"1 um"', "powerup_limit": f'"{leak * 2 / 0.95 * 1e9:.9g} nA"'}


def test_pulse_width_just_inside_and_past_the_window(tmp_path):
    curves = FakeCurves()
    values = powerup_setup(tmp_path, curves)
    probe = run(variant(tmp_path, **values), curves)
    window = probe.window
    per_width = window["lower"] / 100e-9
    upper = window["upper"][window["binding"]]
    assert 100e-9 < upper < 2e-6

    inside = upper * (1 - 2 * window["unit"] / upper) / per_width
    result = run(variant(tmp_path, pulse_width=f'"{inside * 1e9:.6f} ns"', **values), curves)
    assert result.missed() == []
    assert 1 <= condition(result, "powerup", window["binding"]).margin < 1.1

    past = upper * 1.01 / per_width
    with pytest.raises(size.SizingError, match=r"variant.toml: empty RC window: hold at ss_125 needs tau"):
        run(variant(tmp_path, pulse_width=f'"{past * 1e9:.6f} ns"', **values), curves)


def test_rc_area_just_met_and_missed(tmp_path, base):
    area = condition(base, "rc_area").value
    share = area / 12000
    assert condition(run(variant(tmp_path, rc_area_share=f"{share * 1.001:.9g}")), "rc_area").met
    missed = run(variant(tmp_path, rc_area_share=f"{share * 0.999:.9g}"))
    assert [entry.name for entry in missed.missed()] == ["rc_area"]


def test_hot_standby_just_met_and_missed(tmp_path, base):
    total = condition(base, "standby", "ff_125").value
    margin = 1710e-9 / total
    assert condition(run(variant(tmp_path, standby_hot=f"{margin * 0.999:.9g}")), "standby", "ff_125").met
    missed = run(variant(tmp_path, standby_hot=f"{margin * 1.001:.9g}"))
    assert [(entry.name, entry.corner) for entry in missed.missed()] == [("standby", "ff_125")]


def test_bias_budget_just_met_and_missed(tmp_path, base):
    drawn = condition(base, "bias_budget").value
    assert condition(run(variant(tmp_path, bias_budget=f'"{drawn * 1.001 * 1e9:.9g} nA"')), "bias_budget").met
    missed = run(variant(tmp_path, bias_budget=f'"{drawn * 0.999 * 1e9:.9g} nA"'))
    assert [entry.name for entry in missed.missed()] == ["bias_budget"]


def test_cmid_band_just_met_and_missed(tmp_path, base):
    hot = condition(base, "bias_leak").value
    values = {"bias": "1.0", "cmid_leakage": f'"{hot * 1e12:.9g} pA"'}
    shift = condition(run(variant(tmp_path, **values)), "cmid_band").value
    assert shift > 0.01
    assert condition(run(variant(tmp_path, cmid_band=f'"{shift * 1.001 * 1e3:.9g} mV"', **values)), "cmid_band").met
    missed = run(variant(tmp_path, cmid_band=f'"{shift * 0.999 * 1e3:.9g} mV"', **values))
    assert [entry.name for entry in missed.missed()] == ["cmid_band"]


def test_top_load_just_met_and_missed(tmp_path, base):
    load = condition(base, "top_load")
    share = 0.01 * load.value / load.bound
    assert condition(run(variant(tmp_path, rt_share=f"{share * 1.001:.9g}")), "top_load").met
    missed = run(variant(tmp_path, rt_share=f"{share * 0.999:.9g}"))
    assert [entry.name for entry in missed.missed()] == ["top_load"]


def test_an_override_covers_only_what_it_names(tmp_path):
    text = BASE.read_text().replace('device = "R2"\nl      = "0.51 um"', 'device = "R2"\nl      = "40 um"')
    path = tmp_path / "long_r2.toml"
    path.write_text(text)
    missed = run(path)
    assert [entry.name for entry in missed.missed()] == ["gate_feed"]

    path.write_text(text.replace('device = "R2"\n', 'device = "R2"\ncovers = ["gate_feed"]\n'))
    covered = run(path)
    assert covered.missed() == []
    assert "missed, covered by override r2_shortest" in condition(covered, "gate_feed").line()


# ----------------------------------------------------------------------------
# Target sections
# ----------------------------------------------------------------------------

LOCKED = {
    "standby_limit":     "standby_current",
    "standby_hot_limit": "standby_current_hot",
    "pulse_limit":       "pulse_peak_vddh",
    "powerup_limit":     "powerup_clamp_current",
    "turn_on_limit":     "pulse_turn_on",
    "area_limit":        "clamp_area",
}


def test_target_limits_equal_the_locked_limits():
    loaded = target.load(ROOT / "targets" / "rail_clamp_2x.toml")
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "rail_clamp_2x.limits.toml").read_text())["spec"]}
    for key, name in LOCKED.items():
        row = rows[name]
        written = f"{row['max']} {row['unit']}"
        locked = target.area(written, name) if row["unit"].endswith("m2") else target.quantity(
            written, target.REQUIREMENTS[key][0], name)
        assert loaded.requirements[key] == pytest.approx(locked, rel=1e-12), key


def test_sections_stay_optional_for_the_reader():
    loaded = target.load(CASES / "targets" / "base.toml")
    assert loaded.requirements == {} and loaded.overrides == {}
    with pytest.raises(target.TargetError, match="missing key 'requirements'"):
        run(CASES / "targets" / "base.toml")


@pytest.mark.parametrize("text, value", [("12000 um2", 1.2e-8), ("1 mm2", 1e-6), ("3e4 um2", 3e-8)])
def test_areas(text, value):
    assert target.area(text, "here") == pytest.approx(value)


@pytest.mark.parametrize("text", ["12000 um", "12000", "um2", 12000])
def test_bad_areas(text):
    with pytest.raises(target.TargetError, match="here"):
        target.area(text, "here")


@pytest.mark.parametrize("section, key, unit, least, greatest", [
    (name, key, unit, least, greatest)
    for name, schema in target.SIZING["stacked"].items() for key, (unit, least, greatest) in schema.items()
    if unit not in (int, None, "m2", "m")])
def test_section_bounds(section, key, unit, least, greatest):
    raw = tomllib.loads(BASE.read_text())
    for value in (least, greatest):
        raw[section][key] = f"{value:.10g} {unit}"
        target.parse(raw)
    for value in (least * 0.99 - 1e-30, greatest * 1.01):
        raw[section][key] = f"{value:.10g} {unit}"
        with pytest.raises(target.TargetError, match=re.escape(f"{section}.{key}")):
            target.parse(raw)


# ----------------------------------------------------------------------------
# The command
# ----------------------------------------------------------------------------

@pytest.fixture
def fake_data(monkeypatch):
    monkeypatch.setattr(devices, "load", lambda *arguments, **keywords: FakeCurves())


def test_command_writes_the_sizes_file(tmp_path, fake_data, capsys):
    out = tmp_path / "sizes.toml"
    assert command.main(["size", str(BASE), "--sizes", str(out), "--report"]) == 0
    printed = capsys.readouterr().out
    assert "Conditions" in printed and "MP1 lengths" in printed and f"wrote {out}" in printed

    text = out.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by 'python3 -m hutch_rail size ") and "base.toml" in lines[0]
    assert lines[1].startswith("# Do not edit")
    written = tomllib.loads(text)
    assert written["sizes"]["MP1"] == {"w": "5 um", "l": "0.18 um", "fingers": 24}
    assert "override mp1_spike" in text

    # the written sizes pass the reader in place of the first cut
    raw = tomllib.loads(BASE.read_text())
    raw["sizes"] = written["sizes"]
    assert not target.parse(raw).first_cut


def test_default_sizes_file_sits_beside_the_target():
    assert size.default_out("targets/rail_clamp_2x.toml").as_posix() == "targets/rail_clamp_2x.sizes.toml"


@pytest.mark.parametrize("case, words", [
    ("missing_key.toml", ["requirements", "powerup_limit"]),
    ("missing_section.toml", ["missing key 'margins'"]),
    ("wrong_unit.toml", ["requirements.powerup_limit", "not in A"]),
    ("negative_current.toml", ["requirements.standby_hot_limit", "outside"]),
    ("powerup_short.toml", ["operating.powerup_time", "outside"]),
    ("powerup_within_hold.toml", ["operating.powerup_time", "hold_factor"]),
    ("garbled.toml", ["not a valid TOML"]),
    ("empty_window.toml", ["empty RC window", "power-up at ff_125"]),
    ("unknown_device.toml", ["overrides.r2_shortest.device", "R9"]),
    ("unknown_condition.toml", ["overrides.r2_shortest.covers", "spike"]),
    ("absent.toml", ["no such target file"]),
])
def test_bad_input_leaves_the_sizes_file(tmp_path, fake_data, capsys, case, words):
    refused(tmp_path, capsys, CASES / "size" / case, words)


def refused(tmp_path, capsys, path, words):
    """The command fails on the case, names it and the words, and leaves an
    older sizes file as it was."""
    out = tmp_path / "sizes.toml"
    out.write_text("kept\n")
    assert command.main(["size", str(path), "--sizes", str(out)]) != 0
    message = capsys.readouterr().err
    assert path.name in message
    for word in words:
        assert word in message
    assert out.read_text() == "kept\n"
    assert [item.name for item in tmp_path.iterdir()] == ["sizes.toml"]


def test_missed_condition_writes_nothing(tmp_path, fake_data, capsys):
    out = tmp_path / "sizes.toml"
    out.write_text("kept\n")
    path = variant(tmp_path, rc_area_share="0.1")
    assert command.main(["size", str(path), "--sizes", str(out)]) == 1
    captured = capsys.readouterr()
    assert "rc_area at layout" in captured.out and "missed, margin" in captured.out
    assert "variant.toml" in captured.err and "rc_area" in captured.err
    assert out.read_text() == "kept\n"


@pytest.mark.skipif(not devices.DEFAULT_PATH.exists(), reason="no device data")
def test_project_target_sizes_on_the_device_data():
    result = size.size(ROOT / "targets" / "rail_clamp_2x.toml")
    assert result.missed() == []
    committed = tomllib.loads((ROOT / "targets" / "rail_clamp_2x.sizes.toml").read_text())
    assert committed["sizes"] == size.sizes_table(result.sizes)


# ----------------------------------------------------------------------------
# Hold in the hold bench
# ----------------------------------------------------------------------------

def test_regulated_hold_with_a_fixed_switch_point():
    # rc reaches 1.5 - 0.5 V after tau x ln(3), then climbs 1.7 V at 0.5 V / tau
    tau = 100e-9
    held = size.regulated_hold(lambda rail: 0.5, tau, 1.5, 3.2)
    assert held == pytest.approx(tau * (math.log(3) + 1.7 / 0.5), rel=1e-9)


def test_regulated_hold_without_a_climb_is_its_first_phase():
    assert size.regulated_hold(lambda rail: 0.5, 100e-9, 1.5, 1.5) == pytest.approx(100e-9 * math.log(3))
    assert size.regulated_hold(lambda rail: 0.5, 100e-9, 1.5, 1.0) == pytest.approx(100e-9 * math.log(3))


@pytest.mark.parametrize("point", [0.0, 1.5, 2.0])
def test_regulated_hold_with_no_switch_point_below_the_rail_is_none(point):
    assert size.regulated_hold(lambda rail: point, 100e-9, 1.5, 3.2) == 0.0


def test_regulated_hold_that_loses_its_switch_point_never_ends():
    assert size.regulated_hold(lambda rail: 0.5 if rail < 2.0 else 0.0, 100e-9, 1.5, 3.2) == math.inf


def test_regulated_hold_grows_with_a_lower_switch_point():
    # a lower switch point holds longer in both phases, in either order
    low, high = (size.regulated_hold(lambda rail, x=x: x, 100e-9, 1.5, 3.2) for x in (0.4, 0.8))
    assert low > high
    high, low = (size.regulated_hold(lambda rail, x=x: x, 100e-9, 1.5, 3.2) for x in (0.8, 0.4))
    assert low > high
