# ----------------------------------------------------------------------------
# size.py : device sizes of the rail clamps from hand equations
# ----------------------------------------------------------------------------

import math
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from scipy import optimize

from . import render, sim, study, target

ROOT = Path(__file__).resolve().parent.parent

# corners of the conditions
TYPICAL  = "tt_27"
SHORT_RC = "ss_125"
HOT      = "ff_125"
POWERUP  = ("ff_125", "ff_m40")

# characterised grid of the device data, magnitudes in V
VGS_TOP  = 3.3
VGS_STEP = 0.05
VDS_LOW  = 0.05
VDS_TOP  = 3.3

# finger geometry, w and l in um
CLAMP_FINGER = (4.0, 0.15)
MP1_FINGER   = 5.0
MP2_FINGER   = (5.0, 0.18)
MK_FINGER    = (2.0, 0.5)
MR_FINGER    = (5.0, 0.15)
STACK_DEVICE = (0.5, 4.0)

# res_xhigh_po widths, um
R1_WIDTH = 0.35
RT_WIDTH = 0.35
R2_WIDTH = 0.69
RM_WIDTH = 0.35

# finger geometry of the 1.8 V clamp, w and l in um. MN, MP1, MN2 and MP3
# are off in standby, so the pfets among them are long for their off-state
# current at ff_125, where a 0.15 um pfet leaks about 90 nA per um. MN3 and
# MG pull the clamp gate down while a powered hit holds it up, so they are
# narrow and long.
CHAIN_FINGERS = {
    "MN":  (4.0, 0.18),
    "MP1": (5.0, 0.2),
    "MN1": (5.0, 0.15),
    "MP2": (5.0, 0.15),
    "MN2": (5.0, 0.15),
    "MP3": (5.0, 0.25),
    "MN3": (1.2, 10.0),
    "MG":  (1.2, 10.0),
    "MC":  (5.0, 1.0),
}

# drain and source contacts of MT and of MB, in series
CONTACT_SIDES = 4

EPSILON_0 = 8.854e-12
GRID = 0.01
PLATEAU_CEILING = 20.0

CONDITIONS = ("plateau", "bias_budget", "bias_leak", "cmid_band", "mp2_pullup", "mp1_pullup", "rc_load",
              "hold", "powerup", "standby", "keeper", "release", "top_rise", "top_load", "gate_feed", "rc_area")
CHAIN_CONDITIONS = ("plateau", "gate_coupling", "mp3_pullup", "gate_release", "keeper", "gate_sag", "mn2_pulldown", "n2_keeper", "trip", "mp1_pullup",
                    "n1_hold", "rc_load", "hold", "powerup", "standby", "powered_peak", "rc_area")

RAIL_NAMES = {"vddh": "VDD_H", "vdd": "VDD"}

RELEASE_MODEL = (
    "After a hit, rc charges towards the clamp's plateau Vp with tau, and MP1 turns off "
    "once VDD_H - rc falls below Vt1, so t_on = tau x ln(Vp / Vt1). The model assumes "
    "VDD_H holds at the plateau for the whole hold, and leaves out MR charging the "
    "floating VDD, which lengthens the simulated hold.")

CHAIN_RELEASE_MODEL = (
    "After a hit, rc charges towards the clamp's plateau Vp with tau, and the first stage "
    "switches back once VDD - rc falls below its switch point Vt1, so t_on = tau x ln(Vp / Vt1). "
    "The model assumes VDD holds at the plateau for the whole hold.")

POWERED_MODEL = (
    "In a powered hit rc starts at VDD. The chain fires whenever VDD exceeds rc by the first "
    "stage's trip point Vt, pulls VDD down and lets it rise again, while R1 charges rc by about "
    "Vt x width / tau over the pulse. The highest peak is therefore VDD + Vt x (1 + width / tau). "
    "The overshoot while the chain switches is not predicted, and the margin covers it.")


class SizingError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Quantities
# ----------------------------------------------------------------------------

PREFIXES = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G"}


def show(value, unit, digits=3):
    """A value with an engineering prefix, such as '972 ns'."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g} {unit}"
    exponent = min(max(math.floor(math.log10(abs(value)) / 3) * 3, -15), 9)
    if abs(float(f"{value / 10**exponent:.{digits}g}")) >= 1000 and exponent < 9:
        exponent += 3
    if unit in ("V", "Ohm") and 1e-1 <= abs(value) < 1:
        exponent = 0
    return f"{value / 10**exponent:.{digits}g} {PREFIXES[exponent]}{unit}"


def length(value):
    return f"{value:g} um"


def ceiling(value, step=GRID):
    return math.ceil(round(value / step, 6)) * step


def floor(value, step=GRID):
    return math.floor(round(value / step, 6)) * step


# ----------------------------------------------------------------------------
# Hand equations
# ----------------------------------------------------------------------------

def lag(tau, vddh, ramp):
    """rc's lag behind VDD_H at the end of a linear ramp from 0 V, in V."""
    return tau * vddh / ramp


# Release model: after a hit rc charges towards the plateau Vp with tau,
# and MP1 lets go once VDD_H - rc falls below its turn-on voltage Vt1. VDD_H
# is taken to stay at Vp, and MR charging the floating VDD is left out.
def on_time(tau, plateau, release):
    """Hold of the release model, in s."""
    return tau * math.log(plateau / release)


def regulated_hold(switch, tau, held, end, steps=40):
    """On-time of a clamp after a step through a resistance, in s, in two
    phases. switch(v) is the rail's height above rc at which the detector's
    first stage switches with the rail at v. First rc charges from 0 towards
    the held rail with tau, until the rail is switch(held) above it. Then the
    clamp lets go only as fast as rc follows: the rail stays switch(v) above
    rc and climbs to end, where the current drawn falls below the bench's
    threshold, with rc rising at switch(v) / tau."""
    first = switch(held)
    if not 0 < first < held:
        return 0.0
    time = tau * math.log(held / first)
    if end <= held:
        return time
    below, lag = held, first
    for step in range(1, steps + 1):
        rail = held + (end - held) * step / steps
        now = switch(rail)
        if not 0 < now < rail:
            return math.inf
        time += tau * ((rail - now) - (below - lag)) / ((now + lag) / 2)
        below, lag = rail, now
    return time


def gate_capacitance(w, l, cox):
    return w * l * cox


def contact_resistance(fingers, per_cut, cuts, sides=CONTACT_SIDES):
    """Adjacent fingers share a diffusion strip, so each side in series has
    fingers / 2 strips of cuts in parallel."""
    return sides * per_cut / (cuts * fingers / 2)


def powered_peak(vdd, trip, width, tau):
    """Highest VDD of a powered hit in the chain's release model, in V."""
    return vdd + trip * (1 + width / tau)


@lru_cache(maxsize=None)
def oxide(kind):
    """toxe in m and Cox in F/um2 of the kit's 1.8 V fet of this kind."""
    path = sim.kit_library().parent / "continuous" / "models_fet.spice"
    text = path.read_text()
    name = f"sky130_fd_pr__{kind}_01v8"
    found = re.search(rf"(?ms)^\.subckt\s+{name}\s.*?^\.ends", text)
    if not found:
        raise SizingError(f"{path} has no subcircuit {name}")
    thickness = re.search(r"(?i)\btoxe\s*=\s*([-+\d.eE]+)", found[0])
    permittivity = re.search(r"(?i)\bepsrox\s*=\s*([-+\d.eE]+)", found[0])
    if not thickness:
        raise SizingError(f"{path}: {name} states no toxe")
    toxe = float(thickness[1])
    relative = float(permittivity[1]) if permittivity else 3.9
    return toxe, relative * EPSILON_0 / toxe * 1e-12


# ----------------------------------------------------------------------------
# Device currents
# ----------------------------------------------------------------------------

def drain(curves, corner, kind, w, l, vgs, vds):
    """|Id| in A at any |vgs| and |vds| of 0 V or more. Above the grid, the
    current rises along the slope of the top step in vgs and stays flat in
    vds, and below the first drain voltage it falls linearly to zero."""
    vds = max(vds, 0.0)
    if vds < VDS_LOW:
        return drain(curves, corner, kind, w, l, vgs, VDS_LOW) * vds / VDS_LOW
    vds = min(vds, VDS_TOP)
    vgs = max(vgs, 0.0)
    if vgs <= VGS_TOP:
        return curves.current(corner, kind, w, l, vgs, vds)
    top = curves.current(corner, kind, w, l, VGS_TOP, vds)
    below = curves.current(corner, kind, w, l, VGS_TOP - VGS_STEP, vds)
    return top + (top - below) / VGS_STEP * (vgs - VGS_TOP)


def clamp_split(curves, corner, fingers, vddh):
    """mid and the stack current with both clamp gates at VDD_H."""
    w, l = fingers * CLAMP_FINGER[0], CLAMP_FINGER[1]

    def unbalance(mid):
        upper = drain(curves, corner, "nfet", w, l, vddh - mid, vddh - mid)
        lower = drain(curves, corner, "nfet", w, l, vddh, mid)
        return upper - lower

    mid = optimize.brentq(unbalance, 0.0, vddh, xtol=1e-6)
    return mid, drain(curves, corner, "nfet", w, l, vddh, mid)


def clamp_channel(curves, corner, fingers, current):
    """VDD_H and mid at which the clamp channels carry the current, without
    contacts and buses; infinite where no VDD_H below the ceiling does."""
    if clamp_split(curves, corner, fingers, PLATEAU_CEILING)[1] < current:
        return math.inf, math.nan
    vddh = optimize.brentq(lambda v: clamp_split(curves, corner, fingers, v)[1] - current,
                           1e-3, PLATEAU_CEILING, xtol=1e-5)
    return vddh, clamp_split(curves, corner, fingers, vddh)[0]


def channel_voltage(curves, corner, w, l, current):
    """VDD at which one clamp nfet with its gate on VDD carries the current,
    without contacts and buses; infinite where no VDD below the ceiling does."""
    def excess(v):
        return drain(curves, corner, "nfet", w, l, v, v) - current

    if excess(PLATEAU_CEILING) < 0:
        return math.inf
    return optimize.brentq(excess, 1e-3, PLATEAU_CEILING, xtol=1e-5)


def trip_point(curves, corner, pfet, nfet, rc):
    """VDD - rc at which the first stage switches with rc held: the pfet
    (gate on rc, source on VDD) carries what the nfet (gate on rc) does,
    with n1 at VDD / 2. pfet and nfet are (total w, l) in um."""
    def excess(x):
        half = (rc + x) / 2
        return drain(curves, corner, "pfet", *pfet, x, half) - drain(curves, corner, "nfet", *nfet, rc, half)

    return first_root(excess, VGS_TOP)


def release_point(curves, corner, pfet, nfet, vdd):
    """VDD - rc at which the first stage switches back with VDD held, n1 at
    VDD / 2."""
    def excess(x):
        return drain(curves, corner, "pfet", *pfet, x, vdd / 2) - drain(curves, corner, "nfet", *nfet, vdd - x, vdd / 2)

    return first_root(excess, vdd)


def first_root(excess, top):
    """Where a rising excess crosses zero between 0 and top: 0 if it is never
    negative, infinite if it never reaches zero."""
    if excess(0.0) >= 0:
        return 0.0
    if excess(top) < 0:
        return math.inf
    return optimize.brentq(excess, 0.0, top, xtol=1e-6)


def gate_supply(curves, corner, w, l, allowed):
    """VDD at which a clamp nfet with its gate on VDD draws the allowed
    current, at most VGS_TOP."""
    def excess(v):
        return drain(curves, corner, "nfet", w, l, v, v) - allowed

    if excess(VDS_LOW) >= 0:
        return VDS_LOW
    if excess(VGS_TOP) < 0:
        return VGS_TOP
    return optimize.brentq(excess, VDS_LOW, VGS_TOP, xtol=1e-6)


def release_voltage(curves, corner, w, l, current, vds):
    """|vgs| at which the pfet carries the stated current."""
    if drain(curves, corner, "pfet", w, l, 0.0, vds) >= current:
        return 0.0
    if drain(curves, corner, "pfet", w, l, VGS_TOP, vds) < current:
        return math.inf
    return optimize.brentq(lambda v: drain(curves, corner, "pfet", w, l, v, vds) - current,
                           0.0, VGS_TOP, xtol=1e-6)


def longest_tau(curves, corner, w, l, allowed, vds, vddh, ramp, factor):
    """Largest nominal tau whose power-up lag keeps MP1 under the allowed
    current at this corner, by bisection. factor is the corner's tau over
    the nominal one."""
    def excess(tau):
        return drain(curves, corner, "pfet", w, l, lag(tau * factor, vddh, ramp), vds) - allowed

    if excess(0.0) >= 0:
        return 0.0
    widest = ramp / factor
    if excess(widest) < 0:
        return math.inf
    return optimize.bisect(excess, 0.0, widest, xtol=widest * 1e-12, rtol=1e-10)


def stack_current(curves, corner, fingers, v):
    return fingers * curves.diode(corner, *STACK_DEVICE, v)


def cmid_voltage(curves, corner, fingers, vddh, leakage):
    """cmid with the junction leakage drawn from it towards VSS."""
    def unbalance(cmid):
        upper = stack_current(curves, corner, fingers, (vddh - cmid) / 2)
        lower = stack_current(curves, corner, fingers, cmid / 2)
        return upper - lower - leakage

    if unbalance(0.0) <= 0:
        return 0.0
    return optimize.brentq(unbalance, 0.0, vddh, xtol=1e-6)


# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------

def limits_path(name):
    return ROOT / "signoff" / f"{name}.limits.toml"


class Passives:
    """res_xhigh_po and cap_mim_m3_1 at each corner of the locked limits,
    with the resistor's temperature coefficients kept by hand."""

    def __init__(self, points=None):
        self.points = {point.name: point for point in (points or sim.corners())}
        self.cards = {name: study.passive_cards(point) for name, point in self.points.items()}

    def corners(self):
        return list(self.points)

    def resistance(self, w, l, corner, segments=1):
        return segments * study.xhigh_po(w, l, self.cards[corner], self.points[corner].temp)

    def capacitance(self, w, l, corner):
        return study.mim(w, l, self.cards[corner])

    def series(self, first, second, corner):
        one, two = self.capacitance(**first, corner=corner), self.capacitance(**second, corner=corner)
        return one * two / (one + two)

    def side(self, capacitance, corner):
        """Side of a square MiM of this capacitance."""
        cards = self.cards[corner]
        return math.sqrt(capacitance / cards["sw_cap_mim_ca"]) - cards["sw_cap_mim_dw"] * 1e6

    def segment_length(self, resistance, w, corner):
        """Length of one segment of this resistance; the body is linear in l."""
        short, long = self.resistance(w, 1.0, corner), self.resistance(w, 2.0, corner)
        return 1.0 + (resistance - short) / (long - short)


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

@dataclass
class Condition:
    name: str
    corner: str
    text: str
    value: float
    bound: float
    most: bool
    covered: str = ""

    @property
    def met(self):
        return self.value <= self.bound if self.most else self.value >= self.bound

    @property
    def margin(self):
        if self.most:
            return self.bound / self.value if self.value > 0 else math.inf
        return self.value / self.bound if self.bound > 0 else math.inf

    def line(self):
        verdict = "met" if self.met else "missed"
        if not self.met and self.covered:
            verdict = f"missed, covered by override {self.covered}"
        return f"{self.name} at {self.corner}: {self.text}: {verdict}, margin {self.margin:.4g}"


@dataclass
class Result:
    path: Path
    name: str
    names: tuple = (*target.FETS, *target.RESISTORS, *target.CAPACITORS)
    conditions: list = field(default_factory=list)
    computed: dict = field(default_factory=dict)
    sizes: dict = field(default_factory=dict)
    present: dict = field(default_factory=dict)
    overridden: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    trade: list = field(default_factory=list)
    corners: list = field(default_factory=list)
    predictions: dict = field(default_factory=dict)
    limits: tuple = ()
    window: dict = field(default_factory=dict)
    ratio: dict = field(default_factory=dict)

    def missed(self):
        return [condition for condition in self.conditions if not condition.met and not condition.covered]


# ----------------------------------------------------------------------------
# Topologies
# ----------------------------------------------------------------------------
# The Sizing class runs the clamp, the RC network, the window, the standby
# and the area for every block. A topology adds its own steps by name: its
# drivers after the clamp, and its finishing steps after the standby.

@dataclass(frozen=True)
class Topology:
    clamp: tuple          # clamp devices, in series from the rail
    finger: tuple         # clamp finger, w and l in um
    contact_sides: int    # contacted sides in series
    rail: str             # operating key of the protected rail
    standby_drain: str    # rail under MP1's drain in standby
    rc_gates: tuple       # gates on rc
    keeper: tuple         # clamp gate keeper, its driver, its finger
    conditions: tuple
    drivers: tuple        # steps after the clamp
    finish: tuple         # steps after the standby
    checks: str           # input checks of the topology
    release: str          # Vt1 of the release model
    hold_pull: str        # the device that pulls MP1's drain down against it in the hold bench
    release_model: str
    leakage: str          # off-state currents in standby
    bound: str            # a further lower bound on tau
    clamp_model: str


TOPOLOGIES = {
    "stacked": Topology(
        clamp         = ("MT", "MB"),
        finger        = CLAMP_FINGER,
        contact_sides = CONTACT_SIDES,
        rail          = "vddh",
        standby_drain = "vdd",
        rc_gates      = ("MP1", "MR"),
        keeper        = ("MK", "MP2", MK_FINGER),
        conditions    = CONDITIONS,
        drivers       = ("stack", "lower_driver", "release_driver", "upper_driver"),
        finish        = ("keeper", "top_resistor", "gate_resistor", "mid_resistor"),
        checks        = "stacked_inputs",
        release       = "current_release",
        hold_pull     = "MR",
        release_model = RELEASE_MODEL,
        leakage       = "stacked_leakage",
        bound         = "",
        clamp_model   = f"both gates at VDD_H, MT and MB solved for equal current at {SHORT_RC}",
    ),
    "chain": Topology(
        clamp         = ("MN",),
        finger        = CHAIN_FINGERS["MN"],
        contact_sides = 2,
        rail          = "vdd",
        standby_drain = "vss",
        rc_gates      = ("MP1", "MN1", "MG"),
        keeper        = ("MN3", "MP3", CHAIN_FINGERS["MN3"]),
        conditions    = CHAIN_CONDITIONS,
        drivers       = ("gate_coupling", "last_stage", "gate_release", "keeper", "gate_sag", "middle_stage",
                         "first_stage"),
        finish        = ("powered_check",),
        checks        = "chain_inputs",
        release       = "switch_release",
        hold_pull     = "MN1",
        release_model = CHAIN_RELEASE_MODEL,
        leakage       = "chain_leakage",
        bound         = "powered_bound",
        clamp_model   = f"MN's gate at VDD, solved at {SHORT_RC}",
    ),
}

SIDES = {2: "two", 4: "four"}


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

class Sizing:
    def __init__(self, path, curves, passives=None):
        self.path = Path(path)
        self.target = target.load(self.path, sizes=False)
        self.devices = target.BLOCKS[self.target.name]
        self.shape = TOPOLOGIES[self.devices.topology]
        self.curves = curves
        self.passives = passives or Passives(sim.corners(limits_path(self.target.name)))
        for key in target.SHARED:
            if not getattr(self.target, key):
                raise target.TargetError(f"{self.path}: missing key '{key}'")
        self.operating = self.target.operating
        self.need = self.target.requirements
        self.margin = self.target.margins
        self.given = self.target.assumptions
        self.result = Result(self.path, self.target.name, self.devices.names())
        self.result.present = present_sizes(self.path)
        self.check_inputs()
        self.rail = self.operating[self.shape.rail]
        self.gap = self.rail - self.operating["vdd"]
        self.mp1_drain = self.gap if self.shape.standby_drain == "vdd" else self.rail
        self.segment = round(self.given["segment_length"] * 1e6, 6)
        self.cox = {kind: oxide(kind)[1] for kind in ("nfet", "pfet")}

    def fail(self, message):
        raise SizingError(f"{self.path}: {message}")

    def wrong(self, key, message):
        raise target.TargetError(f"{self.path}: {key}: {message}")

    def check_inputs(self):
        operating, need = self.operating, self.need
        if operating["powerup_time"] <= need["hold_factor"] * operating["pulse_width"]:
            self.wrong("operating.powerup_time", "must be longer than requirements.hold_factor x "
                       "operating.pulse_width, or the clamp would still hold when the power-up ends")
        for low, high in (("standby_budget", "standby_limit"), ("area_budget", "area_limit")):
            if need[low] > need[high]:
                self.wrong(f"requirements.{low}", f"lies above requirements.{high}")
        if self.margin["plateau"] >= need["pulse_limit"]:
            self.wrong("margins.plateau", "leaves no plateau below requirements.pulse_limit")
        getattr(self, self.shape.checks)()
        known = self.shape.conditions
        for label, entry in self.target.overrides.items():
            for name in entry["covers"]:
                if name not in known:
                    self.wrong(f"overrides.{label}.covers", f"no condition named '{name}' "
                               f"(known: {', '.join(known)})")
        missing = [corner for corner in self.passives.corners() if corner not in self.curves.corners()]
        if missing:
            self.fail(f"the device data hold no corner {missing[0]}")
        for corner in (TYPICAL, SHORT_RC, HOT, *POWERUP):
            if corner not in self.passives.corners():
                self.fail(f"the locked limits hold no corner {corner}")

    def stacked_inputs(self):
        if self.need["bias_budget"] > self.need["standby_budget"]:
            self.wrong("requirements.bias_budget", "lies above requirements.standby_budget")
        if self.given["trigger_voltage"] <= self.operating["vddh"] / 2:
            self.wrong("assumptions.trigger_voltage", "must exceed half of operating.vddh, "
                       "the swing of the clamp gates")

    def chain_inputs(self):
        room = self.need["powered_limit"] - self.margin["powered"]
        if self.operating["vdd"] + self.given["trip_voltage"] >= room:
            self.wrong("assumptions.trip_voltage", "operating.vdd plus the trip voltage leaves no room under "
                       "requirements.powered_limit - margins.powered")
        if self.operating["vdd"] + self.given["trip_voltage"] > VGS_TOP:
            self.wrong("assumptions.trip_voltage", f"puts VDD above the {VGS_TOP:g} V of the device data")

    # sizes and overrides

    def settle(self, device, computed):
        """The computed size, or the override of it."""
        self.result.computed[device] = dict(computed)
        final = dict(computed)
        for name, entry in self.target.overrides.items():
            if entry["device"] == device:
                final.update(entry["sizes"])
                self.result.overridden[device] = name
        self.result.sizes[device] = final
        return final

    def add(self, name, corner, text, value, bound, most):
        condition = Condition(name, corner, text, value, bound, most)
        if not condition.met:
            for label, entry in self.target.overrides.items():
                if name in entry["covers"]:
                    condition.covered = label
                    break
        self.result.conditions.append(condition)
        return condition

    def fet(self, device, corner, vgs, vds, size=None):
        size = size or self.result.sizes[device]
        kind = self.devices.fets[device]
        return drain(self.curves, corner, kind, size["w"] * size["fingers"], size["l"], vgs, vds)

    def gate(self, device, size=None):
        size = size or self.result.sizes[device]
        return gate_capacitance(size["w"] * size["fingers"], size["l"], self.cox[self.devices.fets[device]])

    def resistor(self, device, corner):
        size = self.result.sizes[device]
        return self.passives.resistance(size["w"], size["l"], corner, size["segments"])

    def rc_capacitance(self, corner):
        sizes = [self.result.sizes[device] for device in self.devices.capacitors]
        if len(sizes) == 1:
            return self.passives.capacitance(**sizes[0], corner=corner)
        return self.passives.series(*sizes, corner)

    def taus(self):
        return {corner: self.resistor("R1", corner) * self.rc_capacitance(corner) for corner in self.passives.corners()}

    # steps

    def run(self):
        self.clamp()
        for step in self.shape.drivers:
            getattr(self, step)()
        self.capacitors()
        self.window()
        self.standby()
        for step in self.shape.finish:
            getattr(self, step)()
        self.area()
        self.check_bounds()
        return self.result

    def channel(self, size, current, corner=SHORT_RC):
        """The clamp's channel voltage and mid node at the current."""
        if len(self.shape.clamp) == 2:
            return clamp_channel(self.curves, corner, size["fingers"], current)
        return channel_voltage(self.curves, corner, size["w"] * size["fingers"], size["l"], current), math.nan

    def clamp(self):
        shape = self.shape
        current = self.operating["pulse_current"]
        limit = self.need["pulse_limit"] - self.margin["plateau"]
        per_cut, cuts = self.given["contact_resistance"], self.given["cuts_per_strip"]
        bus = self.need["bus_resistance"]
        w, l = shape.finger

        def plateau(size):
            channel, mid = self.channel(size, current)
            contacts = contact_resistance(size["fingers"], per_cut, cuts, shape.contact_sides)
            return channel + current * (contacts + bus), channel, mid

        least, most = target.FINGERS
        if plateau({"w": w, "l": l, "fingers": most})[0] > limit:
            self.fail(f"plateau at {SHORT_RC}: even {most} fingers of {w:g} um per device "
                      f"leave {RAIL_NAMES[shape.rail]} above {show(limit, 'V')} at {show(current, 'A')}")
        while least < most:
            middle = (least + most) // 2
            if plateau({"w": w, "l": l, "fingers": middle})[0] <= limit:
                most = middle
            else:
                least = middle + 1
        computed = {"w": w, "l": l, "fingers": least}
        finals = [self.settle(device, computed) for device in shape.clamp]
        if any(final != finals[0] for final in finals):
            self.fail(f"{' and '.join(shape.clamp)} must be equal, so override both or neither")

        final = finals[0]
        total, channel, mid = plateau(final)
        contacts = contact_resistance(final["fingers"], per_cut, cuts, shape.contact_sides)
        self.plateau = total
        channels = f"channel {show(channel, 'V')}" if math.isnan(mid) else \
            f"channels {show(channel, 'V')} (mid {show(mid, 'V')})"
        self.add("plateau", SHORT_RC,
                 f"{channels} + {show(current, 'A')} x "
                 f"(contacts {show(contacts, 'Ohm')} + buses {show(bus, 'Ohm')}) = {show(total, 'V')} <= "
                 f"{show(self.need['pulse_limit'], 'V')} - {show(self.margin['plateau'], 'V')} = {show(limit, 'V')}",
                 total, limit, True)
        self.result.predictions["plateau_" + SHORT_RC] = total
        sides = shape.contact_sides
        self.result.notes.append(
            f"Clamp: {shape.clamp_model}. Contacts are "
            f"{show(per_cut, 'Ohm')} a cut, {cuts} cuts a {w:g} um strip, strips shared by "
            f"adjacent fingers, and {SIDES[sides]} sides in series, "
            f"{show(contact_resistance(300, per_cut, cuts, sides), 'Ohm')} "
            "at 300 fingers. The turn-on spike is not predicted. The pulse bench judges it on the "
            "extracted netlist.")

    def stack(self):
        vddh = self.operating["vddh"]
        leakage, factor = self.given["cmid_leakage"], self.margin["bias"]
        single = stack_current(self.curves, HOT, 1, vddh / 4)
        fingers = max(1, math.ceil(round(factor * leakage / single, 9))) if single > 0 else target.FINGERS[1]
        w, l = STACK_DEVICE
        final = self.settle("MS", {"w": w, "l": l, "fingers": min(fingers, target.FINGERS[1])})
        n = final["fingers"]

        typical = stack_current(self.curves, TYPICAL, n, vddh / 4)
        self.add("bias_budget", TYPICAL,
                 f"stack {n} x {w:g}/{l:g} um at {show(vddh / 4, 'V')} a device draws {show(typical, 'A')} "
                 f"<= {show(self.need['bias_budget'], 'A')}",
                 typical, self.need["bias_budget"], True)
        hot = stack_current(self.curves, HOT, n, vddh / 4)
        self.add("bias_leak", HOT,
                 f"stack {show(hot, 'A')} >= {factor:g} x cmid junction {show(leakage, 'A')} = "
                 f"{show(factor * leakage, 'A')}",
                 hot, factor * leakage, False)

        # the junction is taken to follow one stack device over the corners
        band, worst = self.margin["cmid_band"], None
        for corner in self.passives.corners():
            scale = stack_current(self.curves, corner, 1, vddh / 4) / single
            cmid = cmid_voltage(self.curves, corner, n, vddh, leakage * scale)
            shift = abs(cmid - vddh / 2)
            self.result.corners.append((corner, "cmid", cmid))
            if worst is None or shift > worst[1]:
                worst = (corner, shift, cmid, leakage * scale)
        corner, shift, cmid, leak = worst
        self.add("cmid_band", corner,
                 f"cmid {show(cmid, 'V')} with {show(leak, 'A')} of junction leakage, "
                 f"{show(shift, 'V')} from VDD_H / 2 <= {show(band, 'V')}",
                 shift, band, True)
        self.result.notes.append(
            f"Bias stack: the largest junction on cmid leaks {show(leakage, 'A')} at {HOT} and follows "
            "one stack device's current over the other corners.")

    def pull_up(self, load, rail=None):
        """Current that moves the load by half the rail within the pull-up
        share of the turn-on limit. The rail is the protected one unless
        stated."""
        rail = self.rail if rail is None else rail
        time = self.given["pullup_share"] * self.need["turn_on_limit"]
        return load * rail / 2 / time, time

    def fingers_for(self, device, w, l, needed):
        trigger = self.given["trigger_voltage"]
        vds = trigger - self.operating["vddh"] / 2
        for fingers in range(1, target.FINGERS[1] + 1):
            size = {"w": w, "l": l, "fingers": fingers}
            if self.fet(device, SHORT_RC, trigger, vds, size) >= needed:
                return fingers
        return None

    def lower_driver(self):
        w, l = MP2_FINGER
        load = self.gate("MB")
        needed, time = self.pull_up(load)
        fingers = self.fingers_for("MP2", w, l, needed)
        if fingers is None:
            self.fail(f"MP2 pull-up at {SHORT_RC}: {target.FINGERS[1]} fingers carry less than {show(needed, 'A')}")
        self.settle("MP2", {"w": w, "l": l, "fingers": fingers})
        self.pullup_condition("MP2", "MB's gate", load, needed, time)

    def release_driver(self):
        """MR pulls top, MT's gate, from VDD_H back to VDD once rc has
        recovered, at the slow corner and within the same time that the
        pull-ups are given, by the release margin."""
        w, l = MR_FINGER
        gap = self.gap
        load = self.gate("MT")
        time = self.given["pullup_share"] * self.need["turn_on_limit"]
        needed = self.margin["release"] * load * gap / time
        fingers = None
        for count in range(1, target.FINGERS[1] + 1):
            if self.fet("MR", SHORT_RC, gap, gap, {"w": w, "l": l, "fingers": count}) >= needed:
                fingers = count
                break
        if fingers is None:
            self.fail(f"MR release at {SHORT_RC}: {target.FINGERS[1]} fingers carry less than {show(needed, 'A')}")
        self.settle("MR", {"w": w, "l": l, "fingers": fingers})
        carried = self.fet("MR", SHORT_RC, gap, gap)
        self.add("release", SHORT_RC,
                 f"MR {show(carried, 'A')} at vgs {show(gap, 'V')}, vds {show(gap, 'V')} >= "
                 f"{self.margin['release']:g} x MT's gate {show(load, 'F')} x {show(gap, 'V')} / "
                 f"{show(time, 's')} = {show(needed, 'A')}",
                 carried, needed, False)

    def pullup_condition(self, device, what, load, needed, time):
        trigger = self.given["trigger_voltage"]
        vds = trigger - self.operating["vddh"] / 2
        carried = self.fet(device, SHORT_RC, trigger, vds)
        self.add(f"{device.lower()}_pullup", SHORT_RC,
                 f"{show(carried, 'A')} at |vgs| {show(trigger, 'V')}, |vds| {show(vds, 'V')} >= {what} "
                 f"{show(load, 'F')} x {show(self.operating['vddh'] / 2, 'V')} / {show(time, 's')} = "
                 f"{show(needed, 'A')}",
                 carried, needed, False)

    def hot_rest(self, corner):
        """Standby current from VDD_H apart from MP1: the clamp stack, about
        MB's off-state current at VDD, and the bias stack."""
        vdd, vddh = self.operating["vdd"], self.operating["vddh"]
        clamp = self.fet("MB", corner, 0.0, vdd)
        bias = stack_current(self.curves, corner, self.result.sizes["MS"]["fingers"], vddh / 4)
        return clamp, bias

    def upper_driver(self):
        load = self.gate("MT") + self.gate("MB")
        needed, time = self.pull_up(load)
        allowed_hot = self.need["standby_hot_limit"] / self.margin["standby_hot"]
        clamp, bias = self.hot_rest(HOT)
        allowed_area = self.need["rc_area_share"] * self.need["area_budget"] * 1e12
        release = self.gate("MR")

        choices = []
        for l in self.curves.lengths("pfet"):
            fingers = self.fingers_for("MP1", MP1_FINGER, l, needed)
            row = {"l": l, "fingers": fingers}
            if fingers is not None:
                size = {"w": MP1_FINGER, "l": l, "fingers": fingers}
                row["carried"] = self.fet("MP1", SHORT_RC, self.given["trigger_voltage"],
                                          self.given["trigger_voltage"] - self.operating["vddh"] / 2, size)
                row["off"] = self.fet("MP1", HOT, 0.0, self.gap, size)
                row["hot"] = row["off"] + clamp + bias
                row["gates"] = self.gate("MP1", size) + release
                row["mim"] = 2 * self.mim_side(self.margin["rc_load"] * row["gates"]) ** 2
                row["fits"] = row["hot"] <= allowed_hot and row["mim"] <= allowed_area
                if row["fits"]:
                    choices.append(row)
            self.result.trade.append(row)
        self.result.limits = (needed, allowed_hot, allowed_area)
        if not choices:
            self.fail(f"MP1: no characterised length meets the pull-up at {SHORT_RC}, the hot standby at "
                      f"{HOT} ({show(allowed_hot, 'A')}) and the RC area ({allowed_area:.0f} um2) together")
        best = min(choices, key=lambda row: row["off"])
        best["chosen"] = True
        self.settle("MP1", {"w": MP1_FINGER, "l": best["l"], "fingers": best["fingers"]})
        self.pullup_condition("MP1", "both clamp gates", load, needed, time)

    def mim_side(self, capacitance):
        """Side of the equal MiMs whose series capacitance reaches the given
        one at the lowest MiM corner, rounded up."""
        count = len(self.devices.capacitors)
        sides = [self.passives.side(count * capacitance, corner) for corner in self.passives.corners()]
        return max(target.MIM_SIDE[0], ceiling(max(sides)))

    def capacitors(self):
        gates = sum(self.gate(device) for device in self.shape.rc_gates)
        least = self.margin["rc_load"] * gates
        side = self.mim_side(least)
        for device in self.devices.capacitors:
            self.settle(device, {"w": side, "l": side})
        corner = min(self.passives.corners(), key=self.rc_capacitance)
        capacitance = self.rc_capacitance(corner)
        named = " and ".join(self.devices.capacitors) + (" in series" if len(self.devices.capacitors) > 1 else "")
        loads = " + ".join(f"{device} {show(self.gate(device), 'F')}" for device in self.shape.rc_gates)
        self.add("rc_load", corner,
                 f"{named} {show(capacitance, 'F')} >= {self.margin['rc_load']:g} x gates on rc "
                 f"({loads}) = {show(least, 'F')}",
                 capacitance, least, False)
        toxe = {kind: oxide(kind)[0] for kind in ("nfet", "pfet")}
        self.result.notes.append(
            "Gate capacitance is W x L x Cox, with Cox from the kit's toxe and epsrox: "
            + ", ".join(f"{kind}_01v8 {toxe[kind] * 1e9:.3f} nm, {self.cox[kind] * 1e15:.2f} fF/um2"
                        for kind in ("nfet", "pfet")) + ".")

    # RC window

    def current_release(self, total, l):
        """Vt1 of the stacked clamp: MP1's |vgs| at the release current."""
        release = release_voltage(self.curves, SHORT_RC, total, l, self.given["release_current"], self.gap)
        if not 0 < release < self.plateau:
            self.fail(f"hold at {SHORT_RC}: MP1 reaches {show(self.given['release_current'], 'A')} at |vgs| "
                      f"{show(release, 'V')}, not between 0 V and the plateau {show(self.plateau, 'V')}, "
                      "so the release model gives no hold")
        return release, (f"Vt1 is MP1's |vgs| at {show(self.given['release_current'], 'A')} and |vds| "
                         f"{show(self.gap, 'V')} at {SHORT_RC}, {show(release, 'V')}.")

    def switch_release(self, total, l):
        """Vt1 of the chain: the first stage's switch point with VDD at the
        plateau."""
        mn1 = self.result.sizes["MN1"]
        release = release_point(self.curves, SHORT_RC, (total, l), (mn1["w"] * mn1["fingers"], mn1["l"]),
                                self.plateau)
        if not 0 < release < self.plateau:
            self.fail(f"hold at {SHORT_RC}: the first stage switches at VDD - rc = {show(release, 'V')}, "
                      f"not between 0 V and the plateau {show(self.plateau, 'V')}, so the release model "
                      "gives no hold")
        return release, (f"Vt1 is the first stage's switch point at {SHORT_RC} with VDD at the plateau, "
                         f"{show(release, 'V')}.")

    def hold_rail(self, corner):
        """The protected rail in the hold bench: the nominal rail through the
        bench's resistance into the clamp, whose channels at the corner carry
        the current with the contacts and buses in series."""
        final = self.result.sizes[self.shape.clamp[0]]
        per_cut, cuts = self.given["contact_resistance"], self.given["cuts_per_strip"]
        series = contact_resistance(final["fingers"], per_cut, cuts, self.shape.contact_sides) + self.need["bus_resistance"]

        def excess(current):
            return self.channel(final, current, corner)[0] + current * (series + render.HOLD_RESISTANCE) - self.rail

        top = self.rail / render.HOLD_RESISTANCE
        if excess(top * 1e-6) >= 0:
            return self.rail
        current = optimize.brentq(excess, top * 1e-6, top, xtol=top * 1e-9)
        return self.rail - current * render.HOLD_RESISTANCE

    def hold_switch(self, corner):
        """The first stage's switch point in the hold bench as a function of
        the rail: MP1 against MR in the 2xVDD clamp, with VDD taken at 0 V,
        and MP1 against MN1 in the 1.8 V clamp."""
        mp1, pull = self.result.sizes["MP1"], self.result.sizes[self.shape.hold_pull]

        def switch(rail):
            return release_point(self.curves, corner, (mp1["w"] * mp1["fingers"], mp1["l"]),
                                 (pull["w"] * pull["fingers"], pull["l"]), rail)
        return switch

    def hold_end(self):
        """The rail at which the current drawn from the step falls below the
        bench's threshold."""
        return self.rail - render.HOLD_CURRENT * render.HOLD_RESISTANCE

    def hold_bench(self, corner, tau):
        """On-time in the hold bench, in s, by regulated_hold. It leaves out
        the time that the chain takes to turn the clamp off, and, in the
        2xVDD clamp, MR charging the floating VDD, which weakens MR as the
        hold goes on."""
        return regulated_hold(self.hold_switch(corner), tau, self.hold_rail(corner), self.hold_end())

    def powered_bound(self, factor):
        """Least nominal tau that keeps the powered peak under its bound at
        every corner."""
        vdd, width = self.operating["vdd"], self.operating["pulse_width"]
        bound = self.need["powered_limit"] - self.margin["powered"]
        least = {}
        for corner, trip in self.switch.items():
            room = bound - vdd - trip
            if room <= 0:
                self.fail(f"powered peak at {corner}: the first stage trips {show(trip, 'V')} above rc, so VDD "
                          f"reaches {show(vdd + trip, 'V')} before the clamp turns on, at or above "
                          f"{show(self.need['powered_limit'], 'V')} - {show(self.margin['powered'], 'V')}")
            least[corner] = width * trip / room / factor[corner]
        corner = max(least, key=least.get)
        return {f"powered peak at {corner}": least[corner]}

    def window(self):
        rail, ramp = self.rail, self.operating["powerup_time"]
        width = self.operating["pulse_width"]
        mp1 = self.result.sizes["MP1"]
        total = mp1["w"] * mp1["fingers"]
        segment = self.segment
        resistance = {corner: self.passives.resistance(R1_WIDTH, segment, corner) for corner in self.passives.corners()}
        capacitance = {corner: self.rc_capacitance(corner) for corner in self.passives.corners()}
        unit = {corner: resistance[corner] * capacitance[corner] for corner in resistance}
        factor = {corner: unit[corner] / unit[TYPICAL] for corner in unit}

        # hold, from the release model
        release, described = getattr(self, self.shape.release)(total, mp1["l"])
        ratio = math.log(self.plateau / release)
        hold = self.need["hold_factor"] * width * self.margin["hold"]
        bounds = {f"hold at {SHORT_RC}": hold / (ratio * factor[SHORT_RC])}
        if self.shape.bound:
            bounds.update(getattr(self, self.shape.bound)(factor))
        reason = max(bounds, key=bounds.get)
        lower = bounds[reason]

        # power-up, the largest tau under the allowed current
        allowed = self.need["powerup_limit"] / self.margin["powerup"]
        upper = {corner: longest_tau(self.curves, corner, total, mp1["l"], allowed, self.mp1_drain, rail, ramp,
                                     factor[corner]) for corner in POWERUP}
        binding = min(upper, key=upper.get)
        self.result.window = {"lower": lower, "bounds": bounds, "upper": upper, "binding": binding,
                              "release": release, "plateau": self.plateau, "unit": unit[TYPICAL]}
        self.result.notes.append(f"Release model: {self.shape.release_model} {described}")
        self.result.notes.append(
            f"RC window at {TYPICAL}: "
            + ", ".join(f"{label} needs tau >= {show(value, 's')}" for label, value in bounds.items())
            + ", power-up allows " + ", ".join(f"{show(upper[corner], 's')} at {corner}" for corner in POWERUP) + ".")
        if upper[binding] == 0:
            leak = drain(self.curves, binding, "pfet", total, mp1["l"], 0.0, self.mp1_drain)
            self.fail(f"empty RC window: power-up at {binding}: MP1 draws {show(leak, 'A')} with no lag, "
                      f"above {show(self.need['powerup_limit'], 'A')} / {self.margin['powerup']:g}")
        if lower > upper[binding]:
            self.fail(f"empty RC window: {reason} needs tau >= {show(lower, 's')} at {TYPICAL}, "
                      f"but power-up at {binding} allows at most {show(upper[binding], 's')}")

        # R1 in whole segments, the shortest tau within the window
        segments = max(1, math.ceil(round(lower / unit[TYPICAL], 9)))
        if segments > target.SEGMENTS[1]:
            self.fail(f"R1: {segments} segments of {segment:g} um are more than the {target.SEGMENTS[1]} that a target allows")
        if segments * unit[TYPICAL] > upper[binding]:
            self.fail(f"R1: whole {segment:g} um segments leave the RC window, {segments} give "
                      f"{show(segments * unit[TYPICAL], 's')} above the power-up bound "
                      f"{show(upper[binding], 's')} at {binding}")
        self.settle("R1", {"w": R1_WIDTH, "l": segment, "segments": segments})
        self.result.notes.append(
            f"R1 is rounded up to whole {segment:g} um segments of {R1_WIDTH:g} um res_xhigh_po, "
            "and tau is recomputed from them.")

        # conditions on the final R1 and MiMs
        tau = self.taus()
        for corner in self.passives.corners():
            self.result.corners.append((corner, "tau", tau[corner]))
        self.result.predictions["tau_" + TYPICAL] = tau[TYPICAL]
        self.result.predictions["tau_" + SHORT_RC] = tau[SHORT_RC]
        self.result.predictions["tau_" + max(tau, key=tau.get)] = max(tau.values())
        for corner in (TYPICAL, SHORT_RC):
            self.result.predictions["hold_" + corner] = self.hold_bench(corner, tau[corner])
        held = on_time(tau[SHORT_RC], self.plateau, release)
        self.add("hold", SHORT_RC,
                 f"on-time {ratio:.2f} x tau {show(tau[SHORT_RC], 's')} = {show(held, 's')} >= "
                 f"{self.need['hold_factor']:g} x {show(width, 's')} x {self.margin['hold']:g} = {show(hold, 's')}",
                 held, hold, False)
        for corner in POWERUP:
            behind = lag(tau[corner], rail, ramp)
            drawn = drain(self.curves, corner, "pfet", total, mp1["l"], behind, self.mp1_drain)
            self.add("powerup", corner,
                     f"lag {show(tau[corner], 's')} x {show(rail, 'V')} / {show(ramp, 's')} = {show(behind, 'V')}, "
                     f"MP1 draws {show(drawn, 'A')} <= {show(self.need['powerup_limit'], 'A')} / "
                     f"{self.margin['powerup']:g} = {show(allowed, 'A')}",
                     drawn, allowed, True)

    # standby

    def stacked_leakage(self, corner):
        clamp, bias = self.hot_rest(corner)
        return [("MP1", self.fet("MP1", corner, 0.0, self.gap)), ("clamp", clamp), ("bias stack", bias)]

    def chain_leakage(self, corner):
        """The devices that are off in standby, each across the whole rail."""
        vdd = self.operating["vdd"]
        return [(device, self.fet(device, corner, 0.0, vdd)) for device in ("MN", "MP1", "MN2", "MP3")]

    def standby(self):
        limit = self.need["standby_hot_limit"] / self.margin["standby_hot"]
        for corner, bound, shown in ((TYPICAL, self.need["standby_budget"], show(self.need["standby_budget"], "A")),
                                     (HOT, limit, f"{show(self.need['standby_hot_limit'], 'A')} / "
                                                  f"{self.margin['standby_hot']:g} = {show(limit, 'A')}")):
            parts = getattr(self, self.shape.leakage)(corner)
            total = sum(current for _, current in parts)
            self.result.predictions["standby_" + corner] = total
            self.add("standby", corner,
                     " + ".join(f"{label} {show(current, 'A')}" for label, current in parts)
                     + f" = {show(total, 'A')} <= {shown}",
                     total, bound, True)

    # keepers

    def keeper(self):
        keeper, driver, finger = self.shape.keeper
        self.size_keeper("keeper", keeper, driver, finger)

    def size_keeper(self, name, keeper, driver, finger):
        """Least fingers of the keeper, on at VDD with keeper_drop across
        it, that carry the keeper margin times the driver's off-state
        current at every corner."""
        w, l = finger
        kind = self.devices.fets[keeper]
        vdd, drop, factor = self.operating["vdd"], self.given["keeper_drop"], self.margin["keeper"]
        rows = []
        for corner in self.passives.corners():
            leak = self.fet(driver, corner, 0.0, vdd)
            per = drain(self.curves, corner, kind, w, l, vdd, drop)
            rows.append((corner, leak, per))
        fingers = max(max(1, math.ceil(round(factor * leak / per, 9))) for _, leak, per in rows)
        final = self.settle(keeper, {"w": w, "l": l, "fingers": min(fingers, target.FINGERS[1])})
        worst = min(rows, key=lambda row: self.fet(keeper, row[0], vdd, drop) / row[1])
        corner, leak, _ = worst
        held = self.fet(keeper, corner, vdd, drop)
        gate, across, verb = ("vgs", "vds", "sinks") if kind == "nfet" else ("|vgs|", "|vds|", "sources")
        self.add(name, corner,
                 f"{keeper} {final['fingers']} x {final['w']:g}/{final['l']:g} um at {gate} {show(vdd, 'V')}, "
                 f"{across} {show(drop, 'V')} {verb} {show(held, 'A')} >= {factor:g} x {driver} off "
                 f"{show(leak, 'A')} = {show(factor * leak, 'A')}",
                 held, factor * leak, False)

    def gate_sag(self):
        """While a powered hit holds VDD up, rc stays near its standby value
        and the chain sits near its trip point, so MN3 (n2 at VDD) and MG
        (rc at VDD's standby value) pull the clamp gate down. They must take
        longer than the hold factor times the pulse to drain MN's gate and
        MC from the switching VDD, or the chain fires again and again and
        VDD rings through the pulse."""
        rail, vdd = self.switching(), self.operating["vdd"]
        width, factor = self.operating["pulse_width"], self.need["hold_factor"]
        load = self.gate("MN") + self.gate("MC")
        rows = []
        for corner in self.passives.corners():
            pull = self.fet("MN3", corner, rail, rail / 2) + self.fet("MG", corner, vdd, rail / 2)
            rows.append((load * rail / pull, corner, pull))
        time, corner, pull = min(rows)
        self.add("gate_sag", corner,
                 f"MN's gate and MC {show(load, 'F')} x {show(rail, 'V')} / (MN3 at vgs {show(rail, 'V')} + MG at "
                 f"vgs {show(vdd, 'V')}, vds {show(rail / 2, 'V')}, {show(pull, 'A')}) = {show(time, 's')} >= "
                 f"{factor:g} x {show(width, 's')}",
                 time, factor * width, False)

    # inverter chain

    def switching(self):
        """VDD while the chain switches in a powered hit: rc still at VDD's
        standby value, and VDD a trip voltage above it."""
        return self.operating["vdd"] + self.given["trip_voltage"]

    def stage(self, name, device, load, what):
        """Least fingers of a chain device that move its load by half the
        switching VDD within the pull-up share at every corner, its input
        having swung fully."""
        w, l = CHAIN_FINGERS[device]
        rail = self.switching()
        needed, time = self.pull_up(load, rail)
        single = {"w": w, "l": l, "fingers": 1}
        weakest = min(self.fet(device, corner, rail, rail / 2, single) for corner in self.passives.corners())
        fingers = max(1, math.ceil(round(needed / weakest, 9)))
        if fingers > target.FINGERS[1]:
            self.fail(f"{device}: {target.FINGERS[1]} fingers carry less than {show(needed, 'A')} at "
                      f"{show(rail, 'V')} at every corner")
        self.settle(device, {"w": w, "l": l, "fingers": fingers})

        carried = {corner: self.fet(device, corner, rail, rail / 2) for corner in self.passives.corners()}
        corner = min(carried, key=carried.get)
        bars = "|" if self.devices.fets[device] == "pfet" else ""
        self.add(name, corner,
                 f"{device} {show(carried[corner], 'A')} at {bars}vgs{bars} {show(rail, 'V')}, {bars}vds{bars} "
                 f"{show(rail / 2, 'V')} >= {what} {show(load, 'F')} x {show(rail / 2, 'V')} / "
                 f"{show(time, 's')} = {show(needed, 'A')}",
                 carried[corner], needed, False)

    def coupling_voltage(self, corner):
        """MN's gate voltage at which it carries the spike current with its
        drain at the powered limit less its margin."""
        mn = self.result.sizes["MN"]
        width, length = mn["w"] * mn["fingers"], mn["l"]
        drain_voltage = self.need["powered_limit"] - self.margin["powered"]
        current = self.given["spike_current"]

        def excess(vgs):
            return drain(self.curves, corner, "nfet", width, length, vgs, drain_voltage) - current

        return first_root(excess, drain_voltage)

    def gate_coupling(self):
        """MC couples VDD's edge onto MN's gate, so that a powered hit
        turns MN on before the chain has switched. A rise of VDD from its
        standby value to the powered limit less its margin must lift the
        gate, held by MN's own gate capacitance, to the voltage at which MN
        carries the spike current at every corner. The drains on the gate
        node are left out, which asks for a larger MC."""
        vdd = self.operating["vdd"]
        rise = self.need["powered_limit"] - self.margin["powered"] - vdd
        needed = {corner: self.coupling_voltage(corner) for corner in self.passives.corners()}
        corner = max(needed, key=needed.get)
        share = needed[corner] / rise
        if share >= 1:
            self.fail(f"gate coupling: MN needs {show(needed[corner], 'V')} on its gate at {corner} to carry "
                      f"{show(self.given['spike_current'], 'A')}, more than the {show(rise, 'V')} rise of VDD")
        load = self.gate("MN")
        capacitance = load * share / (1 - share)
        w, l = CHAIN_FINGERS["MC"]
        single = gate_capacitance(w, l, self.cox["pfet"])
        fingers = max(1, math.ceil(round(capacitance / single, 9)))
        if fingers > target.FINGERS[1]:
            self.fail(f"MC: {target.FINGERS[1]} fingers give less than {show(capacitance, 'F')}")
        self.settle("MC", {"w": w, "l": l, "fingers": fingers})

        coupled = self.gate("MC")
        lifted = rise * coupled / (coupled + load)
        self.add("gate_coupling", corner,
                 f"VDD rise {show(rise, 'V')} x MC {show(coupled, 'F')} / (MC + MN's gate {show(load, 'F')}) = "
                 f"{show(lifted, 'V')} >= MN's gate for {show(self.given['spike_current'], 'A')} at "
                 f"{show(vdd + rise, 'V')} = {show(needed[corner], 'V')}",
                 lifted, needed[corner], False)
        self.result.notes.append(
            f"Gate coupling: MC, an inverted pfet from VDD to MN's gate, lifts the gate by MC / (MC + MN's gate) "
            f"of a VDD edge before the chain switches. In a powered hit the port's own few pF rise "
            f"{show(rise, 'V')} while the pulse has delivered about {show(self.given['spike_current'], 'A')}, "
            "so MN must carry that much once VDD reaches the powered limit less its margin.")

    def last_stage(self):
        self.stage("mp3_pullup", "MP3", self.gate("MN") + self.gate("MC"), "MN's gate and MC")

    def gate_release(self):
        """MG pulls MN's gate down while rc is high, so that a clamp left on
        by a powered hit lets go once VDD has fallen below rc. One finger is
        drawn, and MP3 must out-drive it by the keeper margin at the start
        of a powered hit, with rc still at VDD."""
        w, l = CHAIN_FINGERS["MG"]
        self.settle("MG", {"w": w, "l": l, "fingers": 1})
        vdd, factor = self.operating["vdd"], self.margin["keeper"]
        rows = []
        for corner in self.passives.corners():
            pull = self.fet("MP3", corner, vdd, vdd / 2)
            fight = self.fet("MG", corner, vdd, vdd / 2)
            rows.append((pull / fight, corner, pull, fight))
        _, corner, pull, fight = min(rows)
        self.add("gate_release", corner,
                 f"MP3 {show(pull, 'A')} at |vgs| {show(vdd, 'V')}, |vds| {show(vdd / 2, 'V')} >= {factor:g} x "
                 f"MG {show(fight, 'A')} at vgs {show(vdd, 'V')} = {show(factor * fight, 'A')}",
                 pull, factor * fight, False)

    def middle_stage(self):
        self.stage("mn2_pulldown", "MN2", self.gate("MP3") + self.gate("MN3"), "n2")
        self.size_keeper("n2_keeper", "MP2", "MN2", CHAIN_FINGERS["MP2"])

    def first_stage(self):
        """MP1 against MN1. MP1 must out-drive MN1 once VDD is a trip voltage
        above rc, and then charge n1 within the pull-up share, while MN1
        must still hold n1 low against MP1's off-state current early in the
        power-up, where MN with its gate on VDD would draw the allowed
        current."""
        vdd, trip = self.operating["vdd"], self.given["trip_voltage"]
        rail = self.switching()
        half = rail / 2
        load = self.gate("MP2") + self.gate("MN2")
        needed, time = self.pull_up(load, rail)
        factor, margin = self.margin["trip"], self.margin["n1_hold"]
        allowed = self.need["powerup_limit"] / self.margin["powerup"]
        (wp, lp), (wn, ln) = CHAIN_FINGERS["MP1"], CHAIN_FINGERS["MN1"]
        corners = self.passives.corners()

        # per finger, at the trip point and early in the power-up
        mn = self.result.sizes["MN"]
        supply = {corner: min(gate_supply(self.curves, corner, mn["w"] * mn["fingers"], mn["l"], allowed), vdd)
                  for corner in corners}
        pull = {corner: drain(self.curves, corner, "pfet", wp, lp, trip, half) for corner in corners}
        fight = {corner: drain(self.curves, corner, "nfet", wn, ln, vdd, half) for corner in corners}
        sink = {corner: drain(self.curves, corner, "nfet", wn, ln, supply[corner], supply[corner] / 2)
                for corner in corners}
        leak = {corner: drain(self.curves, corner, "pfet", wp, lp, 0.0, supply[corner] / 2) for corner in corners}

        least = max(factor * fight[corner] / pull[corner] for corner in corners)
        most = min(sink[corner] / (margin * leak[corner]) for corner in corners)
        tight = min(corners, key=lambda corner: sink[corner] / leak[corner])
        self.result.ratio = {"least": least, "most": most, "corner": tight}
        if least > most:
            self.fail(f"first stage: MP1 needs {least:.4g} fingers a finger of MN1 to trip at "
                      f"{show(trip, 'V')} above rc with margin {factor:g}, but MN1 holds n1 at {tight} "
                      f"only up to {most:.4g} with margin {margin:g}")
        chosen = None
        for count in range(1, target.FINGERS[1] + 1):
            fingers = max(1, math.ceil(round(count * least, 9)),
                          *(math.ceil(round((needed + count * fight[corner]) / pull[corner], 9)) for corner in corners))
            if fingers > target.FINGERS[1]:
                break
            if all(count * sink[corner] >= margin * fingers * leak[corner] for corner in corners):
                chosen = count, fingers
                break
        if chosen is None:
            self.fail(f"first stage: no MN1 up to {target.FINGERS[1]} fingers gives an MP1 that trips, charges n1 "
                      f"within {show(time, 's')} and lets MN1 hold n1 at power-up")
        self.settle("MN1", {"w": wn, "l": ln, "fingers": chosen[0]})
        self.settle("MP1", {"w": wp, "l": lp, "fingers": chosen[1]})

        # conditions on the final MP1 and MN1
        carried = {corner: self.fet("MP1", corner, trip, half) for corner in corners}
        against = {corner: self.fet("MN1", corner, vdd, half) for corner in corners}
        corner = min(corners, key=lambda corner: carried[corner] / against[corner])
        self.add("trip", corner,
                 f"MP1 {show(carried[corner], 'A')} at |vgs| {show(trip, 'V')}, |vds| {show(half, 'V')} >= "
                 f"{factor:g} x MN1 {show(against[corner], 'A')} at vgs {show(vdd, 'V')} = "
                 f"{show(factor * against[corner], 'A')}",
                 carried[corner], factor * against[corner], False)
        net = {corner: carried[corner] - against[corner] for corner in corners}
        corner = min(net, key=net.get)
        self.add("mp1_pullup", corner,
                 f"MP1 {show(carried[corner], 'A')} - MN1 {show(against[corner], 'A')} at the trip point = "
                 f"{show(net[corner], 'A')} >= n1 {show(load, 'F')} x {show(half, 'V')} / {show(time, 's')} = "
                 f"{show(needed, 'A')}",
                 net[corner], needed, False)
        held = {corner: self.fet("MN1", corner, supply[corner], supply[corner] / 2) for corner in corners}
        off = {corner: self.fet("MP1", corner, 0.0, supply[corner] / 2) for corner in corners}
        corner = min(corners, key=lambda corner: held[corner] / off[corner])
        low = supply[corner]
        self.add("n1_hold", corner,
                 f"at VDD {show(low, 'V')}, where MN draws {show(allowed, 'A')} with its gate on VDD, MN1 "
                 f"{show(held[corner], 'A')} at vgs {show(low, 'V')}, vds {show(low / 2, 'V')} >= {margin:g} x "
                 f"MP1 off {show(off[corner], 'A')} = {show(margin * off[corner], 'A')}",
                 held[corner], margin * off[corner], False)

        mp1, mn1 = self.result.sizes["MP1"], self.result.sizes["MN1"]
        self.switch = {corner: trip_point(self.curves, corner, (mp1["w"] * mp1["fingers"], mp1["l"]),
                                          (mn1["w"] * mn1["fingers"], mn1["l"]), vdd) for corner in corners}
        for corner in corners:
            self.result.corners.append((corner, "trip", self.switch[corner]))
        self.result.notes.append(
            f"First stage: MP1 must carry {factor:g} times MN1 once VDD is {show(trip, 'V')} above rc, with "
            f"rc at {show(vdd, 'V')} and n1 at half of VDD. Early in the power-up MN1 must hold n1 low "
            "against MP1's off-state current, at the VDD where MN with its gate on VDD would draw "
            f"{show(self.need['powerup_limit'], 'A')} / {self.margin['powerup']:g}. MP1's lag in |vgs| is "
            f"left out there, a few mV at a 1 ms ramp. MP1 may take {least:.4g} to {most:.4g} fingers a finger "
            f"of MN1, the upper end set at {tight}.")

    def powered_check(self):
        vdd, width = self.operating["vdd"], self.operating["pulse_width"]
        limit = self.need["powered_limit"] - self.margin["powered"]
        tau = self.taus()
        peaks = {corner: powered_peak(vdd, trip, width, tau[corner]) for corner, trip in self.switch.items()}
        corner = max(peaks, key=peaks.get)
        self.add("powered_peak", corner,
                 f"VDD {show(vdd, 'V')} + trip {show(self.switch[corner], 'V')} x (1 + {show(width, 's')} / "
                 f"tau {show(tau[corner], 's')}) = {show(peaks[corner], 'V')} <= "
                 f"{show(self.need['powered_limit'], 'V')} - {show(self.margin['powered'], 'V')} = {show(limit, 'V')}",
                 peaks[corner], limit, True)
        self.result.notes.append(f"Powered hit: {POWERED_MODEL}")

    def segments_for(self, resistance, w, corner, rounding):
        """Whole segments no longer than the segment length, each rounded
        down where the value is a ceiling and up where it is a floor."""
        rounded = {"down": floor, "up": ceiling, "nearest": lambda value: round(value / GRID) * GRID}[rounding]
        segments = max(1, math.ceil(round(resistance / self.passives.resistance(w, self.segment, corner), 9)))
        while True:
            each = rounded(self.passives.segment_length(resistance / segments, w, corner))
            if each <= self.segment + 1e-9:
                return {"w": w, "l": round(each, 6), "segments": segments}
            segments += 1

    def top_resistor(self):
        vddh, trigger = self.operating["vddh"], self.given["trigger_voltage"]
        rise, rail, share = self.given["top_rise"], self.given["rail_gap"], self.given["rt_share"]
        leak = self.fet("MP1", HOT, 0.0, rail)
        most = rise / leak

        # RT at its ceiling, because a smaller one only draws more from MP1
        # and charges the floating VDD during a hit
        computed = self.segments_for(most, RT_WIDTH, HOT, "down")
        if computed["segments"] > target.SEGMENTS[1]:
            computed = {"w": RT_WIDTH, "l": self.segment, "segments": target.SEGMENTS[1]}
            self.result.notes.append(f"RT is capped at {target.SEGMENTS[1]} segments, under its ceiling "
                                     f"of {show(most, 'Ohm')}.")
        self.settle("RT", computed)
        value = self.resistor("RT", HOT)
        self.add("top_rise", HOT,
                 f"RT {show(value, 'Ohm')} x MP1 off at |vds| {show(rail, 'V')} {show(leak, 'A')} = "
                 f"{show(value * leak, 'V')} <= {show(rise, 'V')}",
                 value * leak, rise, True)

        # the lowest resistance over the corners draws the most
        low = min(self.passives.corners(), key=lambda corner: self.resistor("RT", corner))
        value = self.resistor("RT", low)
        pull = self.fet("MP1", SHORT_RC, trigger, trigger - vddh / 2)
        self.add("top_load", low,
                 f"RT {show(value, 'Ohm')} draws {show(vddh / value, 'A')} at {show(vddh, 'V')} <= {share:g} x "
                 f"MP1's pull-up {show(pull, 'A')} = {show(share * pull, 'A')}",
                 vddh / value, share * pull, True)

    def gate_resistor(self):
        time = self.given["r2_time"]
        load = self.gate("MP2")
        most = time / load

        # the highest resistance over the corners sets the length
        def worst(size):
            return max(self.passives.corners(),
                       key=lambda corner: self.passives.resistance(size["w"], size["l"], corner, size["segments"]))

        corner = worst({"w": R2_WIDTH, "l": 10.0, "segments": 1})
        computed = self.segments_for(most, R2_WIDTH, corner, "down")
        self.settle("R2", computed)
        corner = worst(self.result.sizes["R2"])
        value = self.resistor("R2", corner)
        self.add("gate_feed", corner,
                 f"R2 {show(value, 'Ohm')} x MP2 gate {show(load, 'F')} = {show(value * load, 's')} <= "
                 f"{show(time, 's')}",
                 value * load, time, True)

    def mid_resistor(self):
        stated = self.given["rm_resistance"]
        self.settle("RM", self.segments_for(stated, RM_WIDTH, TYPICAL, "nearest"))
        self.result.notes.append(f"RM is set to {show(stated, 'Ohm')} at {TYPICAL}, "
                                 f"{show(self.resistor('RM', TYPICAL), 'Ohm')} in whole segments.")

    def area(self):
        mims = sum(self.result.sizes[device]["w"] * self.result.sizes[device]["l"] for device in self.devices.capacitors)
        r1 = self.result.sizes["R1"]
        body = r1["segments"] * r1["l"] * r1["w"]
        share = self.need["rc_area_share"]
        allowed = share * self.need["area_budget"] * 1e12
        self.add("rc_area", "layout",
                 f"MiMs {mims:.0f} um2 + R1 bodies {body:.0f} um2 = {mims + body:.0f} um2 <= "
                 f"{share:g} x {self.need['area_budget'] * 1e12:.0f} um2 = {allowed:.0f} um2",
                 mims + body, allowed, True)

    def check_bounds(self):
        """The final sizes must pass the target reader's bounds."""
        raw = {key: value for key, value in self.target.raw.items() if key in ("block", "operating")}
        raw["sizes"] = sizes_table(self.result.sizes, self.result.names)
        try:
            target.parse(raw, self.path)
        except target.TargetError as error:
            self.fail(f"computed sizes: {error}")


def present_sizes(path):
    """The sizes that the block is built with now, for the report: the
    target's own [sizes] where it writes them, else the sizes file beside
    it, else none."""
    try:
        loaded = target.load(path)
    except target.TargetError:
        return {}
    return {**loaded.fets, **loaded.resistors, **loaded.capacitors}


def sizes_table(sizes, names=None):
    table = {"first_cut": False}
    for device in names or (*target.FETS, *target.RESISTORS, *target.CAPACITORS):
        size = sizes[device]
        entry = {"w": length(size["w"]), "l": length(size["l"])}
        for key in ("fingers", "segments"):
            if key in size:
                entry[key] = size[key]
        table[device] = entry
    return table


# ----------------------------------------------------------------------------
# Report and sizes file
# ----------------------------------------------------------------------------

# unit and width of each column of the corner table
CORNER_COLUMNS = {"tau": ("s", 9), "cmid": ("V", 8), "trip": ("V", 8)}


def describe(size):
    if "fingers" in size:
        return f"{size['fingers']} x {size['w']:g}/{size['l']:g}"
    if "segments" in size:
        return f"{size['segments']} x {size['w']:g}/{size['l']:g}"
    return f"{size['w']:g} x {size['l']:g}"


def report(result, full=True):
    lines = [f"size {result.name} from {display(result.path)}"]
    if full:
        lines += ["", "Models"] + [f"  {note}" for note in result.notes]
        if result.trade:
            needed, hot, area = result.limits
            lines += ["", f"MP1 lengths, pull-up at {SHORT_RC} (at least {show(needed, 'A')}) against hot "
                      f"standby at {HOT} (at most {show(hot, 'A')}) and MiM area (at most {area:.0f} um2)",
                      f"  {'l um':>6} {'fingers':>8} {'pull-up':>9} {'off':>9} {'hot standby':>12} "
                      f"{'gates on rc':>12} {'MiM area':>10}  verdict"]
            for row in result.trade:
                if row["fingers"] is None:
                    lines.append(f"  {row['l']:>6g} {'-':>8} {'':>9} {'':>9} {'':>12} {'':>12} {'':>10}  no pull-up")
                    continue
                verdict = "chosen" if row.get("chosen") else "fits" if row["fits"] else "misses"
                lines.append(f"  {row['l']:>6g} {row['fingers']:>8} {show(row['carried'], 'A'):>9} "
                             f"{show(row['off'], 'A'):>9} {show(row['hot'], 'A'):>12} {show(row['gates'], 'F'):>12} "
                             f"{row['mim']:>6.0f} um2  {verdict}")
        values = {(corner, kind): value for corner, kind, value in result.corners}
        kinds = [kind for kind in CORNER_COLUMNS if any(key[1] == kind for key in values)]
        if kinds:
            lines += ["", "Corners", f"  {'corner':<8}" + "".join(f" {kind:>{CORNER_COLUMNS[kind][1]}}" for kind in kinds)]
            for corner in dict.fromkeys(corner for corner, _, _ in result.corners):
                lines.append(f"  {corner:<8}" + "".join(
                    f" {show(values.get((corner, kind), math.nan), CORNER_COLUMNS[kind][0]):>{CORNER_COLUMNS[kind][1]}}"
                    for kind in kinds))
    lines += ["", "Conditions"] + [f"  {condition.line()}" for condition in result.conditions]
    lines += ["", "Sizes (fets: fingers x w/l, resistors: segments x w/l, MiMs: w x l, in um)",
              f"  {'device':<7} {'computed':<18} {'present':<18} override"]
    for device in result.names:
        final = result.sizes[device]
        computed = describe(result.computed[device])
        first = describe(result.present[device]) if device in result.present else "-"
        name = result.overridden.get(device)
        shown = f"{describe(final)} ({name})" if name else ""
        lines.append(f"  {device:<7} {computed:<18} {first:<18} {shown}")
    return "\n".join(lines)


def display(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def default_out(path):
    path = Path(path)
    return path.with_name(path.name.removesuffix(".toml") + ".sizes.toml")


def sizes_text(result, out):
    shown = display(result.path)
    name = Path(out).name
    lines = [
        f"# Generated by 'python3 -m hutch_rail size {shown}'.",
        "# Do not edit this file. Change the target file and run the command again.",
        "# " + "-" * 76,
        f"# {name} : computed device sizes of {result.name}",
        "# " + "-" * 76,
        "",
        "[predictions]",
    ]
    units = {"tau": "s", "plateau": "V", "standby": "A", "hold": "s"}
    width = max(len(key) for key in result.predictions)
    for key, value in result.predictions.items():
        lines.append(f"{key:<{width}} = \"{show(value, units[key.split('_')[0]], 4)}\"")
    lines += ["", "[sizes]", "first_cut = false"]
    for device, entry in sizes_table(result.sizes, result.names).items():
        if device == "first_cut":
            continue
        lines.append("")
        if device in result.overridden:
            lines.append(f"# override {result.overridden[device]}, computed {describe(result.computed[device])}")
        lines.append(f"[sizes.{device}]")
        pad = max(len(key) for key in entry)
        for key, value in entry.items():
            written = value if isinstance(value, int) else f'"{value}"'
            lines.append(f"{key:<{pad}} = {written}")
    return "\n".join(lines) + "\n"


def write(result, out):
    out = Path(out)
    temporary = out.with_name(out.name + ".partial")
    temporary.write_text(sizes_text(result, out))
    os.replace(temporary, out)


def size(path, curves=None, passives=None):
    """Sizes of a target, with every condition checked."""
    if curves is None:
        from . import devices
        curves = devices.load()
    return Sizing(path, curves, passives).run()
