"""Detect-and-skip charge model"""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

VREFT, VREFB, VCM = 1.5, 0.3, 0.9
SOURCES = ("vreft", "vrefb", "vcm")
LEVELS = np.array([VREFT, VREFB, VCM])
REFT, REFB, MID = 0, 1, 2
FULL_SCALE = 2 * (VREFT - VREFB)
SIDES = ("p", "n")


class CaseError(ValueError):
    """A case file that is missing, unreadable or incomplete."""


@dataclass
class Form:
    """Capacitors on their sub-DACs, each sub-DAC's own top-plate load to ground, and a schedule.

    A load may hold one value for each input. The steps are ("split",), ("decide",),
    ("move", weight, [(sub-DAC, element), ...]), ("copy", [(to, from), ...]) and ("join",).
    """

    name: str
    bits: int
    elements: dict
    extra: dict
    steps: list
    comparator: str = "B"


@dataclass
class Result:
    codes: np.ndarray
    decisions: np.ndarray
    signed_fj: np.ndarray
    sourced_fj: np.ndarray
    trace: list = field(default_factory=list)


class Array:
    """Bottom-plate states and top-plate charges of both sides while a conversion runs."""

    def __init__(self, form, inputs):
        self.form = form
        self.count = len(inputs)
        self.dacs = sorted({dac for dac, _ in form.elements})
        self.groups = [tuple(self.dacs)]
        self.bottom = {(key, side): np.full(self.count, MID) for key in form.elements for side in SIDES}

        # Hold: every plate of a side at its input, every bottom plate at VCM
        plate = {"p": VCM + inputs / 2, "n": VCM - inputs / 2}
        self.charge = {(self.groups[0], side): self.node_charge(self.groups[0], side, plate[side]) for side in SIDES}

    def capacitance(self, key, side):
        return self.form.elements[key][side]

    def extra(self, dac, side):
        return np.broadcast_to(np.asarray(self.form.extra.get((dac, side), 0.0), dtype=float), (self.count,))

    def group_of(self, dac):
        return next(group for group in self.groups if dac in group)

    def node_charge(self, group, side, top):
        """Charge on one floating node at top-plate voltage top: sum of C (Vtop - Vbottom) and the load's C Vtop."""
        charge = np.zeros(self.count)
        for key in self.form.elements:
            if key[0] in group:
                charge += self.capacitance(key, side) * (top - LEVELS[self.bottom[key, side]])
        for dac in group:
            charge += self.extra(dac, side) * top
        return charge

    def top(self, group, side):
        """Top-plate voltage of one floating node from its conserved charge."""
        total = np.zeros(self.count)
        driven = self.charge[group, side].copy()
        for key in self.form.elements:
            if key[0] in group:
                total += self.capacitance(key, side)
                driven += self.capacitance(key, side) * LEVELS[self.bottom[key, side]]
        for dac in group:
            total += self.extra(dac, side)
        return driven / total

    def tops(self):
        return {(dac, side): self.top(self.group_of(dac), side) for dac in self.dacs for side in SIDES}

    def plate_charges(self, tops):
        """Charge on every bottom plate, C (Vbottom - Vtop)."""
        return {(key, side): self.capacitance(key, side) * (LEVELS[self.bottom[key, side]] - tops[key[0], side])
                for key in self.form.elements for side in SIDES}

    def split(self):
        tops = self.tops()
        self.groups = [(dac,) for dac in self.dacs]
        self.charge = {((dac,), side): self.node_charge((dac,), side, tops[dac, side])
                       for dac in self.dacs for side in SIDES}

    def join(self):
        whole = tuple(self.dacs)
        self.charge = {(whole, side): sum(self.charge[group, side] for group in self.groups) for side in SIDES}
        self.groups = [whole]

    def decide(self):
        group = self.group_of(self.form.comparator)
        return self.top(group, "p") > self.top(group, "n")

    def move(self, keys, decision):
        """A decision of 1 sends the p-side plate to VREFB and its n-side twin to VREFT."""
        for key in keys:
            self.bottom[key, "p"] = np.where(decision, REFB, REFT)
            self.bottom[key, "n"] = np.where(decision, REFT, REFB)

    def copy(self, pairs):
        for target, origin in pairs:
            for side in SIDES:
                self.bottom[target, side] = self.bottom[origin, side].copy()

    def reset(self):
        for state in self.bottom.values():
            state[:] = MID


def convert(form, inputs, trace=False):
    """Convert each differential input (V) and return codes, decisions and reference energy."""
    inputs = np.atleast_1d(np.asarray(inputs, dtype=float))
    array = Array(form, inputs)
    decisions = []
    code = np.full(len(inputs), 2 ** (form.bits - 1) - 1)
    signed = np.zeros(len(inputs))
    sourced = np.zeros(len(inputs))
    events = []

    def record(label):
        if trace:
            tops = array.tops()
            events.append({"step": label, "top": {f"{dac}{side}": tops[dac, side].copy() for dac, side in tops},
                           "charge": {f"{'+'.join(group)}{side}": value.copy()
                                      for (group, side), value in array.charge.items()}})

    def event(action):
        """Apply one switching event and book the charge that each source delivers in it."""
        nonlocal signed, sourced
        before = array.plate_charges(array.tops())
        action()
        after = array.plate_charges(array.tops())
        drawn = np.zeros((len(SOURCES), len(inputs)))
        for key, charge in after.items():
            np.add.at(drawn, (array.bottom[key], np.arange(len(inputs))), charge - before[key])
        signed += LEVELS @ drawn
        sourced += LEVELS @ np.maximum(drawn, 0.0)

    record("hold")
    for step in form.steps:
        kind = step[0]
        if kind == "split":
            array.split()
        elif kind == "decide":
            decisions.append(array.decide())
        elif kind == "move":
            weight, keys = step[1], [tuple(key) for key in step[2]]
            decision = decisions[-1]
            event(lambda: array.move(keys, decision))
            code = code + np.where(decision, weight, -weight)
        elif kind == "copy":
            pairs = [(tuple(target), tuple(origin)) for target, origin in step[1]]
            event(lambda: array.copy(pairs))
        elif kind == "join":
            event(array.join)
        else:
            raise CaseError(f"unknown step {kind!r} in form {form.name}")
        record(kind)

    # Return every pair to VCM on the floating plates
    if tuple(array.dacs) not in array.groups:
        event(array.join)
    event(array.reset)
    record("reset")

    # Take the code as the signed sum of the nominal weights moved plus the last decision, so a
    # redundant move corrects the decisions before it.
    code = np.clip(code + decisions[-1], 0, 2**form.bits - 1)
    return Result(code.astype(int), np.array(decisions).T, signed, sourced, events)


# Forms

def cmcr(groups, terminating, extra, bits):
    """The joined array: every pair moves on the whole plate after each decision."""
    elements = {("B", str(group)): groups[group] for group in groups}
    elements["B", "d"] = terminating
    steps = [("decide",)]
    for group in range(bits - 2, -1, -1):
        steps += [("move", 2**group, [("B", str(group))]), ("decide",)]
    return Form("cmcr", bits, elements, {("B", side): extra[side] for side in SIDES}, steps)


def halves(groups, terminating, redundant=None, ring=None):
    """B takes half of every group above 0 and the terminating unit, A the other halves and unit 0.

    A ring of capacitance to VCM (the drawn array's dummies on the terminating unit's net) is
    shared evenly, as it borders both halves.
    """
    elements = {}
    for group, value in groups.items():
        if group == 0:
            elements["A", "0"] = value
            continue
        half = {side: value[side] / 2 for side in SIDES}
        elements["A", str(group)] = half
        elements["B", str(group)] = dict(half)
    elements["B", "d"] = terminating
    if redundant:
        half = {side: redundant[side] / 2 for side in SIDES}
        elements["A", "r"] = half
        elements["B", "r"] = dict(half)
    if ring:
        half = {side: ring[side] / 2 for side in SIDES}
        elements["A", "ring"] = half
        elements["B", "ring"] = dict(half)
    return elements


def split(groups, terminating, extra, bits, last_alone=2, redundant=None, redundant_weight=0, ring=None,
          name="split"):
    """B converts alone down to pair last_alone while A rests at VCM, then A copies B and the plates join.

    With a redundant capacitor, B leaves its last decision to the joined plates, which first move
    the redundant pair by redundant_weight, so each decision taken on B alone may err by up to
    that weight.
    """
    steps = [("split",), ("decide",)]
    for group in range(bits - 2, last_alone - 1, -1):
        steps += [("move", 2**group, [("B", str(group))]), ("decide",)]
    alone = range(bits - 2, last_alone - 1, -1)
    steps += [("copy", [(("A", str(group)), ("B", str(group))) for group in alone]), ("join",)]
    if redundant:
        steps += [("decide",), ("move", redundant_weight, [("A", "r"), ("B", "r")]), ("decide",)]
    for group in range(last_alone - 1, 0, -1):
        steps += [("move", 2**group, [("A", str(group)), ("B", str(group))]), ("decide",)]
    steps += [("move", 1, [("A", "0")]), ("decide",)]
    if redundant:
        steps = drop_decision_before_copy(steps)
    return Form(name, bits, halves(groups, terminating, redundant, ring), extra, steps)


def drop_decision_before_copy(steps):
    """Take B's last decision off the schedule, because the joined plates take it again."""
    index = next(position for position, step in enumerate(steps) if step[0] == "copy")
    if steps[index - 1] != ("decide",):
        raise CaseError("a redundant decision needs a decision on B before the copy")
    return steps[:index - 1] + steps[index:]


def unit_groups(bits, unit=1.0):
    """Binary groups of units, the same on both sides."""
    return {group: {side: unit * 2**group for side in SIDES} for group in range(bits - 2, -1, -1)}


def both(value):
    return {side: value for side in SIDES}


# Transfer

def sweep(count):
    """Midpoints of count equal steps across full scale, so no input sits on an ideal code edge."""
    return -FULL_SCALE / 2 + (np.arange(count) + 0.5) * FULL_SCALE / count


@dataclass
class Linearity:
    peak_dnl_lsb: float
    missing_codes: list
    worst_code: int
    counts: np.ndarray


def linearity(codes, bits):
    """Peak DNL and missing codes from code counts, between the lowest and highest code reached."""
    counts = np.bincount(codes, minlength=2**bits)
    low, high = int(codes.min()), int(codes.max())
    inner = np.arange(low + 1, high)
    if len(inner) < 2:
        raise CaseError("the sweep reached fewer than four codes")
    width = counts[inner].mean()
    dnl = counts[inner] / width - 1
    worst = int(np.argmax(np.abs(dnl)))
    missing = [int(code) for code in inner[counts[inner] == 0]]
    return Linearity(float(np.abs(dnl).max()), missing, int(inner[worst]), counts)


@dataclass
class Figures:
    peak_dnl_lsb: float
    missing_codes: int
    worst_code: int
    signed_fj: float
    sourced_fj: float


def evaluate(form, count):
    inputs = sweep(count)
    result = convert(form, inputs)
    found = linearity(result.codes, form.bits)
    return Figures(found.peak_dnl_lsb, len(found.missing_codes), found.worst_code,
                   float(result.signed_fj.mean()), float(result.sourced_fj.mean()))


# Case files

def load_case(path):
    """Read a case file and return its form, inputs and expectations."""
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"case file {path} does not exist")
    try:
        case = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CaseError(f"case file {path} is not valid JSON: {error}") from error
    for key in ("bits", "form", "inputs"):
        if key not in case:
            raise CaseError(f"case file {path} has no {key!r}")
    bits = case["bits"]
    if not isinstance(bits, int) or bits < 2:
        raise CaseError(f"case file {path} gives bits as {bits!r}")
    unit = float(case.get("unit_ff", 1.0))
    groups = unit_groups(bits, unit)
    terminating = both(unit)
    extra = case.get("extra_ff", {})
    kind = case["form"]
    if kind == "cmcr":
        form = cmcr(groups, terminating, both(float(extra.get("B", 0.0))), bits)
    elif kind == "split":
        loads = {(dac, side): float(extra.get(dac, 0.0)) for dac in "AB" for side in SIDES}
        form = split(groups, terminating, loads, bits, last_alone=int(case.get("last_alone", 1)))
    else:
        raise CaseError(f"case file {path} names an unknown form {kind!r}")
    return form, np.asarray(case["inputs"], dtype=float), case
