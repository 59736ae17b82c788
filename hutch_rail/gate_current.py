# ----------------------------------------------------------------------------
# gate_current.py : gate-current terms of the loaded fet model cards
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import sim
from . import target as targets

ROOT = Path(__file__).resolve().parent.parent

KIT_MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
PROCESS_CORNERS = ("tt_27", "ss_27", "ff_27")
WIDTH = 90
KEEP = "\u00a0"

SWITCHES   = ("igcmod", "igbmod")
TUNNELLING = ("aigc", "bigc", "cigc", "aigs", "bigs", "cigs", "aigd", "bigd", "cigd",
              "aigsd", "bigsd", "cigsd", "nigc", "pigcd", "dlcig", "dlcigd", "poxedge",
              "ntox", "toxref", "aigbacc", "bigbacc", "cigbacc", "nigbacc",
              "aigbinv", "bigbinv", "cigbinv", "eigbinv", "nigbinv")
GIDL       = ("agidl", "bgidl", "cgidl", "egidl", "rgidl", "kgidl", "fgidl")
GISL       = ("agisl", "bgisl", "cgisl", "egisl", "rgisl", "kgisl", "fgisl")
LIMITS     = ("lmin", "lmax", "wmin", "wmax")
SIZE_TERMS = "lwp"

# ngspice 45 takes a size within 1 nm of a bin limit as on it
EDGE = 1e-9

NUMBER = re.compile(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
COMMENT = re.compile(r"(?:;|(?<=\s)\$).*$")
NAME = re.compile(r"[A-Za-z_]\w*")
PAIR = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*")
PLAIN = re.compile(r"[^\s={}'\"]+")


class GateCurrentError(RuntimeError):
    pass


@dataclass
class Card:
    name: str
    body: str
    path: Path
    line: int
    scope: str | None
    found: dict | None = field(default=None, repr=False)

    def where(self):
        return f"{self.path}:{self.line}"

    def parameters(self):
        if self.found is None:
            self.found = pairs(self.body, self.where())
        return self.found


@dataclass
class Subcircuit:
    name: str
    path: Path
    line: int
    elements: list = field(default_factory=list)


@dataclass
class Deck:
    files: list
    cards: list
    subcircuits: dict
    scale: float
    repeated: set


@dataclass
class Family:
    kit_model: str
    model: str
    scope: str | None
    cards: list
    subcircuit: Subcircuit | None


@dataclass
class Terms:
    version: str | None
    switches: dict
    gidlmod: str | None
    tunnelling: dict
    gidl: dict
    gisl: dict


@dataclass
class Finding:
    device: str
    kit_model: str
    model: str
    w: float
    l: float
    fingers: int
    card: Card
    terms: Terms
    touching: list
    hsa: Card | None


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def number(text):
    """A plain SPICE number as a float, or None for an expression."""
    text = text.strip()
    if len(text) > 1 and text[0] in "{'\"" and text[-1] in "}'\"":
        text = text[1:-1].strip()
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    value = float(match[1])
    if match[2]:
        value *= SUFFIXES[match[2].lower()]
    return value


def shown(text):
    value = number(text)
    return text if value is None else f"{value:.4g}"


def pairs(text, where):
    """The name = value pairs of a card, with values as written."""
    found = {}
    text = text.rstrip()
    position = 0
    while position < len(text):
        match = PAIR.match(text, position)
        if not match:
            raise GateCurrentError(f"{where}: can't read a parameter at '{text[position:position + 30].strip()}'")
        name, position = match[1], match.end()
        if position == len(text):
            raise GateCurrentError(f"{where}: parameter '{name}' has no value")
        start = position
        if text[position] == "{":
            depth = 0
            for position in range(start, len(text)):
                depth += {"{": 1, "}": -1}.get(text[position], 0)
                if depth == 0:
                    break
            if depth:
                raise GateCurrentError(f"{where}: the value of '{name}' opens a brace that never closes")
            position += 1
        elif text[position] in "'\"":
            close = text.find(text[position], position + 1)
            if close < 0:
                raise GateCurrentError(f"{where}: the value of '{name}' opens a quote that never closes")
            position = close + 1
        else:
            value = PLAIN.match(text, position)
            if not value:
                raise GateCurrentError(f"{where}: can't read the value of '{name}'")
            position = value.end()
        if position < len(text) and not text[position].isspace():
            raise GateCurrentError(f"{where}: can't read the value of '{name}' at '{text[start:position + 10]}'")
        found[name.lower()] = text[start:position]
    return found


# ----------------------------------------------------------------------------
# Loaded files
# ----------------------------------------------------------------------------

def logical_lines(path):
    """Lines with their '+' continuations joined and comments dropped."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise GateCurrentError(f"{path}: kit file is missing") from None
    except IsADirectoryError:
        raise GateCurrentError(f"{path}: is a folder, not a kit file") from None
    lines = []
    for count, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = COMMENT.sub("", line).rstrip()
        if line.startswith("+"):
            if not lines:
                raise GateCurrentError(f"{path}:{count}: continuation line with nothing before it")
            lines[-1][2] += " " + line[1:]
        elif line:
            lines.append([path, count, line])
    return lines


def library_section(path, name):
    lines, inside = [], False
    for entry in logical_lines(path):
        words = entry[2].lower().split()
        if words[:2] == [".lib", name.lower()] and len(words) == 2:
            inside = True
        elif words[:1] == [".endl"] and inside:
            return lines
        elif inside:
            lines.append(entry)
    raise GateCurrentError(f"{path}: no library section {name}")


def read(lines, origin=None):
    """Follows a corner section's lines through every file that it includes."""
    origin = Path(origin) if origin else sim.kit_library()
    deck = Deck([], [], {}, 1.0, set())
    open_subcircuits = []

    def visit(path, count, line):
        words = line.split()
        head = words[0].lower()
        where = f"{path}:{count}"

        if head in (".include", ".inc", ".lib") and len(words) < 2:
            raise GateCurrentError(f"{where}: '{head}' names no file")
        if head in (".include", ".inc"):
            included = path.parent / words[1].strip("\"'")
            deck.files.append(included)
            for entry in logical_lines(included):
                visit(*entry)
        elif head == ".lib" and len(words) >= 3:
            library = path.parent / words[1].strip("\"'")
            deck.files.append(library)
            for entry in library_section(library, words[2]):
                visit(*entry)
        elif head == ".subckt":
            if len(words) < 2:
                raise GateCurrentError(f"{where}: '.subckt' has no name")
            open_subcircuits.append(Subcircuit(words[1].lower(), path, count))
        elif head == ".ends":
            if not open_subcircuits:
                raise GateCurrentError(f"{where}: '.ends' with no open '.subckt'")
            closed = open_subcircuits.pop()
            if closed.name in deck.subcircuits:
                deck.repeated.add(closed.name)
            deck.subcircuits.setdefault(closed.name, closed)
        elif head == ".model":
            if len(words) < 3 or not NAME.fullmatch(words[2]):
                raise GateCurrentError(f"{where}: garbled .model line, no name and type in '{line[:60]}'")
            body = line.split(None, 3)[3] if len(words) > 3 else ""
            if body.startswith("(") and body.endswith(")"):
                body = body[1:-1]
            scope = open_subcircuits[-1].name if open_subcircuits else None
            deck.cards.append(Card(words[1].lower(), body, path, count, scope))
        elif head in (".option", ".options"):
            match = re.search(r"(?i)\bscale\s*=\s*(\S+)", line)
            if match:
                scale = number(match[1])
                if scale is None or scale <= 0:
                    raise GateCurrentError(f"{where}: can't read scale '{match[1]}'")
                deck.scale = scale
        elif not head.startswith(".") and open_subcircuits:
            open_subcircuits[-1].elements.append((path, count, line))

    for line in lines:
        if line.strip():
            visit(origin, 0, line.strip())
    if open_subcircuits:
        opened = open_subcircuits[-1]
        raise GateCurrentError(f"{opened.path}:{opened.line}: '.subckt {opened.name}' is never closed")
    return deck


def read_corner(name):
    try:
        return read(sim.model_lines(sim.corner(name)))
    except sim.SimulationError as error:
        raise GateCurrentError(str(error)) from None


# ----------------------------------------------------------------------------
# Bins
# ----------------------------------------------------------------------------

def family(deck, kit_model):
    """The cards that an instance of a kit device can be binned to."""
    kit_model = kit_model.lower()
    subcircuit = deck.subcircuits.get(kit_model)
    if kit_model in deck.repeated:
        raise GateCurrentError(f"the loaded files define subcircuit {kit_model} more than once")
    model, scope = kit_model, None
    if subcircuit:
        transistors = [entry for entry in subcircuit.elements if entry[2][:1] in "mM"]
        if len(transistors) != 1:
            raise GateCurrentError(f"{subcircuit.path}:{subcircuit.line}: subcircuit {kit_model} holds "
                                   f"{len(transistors)} transistors, expected one")
        path, count, line = transistors[0]
        flat = re.sub(r"\s*=\s*", "=", line)
        first = re.search(r"\s\w+=", flat)
        head = (flat[:first.start()] if first else flat).split()
        if len(head) != 6:
            raise GateCurrentError(f"{path}:{count}: can't read the model of '{line[:60]}'")
        model, scope = head[5].lower(), kit_model
        sizes = pairs(flat[first.start():] if first else "", f"{path}:{count}")
        for size in ("l", "w"):
            if sizes.get(size, "").strip("{}'\"") != size:
                raise GateCurrentError(f"{path}:{count}: {kit_model} sets {size} to '{sizes.get(size)}', "
                                       f"not the instance's {size}, so its bin can't be found from the size")

    binned = re.compile(rf"{re.escape(model)}\.\d+")
    local = [card for card in deck.cards if card.scope == scope and (binned.fullmatch(card.name) or card.name == model)]
    if not local and scope:
        scope = None
        local = [card for card in deck.cards if card.scope is None and (binned.fullmatch(card.name) or card.name == model)]
    if not local:
        if not subcircuit:
            raise GateCurrentError(f"the loaded cards define no {kit_model}, neither a subcircuit nor a model")
        raise GateCurrentError(f"the loaded cards have no .model {model} for {kit_model}")
    return Family(kit_model, model, scope, local, subcircuit)


def limits(card):
    found = card.parameters()
    values = []
    for name in LIMITS:
        if name not in found:
            raise GateCurrentError(f"{card.where()}: binned card {card.name} has no {name}")
        value = number(found[name])
        if value is None:
            raise GateCurrentError(f"{card.where()}: {name} of {card.name} is '{found[name]}', not a number")
        values.append(value)
    return values


def closed(value, least, greatest):
    return abs(value - least) < EDGE or abs(value - greatest) < EDGE or least < value < greatest


def half_open(value, least, greatest):
    value, least, greatest = numpy.float32(value), numpy.float32(least), numpy.float32(greatest)
    return bool(least <= value < greatest)


def touching(group, w, l, scale):
    """Cards whose limits hold the size, both ends included, in load order."""
    binned = [card for card in group.cards if card.name != group.model]
    if not binned:
        return group.cards[-1:]
    held = []
    for card in binned:
        lmin, lmax, wmin, wmax = limits(card)
        if closed(l * scale, lmin, lmax) and closed(w * scale, wmin, wmax):
            held.append(card)
    return held


def pick(group, w, l, scale, rule="project"):
    """The card that ngspice 45 binds an instance of size w x l (um) to.

    Without ngbehavior=hsa (rule "project", as the project ran before
    the CI time cut; it now sets hsa), ngspice 45 counts both
    limits as inside, within 1 nm, and the card read last wins on a shared
    edge. With hsa it first keeps the subcircuit's cards with
    lmin <= l < lmax and wmin <= w < wmax, compared in single precision.
    """
    held = touching(group, w, l, scale)
    if rule == "hsa" and group.scope:
        kept = []
        for card in held:
            if card.name == group.model:
                kept.append(card)
                continue
            lmin, lmax, wmin, wmax = limits(card)
            if half_open(l * scale, lmin, lmax) and half_open(w * scale, wmin, wmax):
                kept.append(card)
        held = kept
    if not held:
        if rule != "project":
            return None
        raise GateCurrentError(f"{group.kit_model} w={w:g} l={l:g} um (scale {scale:g}) falls in no bin "
                               f"of {group.model}, among {len(group.cards)} cards from {group.cards[0].path}")
    return held[-1]


# ----------------------------------------------------------------------------
# Terms
# ----------------------------------------------------------------------------

def sized(found, names):
    """The named parameters and their l, w and p size terms, in card order."""
    wanted = set(names) | {prefix + name for name in names for prefix in SIZE_TERMS}
    return {name: value for name, value in found.items() if name in wanted}


def terms(card):
    found = card.parameters()
    return Terms(
        version=found.get("version"),
        switches={name: found.get(name) for name in SWITCHES},
        gidlmod=found.get("gidlmod"),
        tunnelling=sized(found, TUNNELLING),
        gidl=sized(found, GIDL),
        gisl=sized(found, GISL),
    )


def device_models(fets):
    """Device name to (kit model, w, l, fingers) for the target's fets."""
    devices = {}
    for device, size in fets.items():
        if device not in targets.FETS:
            raise GateCurrentError(f"unknown device {device}: known are {', '.join(targets.FETS)}")
        devices[device] = (KIT_MODELS[targets.FETS[device]], size["w"], size["l"], size["fingers"])
    return devices


def survey(deck, devices):
    findings = []
    for device, (kit_model, w, l, fingers) in devices.items():
        group = family(deck, kit_model)
        card = pick(group, w, l, deck.scale)
        findings.append(Finding(device, kit_model, group.model, w, l, fingers, card, terms(card),
                                touching(group, w, l, deck.scale), pick(group, w, l, deck.scale, "hsa")))
    return findings


def signature(findings):
    """What the report shows of a corner, for comparing corners."""
    return [(f.device, f.card.name, str(f.card.path), f.terms.version, tuple(f.terms.switches.items()),
             f.terms.gidlmod, tuple(f.terms.tunnelling.items()), tuple(f.terms.gidl.items()),
             tuple(f.terms.gisl.items())) for f in findings]


def differences(surveys):
    """Devices whose bin or terms differ between the surveyed corners."""
    names = list(surveys)
    first = signature(surveys[names[0]])
    found = []
    for name in names[1:]:
        for mine, theirs in zip(first, signature(surveys[name])):
            if mine != theirs:
                found.append((mine[0], name))
    return found


# ----------------------------------------------------------------------------
# Findings in words
# ----------------------------------------------------------------------------

def listing(names):
    names = list(dict.fromkeys(names))
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def switch_on(text):
    value = number(text) if text is not None else 0.0
    return value is None or value != 0


def distinct(findings):
    return list({(f.device, f.card.name): f for f in findings}.values())


def tunnelling_paragraph(findings):
    findings = distinct(findings)
    on = [f for f in findings if any(switch_on(f.terms.switches[name]) for name in SWITCHES)]
    absent = any(f.terms.switches[name] is None for f in findings for name in SWITCHES)
    unused = any(f.terms.tunnelling for f in findings)
    if not on:
        return ("The switches igcmod and igbmod are 0" + (" or absent" if absent else "") +
                " in every bin that the block uses, so ngspice computes no gate tunnelling current "
                "for any of its transistors" +
                (", and the tunnelling parameters that the cards write (aigc, aigbacc and the rest) "
                 "go unused" if unused else "") +
                ". The capacitor mid node cmid is therefore biased only by the subthreshold current "
                "of the diode-connected pfet stack MS1 to MS4, not by gate current as in the "
                "reference paper, and the stack must be sized from that current.")
    named = listing(f"{f.device} ({f.card.name}, " +
                    ", ".join(f"{name} {f.terms.switches[name] or 'absent'}" for name in SWITCHES) + ")"
                    for f in on)
    return (f"Gate tunnelling current is not switched off in the bins of {named}. ngspice computes "
            "gate current for these devices, so the capacitor mid node cmid is biased by gate "
            "current as well as by the subthreshold current of the pfet stack MS1 to MS4.")


def no_gidl(found):
    agidl = number(found.gidl.get("agidl", "0"))
    return set(found.gidl) <= set(GIDL) and agidl is not None and agidl <= 0


def gidl_paragraph(findings):
    findings = distinct(findings)
    plain = [f.device for f in findings if no_gidl(f.terms)]
    sized_devices = [f.device for f in findings if set(f.terms.gidl) - set(GIDL)]
    sentences = ["GIDL and GISL flow from drain or source into the bulk, not through the gate, and "
                 "BSIM4 sets them to zero where the sized agidl, bgidl or cgidl is not positive."]
    if plain:
        sentences.append(f"The bins of {listing(plain)} write agidl as zero or below with no size "
                         "terms, so those devices have none.")
    if sized_devices:
        sentences.append(f"The bins of {listing(sized_devices)} add l, w and p size terms to the "
                         "GIDL parameters, so their sized values differ from the plain ones above.")
    if not any(f.terms.gisl for f in findings):
        versions = sorted({f.terms.version for f in findings if f.terms.version})
        if versions == ["4.5"]:
            sentences.append("No bin writes a GISL parameter. The cards are version 4.5, which "
                             "ngspice runs as BSIM4v5; that version has no GISL parameters and "
                             "computes the source-side current from the GIDL ones.")
        else:
            sentences.append("No bin writes a GISL parameter, and BSIM4 then takes the GIDL values "
                             "for the source side.")
    if not any(f.terms.gidlmod for f in findings):
        sentences.append("No bin writes gidlmod, so the default GIDL model applies.")
    return " ".join(sentences)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def prose(*sentences):
    text = textwrap.fill(" ".join(sentences), WIDTH, break_on_hyphens=False)
    return [text.replace(KEEP, " "), ""]


def whole(text):
    return text.replace(" ", KEEP)


def heading(index, text):
    title = f"{index}. {text}"
    return [title, "=" * len(title), ""]


def grid(header, rows):
    rows = [tuple(str(cell) for cell in row) for row in rows]
    widths = [max(len(row[n]) for row in (header, *rows)) for n in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule, ""]


def relative(path):
    try:
        return str(Path(path).relative_to(sim.kit_library().parent))
    except ValueError:
        return str(path)


def switch_cell(text):
    return "absent" if text is None else shown(text)


def device_rows(findings):
    rows = []
    for f in findings:
        gidl, gisl = f.terms.gidl, f.terms.gisl
        written = ", ".join(f"{name} {shown(gisl[name])}" for name in GISL[:4] if name in gisl)
        rows.append((f.device, f.kit_model, f"{f.w:g}", f"{f.l:g}", f.fingers, f.card.name,
                     switch_cell(f.terms.switches["igcmod"]), switch_cell(f.terms.switches["igbmod"]),
                     *(shown(gidl[name]) if name in gidl else "absent" for name in GIDL[:4]),
                     written or ("size terms only" if gisl else "absent")))
    return rows


def parameter_rows(findings):
    used = list({f.card.name: f for f in findings}.values())
    names = []
    for f in used:
        written = {**f.terms.tunnelling, **f.terms.gidl, **f.terms.gisl}
        names += [name for name in written if name not in names and name not in GIDL[:4] + GISL[:4]]
    if any(f.terms.gidlmod for f in used):
        names.append("gidlmod")
    rows = []
    for name in names:
        cells = []
        for f in used:
            value = {**f.terms.tunnelling, **f.terms.gidl, **f.terms.gisl, "gidlmod": f.terms.gidlmod}.get(name)
            cells.append("absent" if value is None else shown(value))
        rows.append((name, *cells))
    return [f.card.name for f in used], rows


def expressions(findings):
    written = []
    for f in findings:
        for group in (f.terms.switches, f.terms.tunnelling, f.terms.gidl, f.terms.gisl):
            written += [value for value in group.values() if value is not None and number(value) is None]
    return written


def edge_section(findings):
    on_edge = [f for f in findings if len(f.touching) > 1]
    lines = prose("ngspice compares the instance's l and w, multiplied by the scale option, with lmin, "
                  "lmax, wmin and wmax of each card in metres. Without ngbehavior, a size within 1 nm "
                  "of either limit counts as inside, so a size on a shared edge is held by more than "
                  "one card and the card read last wins; this page follows that rule, under which the "
                  "project's own runs were made before the CI time cut. With ngbehavior=hsa, as the kit's own "
                  f"spinit sets, ngspice keeps only the cards with {whole('lmin <= l < lmax')} and {whole('wmin <= w < wmax')}. "
                  "signoff's runs and, since that cut (report CI time, section 3.5), the project's own runs "
                  "set hsa, so they use the bins of the last column of the table below. The tests check both rules against "
                  "ngspice 45 for the block's devices.")
    if not on_edge:
        return lines + prose("No device of the block sits on a bin edge, so both rules give the same bins.")
    lines += prose("The devices that sit on a bin edge are listed in the following table, with the "
                   "numbers of the bins that hold them.")
    rows = [(f.device, f"{f.w:g}", f"{f.l:g}", ", ".join(card.name.rsplit(".", 1)[-1] for card in f.touching),
             f.card.name, f.hsa.name if f.hsa else "none") for f in on_edge]
    lines += grid(("Device", "w", "l", "Bins holding it", "Without ngbehavior", "With hsa"), rows)
    moved = [f for f in on_edge if f.hsa and f.hsa is not f.card]
    if not moved:
        return lines
    if all(terms(f.hsa).switches == f.terms.switches for f in moved):
        said = ("The bins taken with hsa write the same igcmod and igbmod, so the finding below "
                "does not depend on the rule")
    else:
        said = ("The bins taken with hsa write other igcmod or igbmod values, so the finding below "
                "holds for the rule without ngbehavior only")
    differing = [f.device for f in moved if terms(f.hsa).gidl != f.terms.gidl]
    if differing:
        said += f"; their GIDL parameters differ for {listing(differing)}"
    return lines + prose(said + ".")


def corner_section(corner, findings, scale):
    files = sorted({relative(f.card.path) for f in findings})
    lines = prose(f"At {corner} the cards come from {listing(files)}, with sizes scaled by {scale:g} "
                  "as the kit's option sets. Each device, its bin, the bin's gate-current switches "
                  "and its GIDL parameters are listed in the following table. The width w and "
                  "length l are per finger in um, and MS stands for each of MS1 to MS4.")
    lines += grid(("Device", "Kit model", "w", "l", "Fingers", "Bin", "igcmod", "igbmod",
                   "agidl", "bgidl", "cgidl", "egidl", "GISL"), device_rows(findings))
    notes = ["Values in braces are written in the card as expressions and are shown as written; "
             "ngspice evaluates them with the corner's parameters." if expressions(findings) else
             "Every value is written in the card as a plain number."]
    if any(value is None for f in findings for value in f.terms.switches.values()):
        notes.append("An absent switch is left at its BSIM4 default of 0.")
    lines += prose(*notes)
    names, rows = parameter_rows(findings)
    if rows:
        lines += prose("The gate tunnelling parameters that each bin writes, and the size terms of "
                       "its GIDL and GISL parameters, are listed in the following table.")
        lines += grid(("Parameter", *names), rows)
    return lines


def report(target, decks, surveys, shown_corners, changed, command):
    title = "Gate current terms in the model cards"
    first = surveys[shown_corners[0]]
    every = [finding for corner in shown_corners for finding in surveys[corner]]
    lines = ["=" * len(title), title, "=" * len(title), "",
             ".. Generated by hutch_rail.gate_current. Rerun the command below, not an editor.", ""]

    # design
    models = {f.kit_model: f.model for f in first}
    micro = sorted({path.name for deck in decks.values() for path in deck.files
                    if any(path.name.startswith(kit_model + "__") for kit_model in models)})
    lines += heading(1, "Design")
    lines += prose(f"The bias stack of {target.name}, four diode-connected pfet_01v8 devices MS1 to "
                   "MS4, holds the capacitor mid node cmid between the stacked MiMs. The reference "
                   "paper (Design of 2xVDD-Tolerant Power-Rail ESD Clamp Circuit With Consideration "
                   "of Gate Leakage Current in 65-nm CMOS Technology, Section III) biases the nodes "
                   "between its MOS capacitors by their gate current instead, started by the "
                   "gate-to-bulk current of its diode-connected pfets. Whether any gate current "
                   "exists in simulation is set by igcmod and igbmod in the BSIM4 cards that ngspice "
                   "binds each transistor to, so this page reads the cards that the kit's corner "
                   "sections load and lists their gate-current terms for every device and bin of "
                   "the block.")
    lines += prose(f"The kit's subcircuits bind "
                   f"{listing(f'{kit_model} to {model}' for kit_model, model in models.items())}, "
                   "each a set of numbered bins.",
                   f"The corner sections also load {listing(micro)}." if micro else
                   "No corner section loads the micro-binned files of these devices "
                   f"({next(iter(models))}__tt.pm3.spice and the like), so they are not read.")

    # bins
    index = 2
    lines += heading(index, "Bin selection") + edge_section(first)
    for corner in shown_corners:
        index += 1
        lines += heading(index, f"Bins at {corner}") + corner_section(corner, surveys[corner], decks[corner].scale)

    # corners
    index += 1
    lines += heading(index, "Process corners")
    if not changed:
        lines += prose(f"The cards were read at {listing(PROCESS_CORNERS)}. Every device takes the "
                       "same bin from the same file at each, and every term above is written the "
                       "same, so " + ("only tt_27 is listed." if shown_corners == ["tt_27"] else
                                      "the corners agree.") +
                       " The process corners move other parameters, through the parameter file "
                       "that each corner section loads.")
    else:
        listed = listing(sorted({f"{device} at {corner}" for device, corner in changed}))
        lines += prose(f"The cards were read at {listing(PROCESS_CORNERS)}. The bin or its terms "
                       f"differ from tt_27 for {listed}.")

    # meaning
    index += 1
    lines += heading(index, "What it means for the bias stack")
    lines += prose(tunnelling_paragraph(every)) + prose(gidl_paragraph(every))

    index += 1
    lines += heading(index, "Command")
    lines += prose("The page was written by the following command.")
    lines += [".. code-block:: console", "", f"   {command}", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def printed(corner, findings):
    header = ("Device", "Bin", "igcmod", "igbmod", "agidl", "GISL")
    rows = [(f.device, f.card.name, switch_cell(f.terms.switches["igcmod"]),
             switch_cell(f.terms.switches["igbmod"]), shown(f.terms.gidl.get("agidl", "absent")),
             "written" if f.terms.gisl else "absent") for f in findings]
    print(corner)
    for line in grid(header, rows)[1:-2]:
        if not line.startswith("="):
            print("  " + line)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hutch_rail.gate_current")
    parser.add_argument("--target", default=str(ROOT / "targets" / "rail_clamp_2x.toml"))
    parser.add_argument("--corner", action="extend", nargs="+", help="corners to list, tt_27 by default")
    parser.add_argument("--report", help="also write the findings as a reStructuredText page")
    arguments = parser.parse_args(argv)
    command = "python3 -m hutch_rail.gate_current " + " ".join(argv if argv is not None else sys.argv[1:])

    try:
        goal = targets.load(arguments.target)
        devices = device_models(goal.fets)
        names = dict.fromkeys([*PROCESS_CORNERS, *(arguments.corner or [])])
        decks = {name: read_corner(name) for name in names}
        surveys = {name: survey(deck, devices) for name, deck in decks.items()}
        changed = differences({name: surveys[name] for name in PROCESS_CORNERS})
        shown_corners = arguments.corner or (list(PROCESS_CORNERS) if changed else ["tt_27"])
        page = report(goal, decks, surveys, shown_corners, changed, command.strip())
        if arguments.report:
            Path(arguments.report).write_text(page)
    except (GateCurrentError, targets.TargetError, OSError) as error:
        print(f"gate_current: {error}", file=sys.stderr)
        return 1

    for corner in shown_corners:
        printed(corner, surveys[corner])
    print(tunnelling_paragraph([finding for corner in shown_corners for finding in surveys[corner]]))
    if changed:
        print("The process corners differ: " + listing(f"{device} at {corner}" for device, corner in changed))
    else:
        print(f"The process corners {listing(PROCESS_CORNERS)} give the same bins and terms.")
    if arguments.report:
        print(f"wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
