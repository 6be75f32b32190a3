"""What a flip-flop or latch of the catalog does, from its Liberty ff/latch group alone.

Every bench, Liberty group and Verilog model of a sequential cell is derived from this one
reading of `CellSpec.sequential` (the same text the Liberty `ff`/`latch` group carries):

    ff:    clocked_on (a pin, rising edge), next_state, optional clear (Q <- 0 while true)
    latch: enable (a pin, transparent while high), data_in, optional clear

States are (inputs, q) pairs; `q` is the stored value (IQ), which the output Q shows.
"""
from dataclasses import dataclass
from functools import cached_property

from redit.char import logic


@dataclass(frozen=True)
class Path:
    """A data path into the state: `pin` toggling with the `side` pins fixed changes next
    state. `when` holds the side pins every sensitising state agrees on (e.g. SCE=0 for D of
    a scan flop), the Liberty condition of its clock arc; `side` is one full sensitising
    state (the first in counting order) used by the benches."""
    pin: str
    when: dict
    side: dict


class Behaviour:
    def __init__(self, spec):
        seq = spec.sequential
        if not seq:
            raise ValueError(f"{spec.name} is not sequential")
        self.spec = spec
        self.group = seq["group"]
        if self.group == "ff":
            self.clock, self.next = seq["clocked_on"], logic.parse(seq["next_state"])
        elif self.group == "latch":
            self.clock, self.next = seq["enable"], logic.parse(seq["data_in"])
        else:
            raise ValueError(f"{spec.name}: unknown sequential group {self.group!r}")
        if self.clock not in spec.inputs:
            raise ValueError(f"{spec.name}: clock {self.clock!r} must be an input pin (rising edge / active high)")
        self.clear = logic.parse(seq["clear"]) if seq.get("clear") else None
        self.clear_pins = tuple(p for p in spec.inputs if self.clear and p in self.clear.pins())
        # pins that feed the next state (D, SCD, SCE), in catalog order
        self.data_pins = tuple(p for p in spec.inputs if p in self.next.pins())
        others = set(spec.inputs) - {self.clock} - set(self.clear_pins) - set(self.data_pins)
        if others:
            raise ValueError(f"{spec.name}: inputs {sorted(others)} take no part in the ff/latch group")

    # ---- logic -------------------------------------------------------------------------
    def cleared(self, inputs: dict) -> bool:
        return bool(self.clear and self.clear(inputs))

    def clear_inactive(self) -> dict:
        """Clear pins at values that do not clear (RESET_B = 1)."""
        if not self.clear:
            return {}
        for state in logic.states(list(self.clear_pins)):
            if not self.clear(state):
                return state
        raise ValueError(f"{self.spec.name}: clear is always active")

    def clear_active(self) -> dict:
        for state in logic.states(list(self.clear_pins)):
            if self.clear(state):
                return state
        raise ValueError(f"{self.spec.name}: clear is never active")

    def step(self, before: dict, after: dict, q: int) -> int:
        """The stored value after the inputs move from `before` to `after`."""
        if self.cleared(after):
            return 0
        if self.group == "ff":
            if before[self.clock] == 0 and after[self.clock] == 1:
                return self.next(before)
            return q
        return self.next(after) if after[self.clock] else q

    def consistent(self, inputs: dict, q: int) -> bool:
        """Can the cell rest with these inputs and this stored value?"""
        if self.cleared(inputs):
            return q == 0
        if self.group == "latch" and inputs[self.clock]:
            return q == self.next(inputs)
        return True

    def states(self, pins=None) -> list:
        """Every (inputs, q) resting state, inputs in catalog order, q = 0 then 1."""
        found = []
        for inputs in logic.states(list(pins or self.spec.inputs)):
            ordered = {p: inputs[p] for p in (pins or self.spec.inputs)}
            found += [(ordered, q) for q in (0, 1) if self.consistent(ordered, q)]
        return found

    # ---- what the benches need -----------------------------------------------------------
    def load_inputs(self, q: int) -> dict:
        """Data pins (first in counting order) whose next state is q, clear inactive."""
        for data in logic.states(list(self.data_pins)):
            if self.next(data) == q:
                return {p: data[p] for p in self.data_pins}
        raise ValueError(f"{self.spec.name}: next state is never {q}")

    def resting(self, data: dict, clock: int) -> dict:
        """A full input assignment: `data` for the data pins, the clock, clear inactive."""
        inputs = {self.clock: clock, **self.clear_inactive(), **data}
        return {p: inputs[p] for p in self.spec.inputs}

    @cached_property
    def paths(self) -> list:
        """Data paths into the state (see Path); pins that only steer (SCE) are left out:
        their toggling changes the next state only when the data pins differ, so no side
        pin is common to all their sensitising states."""
        found = []
        for pin in self.data_pins:
            others = [p for p in self.data_pins if p != pin]
            sides = [s for s in logic.states(others)
                     if self.next({**s, pin: 0}) != self.next({**s, pin: 1})]
            if not sides:
                continue
            common = {p: sides[0][p] for p in others if all(s[p] == sides[0][p] for s in sides)}
            if others and not common and len(sides) < 2 ** len(others):
                continue
            if any(self.next({**s, pin: 0}) == 1 for s in sides):
                raise ValueError(f"{self.spec.name}: {pin} is not positive unate into the state")
            found.append(Path(pin, common, sides[0]))
        return found

    def sensitising(self, pin: str) -> list:
        """Side states (other data pins) where `pin` changes the next state: the states its
        setup and hold are measured in."""
        others = [p for p in self.data_pins if p != pin]
        return [s for s in logic.states(others) if self.next({**s, pin: 0}) != self.next({**s, pin: 1})]

    def when(self, inputs: dict, q=None, skip=()) -> dict:
        """A condition (pin -> value) for Liberty `when`, Q last if given."""
        state = {p: v for p, v in inputs.items() if p not in skip}
        if q is not None:
            state[self.spec.outputs[0]] = q
        return state


def behaviour(spec) -> Behaviour:
    return Behaviour(spec)
