# ----------------------------------------------------------------------------
# test_size_one_rail.py : sizing equations of the 1.8 V clamp
# ----------------------------------------------------------------------------

import math
import re
import tomllib

import pytest
from scipy import optimize

from conftest import CASES, ROOT
from hutch_rail import __main__ as command
from hutch_rail import devices, size, target
from test_size import FakeCurves, condition, refused, variant

BASE = CASES / "size" / "one_rail_base.toml"


class ChainCurves(FakeCurves):
    """The fake device data with the lengths of the 1.8 V clamp. gain scales
    the current of (corner, kind, l), on and off alike."""

    LENGTHS = {"nfet": (0.15, 0.18, 0.5, 1.0, 10.0), "pfet": (0.15, 0.18, 0.2, 0.25, 0.5, 4.0)}

    def __init__(self, shift=None, slope=None, gain=None):
        super().__init__(shift, slope)
        self.gain = gain or {}

    def current(self, corner, kind, w, l, vgs, vds):
        return super().current(corner, kind, w, l, vgs, vds) * self.gain.get((corner, kind, l), 1.0)


def run(path=BASE, curves=None, passives=None):
    return size.size(path, curves or ChainCurves(), passives)


def changed(tmp_path, name="variant.toml", **values):
    return variant(tmp_path, name, source=BASE, **values)


def overridden(tmp_path, device, fingers, name="override.toml"):
    """The base case with one device's finger count overridden."""
    path = tmp_path / name
    path.write_text(BASE.read_text() + f'\n[overrides.probe]\ndevice  = "{device}"\nfingers = {fingers}\n'
                    'reason  = "finger count of the test"\n')
    return path


@pytest.fixture(scope="module")
def base():
    return run()


# ----------------------------------------------------------------------------
# Hand equations
# ----------------------------------------------------------------------------

def test_channel_carries_the_current():
    curves = ChainCurves()
    v = size.channel_voltage(curves, "ss_125", 1600.0, 0.18, 1.0)
    assert 1.0 < v < 5.0
    assert size.drain(curves, "ss_125", "nfet", 1600.0, 0.18, v, v) == pytest.approx(1.0, rel=1e-4)
    assert size.channel_voltage(curves, "ss_125", 1.0, 0.18, 1000.0) == math.inf


def test_one_device_has_two_contacted_sides():
    assert size.contact_resistance(400, 185.0, 11, 2) == pytest.approx(size.contact_resistance(400, 185.0, 11) / 2)
    assert size.contact_resistance(400, 185.0, 11, 2) == pytest.approx(0.168, abs=1e-3)


def test_trip_point_balances_the_first_stage():
    curves = ChainCurves()
    pfet, nfet = (800.0, 0.2), (10.0, 0.15)
    x = size.trip_point(curves, "ss_m40", pfet, nfet, 1.8)
    half = (1.8 + x) / 2
    assert 0.5 < x < 1.8
    assert size.drain(curves, "ss_m40", "pfet", *pfet, x, half) == pytest.approx(
        size.drain(curves, "ss_m40", "nfet", *nfet, 1.8, half), rel=1e-4)

    # a wider MP1 switches closer to rc
    assert size.trip_point(curves, "ss_m40", (1600.0, 0.2), nfet, 1.8) < x
    assert size.trip_point(curves, "ss_m40", (0.5, 0.2), (1000.0, 0.15), 1.8) == math.inf


def test_release_point_balances_the_first_stage():
    curves = ChainCurves()
    pfet, nfet = (800.0, 0.2), (10.0, 0.15)
    x = size.release_point(curves, "ss_125", pfet, nfet, 2.5)
    assert 0 < x < 2.5
    assert size.drain(curves, "ss_125", "pfet", *pfet, x, 1.25) == pytest.approx(
        size.drain(curves, "ss_125", "nfet", *nfet, 2.5 - x, 1.25), rel=1e-4)


def test_gate_supply_draws_the_allowed_current():
    curves = ChainCurves()
    v = size.gate_supply(curves, "ff_125", 1600.0, 0.18, 5e-6)
    assert 0.05 < v < 1.0
    assert size.drain(curves, "ff_125", "nfet", 1600.0, 0.18, v, v) == pytest.approx(5e-6, rel=1e-4)
    assert size.gate_supply(curves, "ff_125", 1600.0, 0.18, 1e3) == size.VGS_TOP


def test_powered_peak_is_in_volts():
    # 1.2 V of trip, grown by a tenth over a 100 ns pulse with 1 us of tau
    assert size.powered_peak(1.8, 1.2, 100e-9, 1e-6) == pytest.approx(3.12)


# ----------------------------------------------------------------------------
# The base case
# ----------------------------------------------------------------------------

def test_one_rail_base_meets_every_condition(base):
    assert base.missed() == []
    assert base.names == target.BLOCKS["rail_clamp_1x"].names()
    assert set(base.sizes) == set(base.names)
    assert {entry.name for entry in base.conditions} == set(size.CHAIN_CONDITIONS)
    assert set(base.predictions) >= {"plateau_ss_125", "tau_tt_27", "standby_tt_27", "standby_ff_125"}
    assert base.trade == []


def test_one_rail_shares_the_rc_steps(base):
    """One MiM, not a stacked pair, and a window bound by the hold and the
    powered peak."""
    c1 = base.sizes["C1"]
    assert condition(base, "rc_load").value == pytest.approx(size.Passives().capacitance(
        c1["w"], c1["l"], condition(base, "rc_load").corner), rel=1e-12)
    bounds = base.window["bounds"]
    assert list(bounds)[0] == "hold at ss_125" and list(bounds)[1].startswith("powered peak at ")
    assert base.window["lower"] == max(bounds.values())


def test_one_rail_report(base):
    text = size.report(base)
    assert "MP1 lengths" not in text
    assert re.search(r"(?m)^  corner\s+tau\s+trip$", text)
    assert "channel " in condition(base, "plateau").line() and "mid" not in condition(base, "plateau").line()
    rows = [line.split()[0] for line in text.split("Sizes (")[1].splitlines()[2:]]
    assert rows == list(base.names)


def test_standby_sums_the_devices_that_are_off(base):
    vdd = 1.8
    curves = ChainCurves()
    expected = sum(size.drain(curves, "ff_125", kind, base.sizes[device]["w"] * base.sizes[device]["fingers"],
                              base.sizes[device]["l"], 0.0, vdd)
                   for device, kind in (("MN", "nfet"), ("MP1", "pfet"), ("MN2", "nfet"), ("MP3", "pfet")))
    assert base.predictions["standby_ff_125"] == pytest.approx(expected, rel=1e-12)


# ----------------------------------------------------------------------------
# Worst corners, unequal in both orders
# ----------------------------------------------------------------------------
# Each row moves the threshold or scales the current of one device kind at
# two corners by unequal amounts, so that the first corner is the worst,
# then swaps them.

WORST = [
    (("trip", "mp1_pullup", "powered_peak"), "shift", ("pfet", 0.2), 0.2, 0.15, ("tt_27", "tt_m40")),
    (("n1_hold",), "shift", ("nfet", 0.15), 0.08, 0.02, ("tt_125", "ff_125")),
    (("keeper",), "shift", ("pfet", 0.25), -0.3, -0.25, ("tt_125", "ss_125")),
    (("mp3_pullup",), "shift", ("pfet", 0.25), 0.8, 0.6, ("tt_27", "ff_27")),
    (("n2_keeper",), "shift", ("nfet", 0.15), -0.3, -0.25, ("tt_125", "ss_125")),
    (("mn2_pulldown",), "gain", ("nfet", 0.15), 0.35, 0.45, ("tt_27", "ff_27")),
    (("gate_release",), "gain", ("pfet", 0.25), 0.1, 0.2, ("tt_27", "ff_27")),
    (("gate_coupling",), "shift", ("nfet", 0.18), 0.2, 0.15, ("tt_27", "tt_m40")),
    (("gate_sag",), "gain", ("nfet", 10.0), 3.0, 2.0, ("tt_27", "ss_m40")),
]


@pytest.mark.parametrize("names, how, device, worse, other, pair",
                         [(*row[:5], pair) for row in WORST for pair in (row[5], row[5][::-1])])
def test_conditions_bind_at_the_worst_corner(names, how, device, worse, other, pair):
    first, second = pair
    kind, l = device
    curves = ChainCurves(**{how: {(first, kind, l): worse, (second, kind, l): other}})
    result = run(curves=curves)
    for name in names:
        assert condition(result, name).corner == first, name
    if "powered_peak" in names:
        assert f"powered peak at {first}" in result.window["bounds"]


# ----------------------------------------------------------------------------
# Least sizes, just met and just missed
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device, name", [("MN", "plateau"), ("MP3", "mp3_pullup"), ("MN2", "mn2_pulldown"),
                                          ("MP1", "trip"), ("MC", "gate_coupling")])
def test_chain_devices_take_the_fewest_fingers(tmp_path, base, device, name):
    fingers = base.sizes[device]["fingers"]
    assert fingers > 1
    assert condition(run(overridden(tmp_path, device, fingers)), name).met
    missed = run(overridden(tmp_path, device, fingers - 1))
    assert name in [entry.name for entry in missed.missed()]


def test_gate_release_just_met_and_missed(tmp_path, base):
    """MP3 out-drives MG by the keeper margin, or the sizes are refused. The
    keepers are held at one finger, because a margin that far up would make
    the long MN3 a load that no C1 can carry."""
    fight = condition(base, "gate_release")
    assert base.sizes["MG"] == {"w": 1.2, "l": 10.0, "fingers": 1}
    ratio = fight.value / fight.bound * 10.0
    pinned = "".join(f'\n[overrides.{device.lower()}]\ndevice  = "{device}"\nfingers = 1\n'
                     'reason  = "the keeper of the base"\n' for device in ("MN3", "MP2"))
    results = []
    for name, scale in (("under.toml", 0.99), ("over.toml", 1.01)):
        path = changed(tmp_path, name, keeper=f"{ratio * scale:.9g}")
        path.write_text(path.read_text() + pinned)
        results.append(run(path))
    assert condition(results[0], "gate_release").met
    assert "gate_release" in [entry.name for entry in results[1].missed()]


def test_gate_coupling_lifts_the_gate_by_the_capacitive_divider(base):
    """MC / (MC + MN's gate) of the VDD rise, by hand from the base's sizes."""
    cox = size.oxide("pfet")[1], size.oxide("nfet")[1]
    mc, mn = base.sizes["MC"], base.sizes["MN"]
    coupled = mc["w"] * mc["l"] * mc["fingers"] * cox[0]
    load = mn["w"] * mn["l"] * mn["fingers"] * cox[1]
    lifted = condition(base, "gate_coupling").value
    assert lifted == pytest.approx((3.6 - 0.5 - 1.8) * coupled / (coupled + load), rel=1e-9)


def test_spike_current_just_carried_and_not(tmp_path, base):
    """A spike current that MN carries with just under and just over the
    whole VDD rise on its gate. Just under, MC grows past the finger bound
    as the divider nears one."""
    curves = ChainCurves()
    mn = base.sizes["MN"]
    rise = 3.6 - 0.5 - 1.8
    carried = min(size.drain(curves, corner, "nfet", mn["w"] * mn["fingers"], mn["l"], rise, 3.1)
                  for corner in curves.corners())
    with pytest.raises(size.SizingError, match=r"under.toml: MC: 2000 fingers give less than"):
        run(changed(tmp_path, "under.toml", spike_current=f'"{carried * 0.98:.9g} A"'))
    with pytest.raises(size.SizingError, match=r"over.toml: gate coupling: MN needs [\d.]+ V on its gate"):
        run(changed(tmp_path, "over.toml", spike_current=f'"{carried * 1.02:.9g} A"'))
    assert condition(run(changed(tmp_path, spike_current=f'"{carried * 0.5:.9g} A"')), "gate_coupling").met


def test_gate_sag_by_hand(base):
    """MN's gate and MC times the switching VDD over the pull-downs' current,
    by hand at the corner where the condition binds."""
    sag = condition(base, "gate_sag")
    curves = ChainCurves()
    mn3, mg = base.sizes["MN3"], base.sizes["MG"]
    pull = (size.drain(curves, sag.corner, "nfet", mn3["w"] * mn3["fingers"], mn3["l"], 3.0, 1.5)
            + size.drain(curves, sag.corner, "nfet", mg["w"] * mg["fingers"], mg["l"], 1.8, 1.5))
    cox = size.oxide("pfet")[1], size.oxide("nfet")[1]
    mc, mn = base.sizes["MC"], base.sizes["MN"]
    load = mc["w"] * mc["l"] * mc["fingers"] * cox[0] + mn["w"] * mn["l"] * mn["fingers"] * cox[1]
    assert sag.value == pytest.approx(load * 3.0 / pull, rel=1e-9)
    assert sag.bound == pytest.approx(200e-9)


def test_gate_sag_just_met_and_missed(tmp_path, base):
    """MN3 overridden to the most fingers that still keep the sag, and one
    more."""
    sag = condition(base, "gate_sag")
    curves = ChainCurves()
    mn3, mg = base.sizes["MN3"], base.sizes["MG"]
    finger = size.drain(curves, sag.corner, "nfet", mn3["w"], mn3["l"], 3.0, 1.5)
    other = size.drain(curves, sag.corner, "nfet", mg["w"] * mg["fingers"], mg["l"], 1.8, 1.5)
    most = math.floor((sag.value * (finger * mn3["fingers"] + other) / sag.bound - other) / finger)
    assert most >= 1
    assert condition(run(overridden(tmp_path, "MN3", most)), "gate_sag").met
    missed = run(overridden(tmp_path, "MN3", most + 1, "more.toml"))
    assert "gate_sag" in [entry.name for entry in missed.missed()]


def test_keepers_take_the_fewest_fingers(tmp_path, base):
    """MN3 holds the clamp gate and MP2 holds n2, both by the keeper margin.
    MN3 is held at one finger while MP2's margin is probed, because MN3 is
    long and weak, and a margin that far up would make its gate a load that
    no C1 can carry."""
    pinned = '\n[overrides.pinned]\ndevice  = "MN3"\nfingers = 1\nreason  = "the keeper of the base"\n'
    for device, name, other in (("MN3", "keeper", ""), ("MP2", "n2_keeper", pinned)):
        held = condition(base, name)
        ratio = held.value / held.bound * 10.0
        assert base.sizes[device]["fingers"] == 1
        for scale, fingers in ((0.99, 1), (1.01, 2)):
            path = changed(tmp_path, keeper=f"{ratio * scale:.9g}")
            path.write_text(path.read_text() + other)
            assert run(path).sizes[device]["fingers"] == fingers


def test_first_stage_window_just_open_and_shut(tmp_path, base):
    """The hold margin of n1 just inside and just past the ratio that the
    trip leaves MP1."""
    ratio = base.ratio
    assert ratio["least"] < ratio["most"]
    shut = 1.2 * ratio["most"] / ratio["least"]
    inside = run(changed(tmp_path, n1_hold=f"{shut * 0.99:.9g}"))
    assert inside.missed() == []
    mp1, mn1 = inside.sizes["MP1"]["fingers"], inside.sizes["MN1"]["fingers"]
    assert ratio["least"] <= mp1 / mn1 <= inside.ratio["most"]
    with pytest.raises(size.SizingError, match=r"variant.toml: first stage: MP1 needs [\d.]+ fingers a finger "
                                               r"of MN1 to trip at 1.2 V above rc with margin 1.6, but MN1 holds "
                                               rf"n1 at {ratio['corner']}"):
        run(changed(tmp_path, n1_hold=f"{shut * 1.01:.9g}"))


def test_powered_bound_sets_the_fewest_segments(tmp_path, base):
    """A powered margin that puts the powered bound just under and just over
    whole R1 segments."""
    trips = {corner: value for corner, kind, value in base.corners if kind == "trip"}
    taus = {corner: value for corner, kind, value in base.corners if kind == "tau"}
    unit = base.window["unit"]
    factor = {corner: taus[corner] / taus["tt_27"] for corner in taus}

    def bound_for(lower):
        def excess(peak):
            return max(100e-9 * trip / (peak - 1.8 - trip) / factor[corner] for corner, trip in trips.items()) - lower
        return optimize.brentq(excess, 1.8 + max(trips.values()) + 1e-6, 3.6)

    # MC held at the base's size, because the powered margin also sets the
    # gate coupling and through MP3's load every stage of the chain
    pinned = f'\n[overrides.pinned]\ndevice  = "MC"\nfingers = {base.sizes["MC"]["fingers"]}\nreason  = "chain of the base"\n'
    # one segment's tau, so that the peak stays above VDD plus the trip
    # voltage; the hold's own bound lies below it
    assert base.window["bounds"]["hold at ss_125"] < 0.99 * unit
    for scale, expected in ((0.99, 1), (1.01, 2)):
        peak = bound_for(unit * scale)
        path = changed(tmp_path, powered=f'"{(3.6 - peak) * 1e3:.6f} mV"')
        path.write_text(path.read_text() + pinned)
        result = run(path)
        assert result.sizes["R1"]["segments"] == expected
        assert condition(result, "powered_peak").met


def test_powered_room_just_left_and_gone(tmp_path):
    """The powered bound just above and just below VDD plus the trip voltage."""
    room = 3.6 - 1.8 - 1.2
    inside = run(changed(tmp_path, powered=f'"{(room - 1e-3) * 1e3:.6f} mV"'))
    assert inside.missed() == []
    assert condition(inside, "powered_peak").bound == pytest.approx(3.0 + 1e-3)
    with pytest.raises(target.TargetError, match=r"variant.toml: assumptions.trip_voltage: .* leaves no room"):
        run(changed(tmp_path, powered=f'"{(room + 1e-3) * 1e3:.6f} mV"'))


# ----------------------------------------------------------------------------
# Target sections
# ----------------------------------------------------------------------------

LOCKED = {
    "standby_limit":     "standby_current",
    "standby_hot_limit": "standby_current_hot",
    "pulse_limit":       "pulse_peak_vdd",
    "powered_limit":     "pulse_peak_vdd_powered",
    "powerup_limit":     "powerup_clamp_current",
    "turn_on_limit":     "pulse_turn_on",
    "area_limit":        "clamp_area",
}


def test_one_rail_limits_equal_the_locked_limits():
    loaded = target.load(ROOT / "targets" / "rail_clamp_1x.toml")
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "rail_clamp_1x.limits.toml").read_text())["spec"]}
    schema = target.SIZING["chain"]["requirements"]
    for key, name in LOCKED.items():
        row = rows[name]
        written = f"{row['max']} {row['unit']}"
        locked = target.area(written, name) if row["unit"].endswith("m2") else target.quantity(written, schema[key][0], name)
        assert loaded.requirements[key] == pytest.approx(locked, rel=1e-12), key


def test_topologies_take_their_own_keys():
    stacked, chain = target.SIZING["stacked"], target.SIZING["chain"]
    assert "trip_voltage" in chain["assumptions"] and "trip_voltage" not in stacked["assumptions"]
    assert "release_current" in stacked["assumptions"] and "release_current" not in chain["assumptions"]
    for section, shared in target.SHARED.items():
        assert set(shared) <= set(stacked[section]) & set(chain[section])


@pytest.mark.parametrize("section, key, unit, least, greatest", [
    (name, key, unit, least, greatest)
    for name, schema in target.SIZING["chain"].items() for key, (unit, least, greatest) in schema.items()
    if unit not in (int, None, "m2", "m")])
def test_one_rail_section_bounds(section, key, unit, least, greatest):
    raw = tomllib.loads(BASE.read_text())
    for value in (least, greatest):
        raw[section][key] = f"{value:.10g} {unit}"
        target.parse(raw, sizes=False)
    for value in (least * 0.99 - 1e-30, greatest * 1.01):
        raw[section][key] = f"{value:.10g} {unit}"
        with pytest.raises(target.TargetError, match=re.escape(f"{section}.{key}")):
            target.parse(raw, sizes=False)


# ----------------------------------------------------------------------------
# The command
# ----------------------------------------------------------------------------

@pytest.fixture
def fake_data(monkeypatch):
    monkeypatch.setattr(devices, "load", lambda *arguments, **keywords: ChainCurves())


def test_command_writes_the_one_rail_sizes_file(tmp_path, fake_data, capsys):
    out = tmp_path / "sizes.toml"
    assert command.main(["size", str(BASE), "--sizes", str(out), "--report"]) == 0
    printed = capsys.readouterr().out
    assert "First stage" in printed and "Powered hit" in printed and f"wrote {out}" in printed

    written = tomllib.loads(out.read_text())
    assert list(written["sizes"]) == ["first_cut", *target.BLOCKS["rail_clamp_1x"].names()]
    raw = tomllib.loads(BASE.read_text())
    raw["sizes"] = written["sizes"]
    assert not target.parse(raw).first_cut


@pytest.mark.parametrize("case, words", [
    ("one_rail_missing_key.toml", ["missing key 'trip'", "margins"]),
    ("one_rail_no_spike.toml", ["missing key 'spike_current'", "assumptions"]),
    ("one_rail_wrong_unit.toml", ["assumptions.trip_voltage", "not in V"]),
    ("one_rail_garbled.toml", ["not a valid TOML"]),
    ("one_rail_stacked_key.toml", ["assumptions", "unknown key 'release_current'"]),
    ("one_rail_no_room.toml", ["assumptions.trip_voltage", "leaves no room"]),
    ("one_rail_unknown_condition.toml", ["overrides.mn_wide.covers", "cmid_band", "n1_hold"]),
    ("one_rail_unknown_device.toml", ["overrides.mn_wide.device", "MT"]),
])
def test_bad_one_rail_input_leaves_the_sizes_file(tmp_path, fake_data, capsys, case, words):
    refused(tmp_path, capsys, CASES / "size" / case, words)


@pytest.mark.parametrize("name", ["rail_clamp_2x", "rail_clamp_1x"])
def test_committed_sizes_files_are_the_tool_output(name):
    """Each sizes file is exactly what the size command writes from the
    committed device data."""
    path = ROOT / "targets" / f"{name}.toml"
    result = size.size(path)
    assert result.missed() == []
    out = ROOT / "targets" / f"{name}.sizes.toml"
    assert out.read_text() == size.sizes_text(result, out)
