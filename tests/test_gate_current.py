# ----------------------------------------------------------------------------
# test_gate_current.py : bins and gate-current terms of the fet cards
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from hutch_rail import gate_current, sim
from hutch_rail import target as targets

CARDS = CASES / "gate_current"
TARGET = ROOT / "targets" / "rail_clamp_2x.toml"

ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def kit():
    try:
        return sim.kit_library()
    except sim.SimulationError:
        return None


needs_kit = pytest.mark.skipif(kit() is None, reason="the sky130A kit is not installed")


def tiny(name="bins.spice"):
    deck = gate_current.read([f".include {CARDS / name}"], origin=CARDS / name)
    return deck, gate_current.family(deck, "tiny_nfet")


def ngspice_bins(folder, includes, instances, hsa):
    """Card that ngspice 45 binds each instance to, read from showmod."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ng_nomodcheck\n" + ("set ngbehavior=hsa\n" if hsa else ""))
    lines = ["* bins", *includes, "vd d 0 0.1", "vg g 0 0.1", *instances,
             ".control", "op", "showmod all : lmin", ".endc", ".end", ""]
    (folder / "bins.sp").write_text("\n".join(lines))
    output = subprocess.run(["ngspice", "-b", "bins.sp"], cwd=folder, capture_output=True, text=True).stdout
    return {name.lower(): model for name, model in re.findall(r"\bx(\w+):(\S+)", output)}


# ----------------------------------------------------------------------------
# Bin edges
# ----------------------------------------------------------------------------
# Without ngbehavior (as the project ran before the CI time cut): both limits count, within
# 1 nm, and the card read last wins. With hsa only lmin <= l < lmax counts.

@pytest.mark.parametrize("length, project, hsa", [
    (1.0,    "tiny_model.1", "tiny_model.1"),
    (1.99,   "tiny_model.1", "tiny_model.1"),
    (1.9995, "tiny_model.2", "tiny_model.1"),
    (2.0,    "tiny_model.2", "tiny_model.2"),
    (2.01,   "tiny_model.2", "tiny_model.2"),
    (3.0,    "tiny_model.2", None),
])
def test_edge_in_reading_order(length, project, hsa):
    deck, group = tiny()

    assert deck.scale == pytest.approx(1e-6)
    assert gate_current.pick(group, 2, length, deck.scale).name == project
    picked = gate_current.pick(group, 2, length, deck.scale, "hsa")
    assert (picked.name if picked else None) == hsa


@pytest.mark.parametrize("length, project, hsa", [
    (1.99,   "tiny_model.1", "tiny_model.1"),
    (2.0,    "tiny_model.1", "tiny_model.2"),
    (2.0005, "tiny_model.1", "tiny_model.2"),
    (2.01,   "tiny_model.2", "tiny_model.2"),
])
def test_edge_with_upper_bin_read_first(length, project, hsa):
    deck, group = tiny("bins_reversed.spice")

    assert gate_current.pick(group, 2, length, deck.scale).name == project
    assert gate_current.pick(group, 2, length, deck.scale, "hsa").name == hsa


def test_edge_lists_every_bin_that_holds_the_size():
    deck, group = tiny()

    assert [card.name for card in gate_current.touching(group, 2, 2.0, deck.scale)] == ["tiny_model.1", "tiny_model.2"]
    assert [card.name for card in gate_current.touching(group, 2, 1.5, deck.scale)] == ["tiny_model.1"]


@ngspice
@pytest.mark.parametrize("name", ["bins.spice", "bins_reversed.spice"])
@pytest.mark.parametrize("hsa", [False, True], ids=["project", "hsa"])
def test_edges_agree_with_ngspice(tmp_path, name, hsa):
    lengths = [1.0, 1.5, 1.99, 1.9995, 2.0, 2.0005, 2.01, 2.5]
    instances = [f"X{n} d g 0 0 tiny_nfet w=2 l={length}" for n, length in enumerate(lengths)]
    found = ngspice_bins(tmp_path, [f".include {CARDS / name}"], instances, hsa)
    deck, group = tiny(name)

    for n, length in enumerate(lengths):
        assert found[str(n)] == gate_current.pick(group, 2, length, deck.scale, "hsa" if hsa else "project").name


# ----------------------------------------------------------------------------
# Terms
# ----------------------------------------------------------------------------

def test_terms_of_both_bins():
    deck, group = tiny()
    lower, upper = (gate_current.terms(card) for card in group.cards)

    assert lower.switches == {"igcmod": "1", "igbmod": "0"}
    assert lower.tunnelling == {"aigc": "0.43", "bigc": "0.054", "cigc": "0.075"}
    assert lower.gidl == {"agidl": "1E-10", "bgidl": "2.3E9", "cgidl": "0.5", "egidl": "0.8"}
    assert lower.gisl == {} and lower.gidlmod is None and lower.version == "4.8"
    assert upper.switches == {"igcmod": None, "igbmod": None}
    assert upper.tunnelling == {}
    assert upper.gidl["agidl"] == "{1E-10*tiny_tox_mult}" and upper.gidl["lagidl"] == "2E-17"
    assert upper.gisl == {"agisl": "2E-10"} and upper.gidlmod == "1"


def test_continuation_after_a_comment_joins_the_card():
    deck, group = tiny()
    found = group.cards[0].parameters()

    assert found["toxe"] == "{4.148E-9*tiny_tox_mult}"
    assert found["vth0"] == "0.3" and found["egidl"] == "0.8"
    assert group.cards[0].line == 12


def test_values_shown_as_numbers_or_as_written():
    assert gate_current.shown("2.3E9") == "2.3e+09"
    assert gate_current.shown("{1E-10}") == "1e-10"
    assert gate_current.shown("4.148n") == "4.148e-09"
    assert gate_current.shown("{1E-10*tiny_tox_mult}") == "{1E-10*tiny_tox_mult}"
    assert gate_current.number("{0.0 + sky130_fd_pr__nfet_01v8__toxe_mult*4.1e-9}") is None


def test_paragraph_names_devices_with_tunnelling_switched_on():
    deck, _ = tiny()
    findings = gate_current.survey(deck, {"MT": ("tiny_nfet", 2, 1.5, 1), "MS": ("tiny_nfet", 2, 2.5, 1)})
    said = gate_current.tunnelling_paragraph(findings)

    assert [f.card.name for f in findings] == ["tiny_model.1", "tiny_model.2"]
    assert "MT (tiny_model.1, igcmod 1, igbmod 0)" in said and "MS (" not in said

    quiet = gate_current.tunnelling_paragraph(findings[1:])
    assert quiet.startswith("The switches igcmod and igbmod are 0 or absent in every bin")
    assert "only by the subthreshold current" in quiet


def test_page_section_reports_absent_switches_and_expressions():
    deck, _ = tiny()
    findings = gate_current.survey(deck, {"MT": ("tiny_nfet", 2, 1.5, 4), "MS": ("tiny_nfet", 2, 2.5, 1)})
    text = "\n".join(gate_current.corner_section("tt_27", findings, deck.scale))

    assert re.search(r"(?m)^MT +tiny_nfet +2 +1\.5 +4 +tiny_model\.1 +1 +0 +1e-10 ", text)
    assert re.search(r"(?m)^MS +tiny_nfet +2 +2\.5 +1 +tiny_model\.2 +absent +absent +\{1E-10\*tiny_tox_mult\} ", text)
    assert "agisl 2e-10" in text and re.search(r"(?m)^lagidl +absent +2e-17$", text)
    words = " ".join(text.split())
    assert "shown as written" in words and "BSIM4 default of 0" in words


def test_corners_differ_when_a_bin_changes():
    deck, _ = tiny()
    reversed_deck, _ = tiny("bins_reversed.spice")
    devices = {"MT": ("tiny_nfet", 2, 2.0, 1), "MS": ("tiny_nfet", 2, 2.5, 1)}
    surveys = {"tt_27": gate_current.survey(deck, devices), "ss_27": gate_current.survey(reversed_deck, devices)}

    assert gate_current.differences(surveys) == [("MT", "ss_27"), ("MS", "ss_27")]
    assert gate_current.differences({"tt_27": surveys["tt_27"], "ff_27": surveys["tt_27"]}) == []


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_file_is_named(tmp_path):
    with pytest.raises(gate_current.GateCurrentError, match=r"absent\.spice: kit file is missing"):
        gate_current.read([f".include {tmp_path / 'absent.spice'}"], origin=tmp_path / "lib.spice")


def test_missing_nested_file_is_named(tmp_path):
    (tmp_path / "top.spice").write_text(".include models/absent.spice\n")

    with pytest.raises(gate_current.GateCurrentError, match=r"models/absent\.spice: kit file is missing"):
        gate_current.read([f".include {tmp_path / 'top.spice'}"], origin=tmp_path / "lib.spice")


@pytest.mark.parametrize("width, length", [(2, 0.5), (2, 3.5), (0.5, 1.5), (20, 1.5)])
def test_size_in_no_bin(width, length):
    deck, group = tiny()

    with pytest.raises(gate_current.GateCurrentError, match="falls in no bin of tiny_model"):
        gate_current.pick(group, width, length, deck.scale)


def test_garbled_parameter_is_placed():
    deck, group = tiny("garbled.spice")

    with pytest.raises(gate_current.GateCurrentError, match=r"garbled\.spice:11: can't read the value of 'lmin'"):
        gate_current.pick(group, 2, 1.5, deck.scale)


@pytest.mark.parametrize("text, message", [
    (".model tiny_model.1\n", "garbled .model line"),
    ("+ lmin = 1E-6\n", "continuation line with nothing before it"),
    (".subckt tiny_nfet d g s b\n", "is never closed"),
])
def test_garbled_line_fails_the_read(tmp_path, text, message):
    (tmp_path / "cards.spice").write_text("* cards\n" + text)

    with pytest.raises(gate_current.GateCurrentError, match=re.escape(message)):
        gate_current.read([f".include {tmp_path / 'cards.spice'}"], origin=tmp_path / "lib.spice")


def test_bin_limit_written_as_an_expression(tmp_path):
    text = (CARDS / "bins.spice").read_text().replace("lmax = 2E-6", "lmax = {2E-6*tiny_tox_mult}")
    (tmp_path / "cards.spice").write_text(text)
    deck = gate_current.read([f".include {tmp_path / 'cards.spice'}"], origin=tmp_path / "lib.spice")

    with pytest.raises(gate_current.GateCurrentError, match="lmax of tiny_model.1 is '{2E-6"):
        gate_current.pick(gate_current.family(deck, "tiny_nfet"), 2, 1.5, deck.scale)


def test_subcircuit_that_fixes_the_length(tmp_path):
    text = (CARDS / "bins.spice").read_text().replace("l = {l} w = {w}", "l = 1.5 w = {w}")
    (tmp_path / "cards.spice").write_text(text)
    deck = gate_current.read([f".include {tmp_path / 'cards.spice'}"], origin=tmp_path / "lib.spice")

    with pytest.raises(gate_current.GateCurrentError, match="sets l to '1.5'"):
        gate_current.family(deck, "tiny_nfet")


def test_unknown_kit_model():
    deck, _ = tiny()

    with pytest.raises(gate_current.GateCurrentError, match="define no sky130_fd_pr__nfet_01v8"):
        gate_current.family(deck, "sky130_fd_pr__nfet_01v8")


def test_unknown_device_name():
    fets = {"MT": {"w": 4.0, "l": 0.15, "fingers": 300}, "MX": {"w": 1.0, "l": 0.15, "fingers": 1}}

    with pytest.raises(gate_current.GateCurrentError, match="unknown device MX"):
        gate_current.device_models(fets)


def test_unknown_device_in_target_writes_nothing(tmp_path, capsys):
    text = TARGET.read_text() + '\n[sizes.MX]\nw = "1 um"\nl = "0.15 um"\nfingers = 1\n'
    (tmp_path / "target.toml").write_text(text)
    page = tmp_path / "gate_current.rst"

    assert gate_current.main(["--target", str(tmp_path / "target.toml"), "--report", str(page)]) != 0
    assert "MX" in capsys.readouterr().err
    assert not page.exists()


def test_missing_kit_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_kit"))
    page = tmp_path / "gate_current.rst"

    assert gate_current.main(["--report", str(page)]) != 0
    assert "sky130.lib.spice does not exist" in capsys.readouterr().err
    assert not page.exists()


# ----------------------------------------------------------------------------
# The kit
# ----------------------------------------------------------------------------

def card_text(path, name):
    """The card as the file writes it, found without the reader."""
    text = path.read_text()
    start = re.search(rf"(?m)^\.model\s+{re.escape(name)}\s", text).start()
    end = re.compile(r"(?m)^(?!\+)").search(text, text.index("\n", start) + 1).start()
    return text[start:end]


@needs_kit
def test_kit_bins_of_mt_and_mp1_at_tt_27():
    deck = gate_current.read_corner("tt_27")
    nfet = gate_current.family(deck, "sky130_fd_pr__nfet_01v8")
    pfet = gate_current.family(deck, "sky130_fd_pr__pfet_01v8")
    mt = gate_current.pick(nfet, 4, 0.15, deck.scale)
    mp1 = gate_current.pick(pfet, 5, 0.18, deck.scale)

    assert deck.scale == pytest.approx(1e-6)
    assert (mt.name, mp1.name) == ("nshort_model.24", "pshort_model.24")
    assert gate_current.pick(pfet, 5, 0.18, deck.scale, "hsa").name == "pshort_model.15"
    for card in (mt, mp1):
        written = card_text(card.path, card.name)
        found = gate_current.terms(card).switches
        for name in gate_current.SWITCHES:
            match = re.search(rf"\b{name}\s*=\s*(\S+)", written)
            assert found[name] == (match[1] if match else None)


@needs_kit
@ngspice
@pytest.mark.parametrize("hsa", [False, True], ids=["project", "hsa"])
def test_kit_bins_agree_with_ngspice(tmp_path, hsa):
    point = sim.corner("tt_27")
    devices = gate_current.device_models(targets.load(TARGET).fets)
    instances = [f"X{device} d g 0 0 {kit_model} w={w:g} l={l:g}" for device, (kit_model, w, l, _) in devices.items()]
    found = ngspice_bins(tmp_path, sim.model_lines(point), instances, hsa)
    findings = gate_current.survey(gate_current.read_corner("tt_27"), devices)

    for finding in findings:
        expected = finding.hsa if hsa else finding.card
        assert found[finding.device.lower()].split(":")[-1] == expected.name


@needs_kit
def test_report_of_the_block(tmp_path, capsys):
    page = tmp_path / "gate_current.rst"

    assert gate_current.main(["--report", str(page)]) == 0
    text = page.read_text()
    printed = capsys.readouterr().out

    assert text.splitlines()[4].startswith(".. Generated by hutch_rail.gate_current")
    assert "1. Design" in text and "3. Bins at tt_27" in text and "6. Command" in text
    fets = targets.load(TARGET).fets
    assert re.search(rf"(?m)^MT +sky130_fd_pr__nfet_01v8 +4 +0\.15 +{fets['MT']['fingers']} +nshort_model\.24 +0 +0 ", text)
    assert re.search(rf"(?m)^MP1 +sky130_fd_pr__pfet_01v8 +5 +0\.18 +{fets['MP1']['fingers']} +pshort_model\.24 +0 +0 ", text)
    assert "The process corners tt_27, ss_27 and ff_27 give the same bins and terms." in printed


@needs_kit
def test_report_at_a_named_corner(tmp_path):
    page = tmp_path / "gate_current.rst"

    assert gate_current.main(["--corner", "ss_27", "ff_125", "--report", str(page)]) == 0
    text = page.read_text()
    assert "3. Bins at ss_27" in text and "4. Bins at ff_125" in text and "Bins at tt_27" not in text
