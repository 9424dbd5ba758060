"""Boolean functions in Liberty syntax, legal input pairs and the arcs they give."""

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(\S))")


class LogicError(Exception):
    pass


class _Parser:
    """Recursive descent over | (or +), & (or *), ^, ! and postfix ', highest last."""

    def __init__(self, expression, values):
        self.expression = expression
        self.tokens = TOKEN.findall(expression)
        self.position = 0
        self.values = values

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else ("", "")

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def fail(self, what):
        return LogicError(f"can't read '{self.expression}': {what}")

    def parse(self):
        value = self.either()
        if self.position != len(self.tokens):
            raise self.fail(f"'{''.join(self.peek())}' is left over")
        return value

    def either(self):
        value = self.both()
        while self.peek()[1] in ("|", "+"):
            self.take()
            value = self.both() | value
        return value

    def both(self):
        value = self.differ()
        while self.peek()[1] in ("&", "*"):
            self.take()
            value = self.differ() & value
        return value

    def differ(self):
        value = self.unary()
        while self.peek()[1] == "^":
            self.take()
            value = self.unary() ^ value
        return value

    def unary(self):
        if self.peek()[1] == "!":
            self.take()
            return not self.unary()
        value = self.atom()
        while self.peek()[1] == "'":
            self.take()
            value = not value
        return value

    def atom(self):
        name, symbol = self.take()
        if name:
            if name not in self.values:
                raise LogicError(f"'{self.expression}' names {name}, which has no value")
            return bool(self.values[name])
        if symbol in ("0", "1"):
            return symbol == "1"
        if symbol == "(":
            value = self.either()
            if self.take()[1] != ")":
                raise self.fail("a bracket is not closed")
            return value
        raise self.fail(f"unexpected '{symbol or 'end'}'")


def evaluate(expression, values):
    """Value of a Liberty function for a dict of pin values (0/1 or bools)."""
    return _Parser(expression, values).parse()


def pairs(legal):
    """Pairs (driver, follower) from a legal expression such as '(A ^ A_N) & (B ^ B_N)'."""
    if not legal:
        return []
    found = []
    for term in legal.split("&"):
        match = re.fullmatch(r"\s*\(?\s*([A-Za-z_]\w*)\s*\^\s*([A-Za-z_]\w*)\s*\)?\s*", term)
        if not match:
            raise LogicError(f"legal '{legal}': '{term.strip()}' is not a pair 'A ^ A_N'")
        found.append((match.group(1), match.group(2)))
    return found


@dataclass(frozen=True)
class Event:
    """One edge of a driving pin from a state, and the edge it gives an output."""
    pin: str
    output: str
    before: tuple       # (pin, level) in input order, before the edge
    pin_edge: str       # rise or fall of the driving pin
    output_edge: str    # rise or fall of the output

    def state(self):
        return dict(self.before)

    def after(self, followers):
        moving = {self.pin, *followers.get(self.pin, ())}
        return {pin: 1 - level if pin in moving else level for pin, level in self.before}


class Logic:
    """The inputs, outputs and legal pairs of one combinational cell. Every input has
    arcs; the other member of a pair switches the other way at the same time.

    With opposite_sides, an edge is taken only from states where every side input sits
    at the level opposite to the output's: a side input is one outside the legal pairs,
    other than the switching pin, that changes no output before or after the edge. In
    a pass-transistor tree that is the state in which the unselected inputs pull hardest
    against the selected one through the devices that are off."""

    def __init__(self, inputs, outputs, legal=None, opposite_sides=False):
        self.inputs = tuple(inputs)
        self.outputs = dict(outputs)
        self.opposite_sides = opposite_sides
        self.pairs = pairs(legal)
        self.followers = {}
        for driver, follower in self.pairs:
            for pin in (driver, follower):
                if pin not in self.inputs:
                    raise LogicError(f"legal pair names {pin}, which is not an input")
            self.followers.setdefault(driver, []).append(follower)
            self.followers.setdefault(follower, []).append(driver)
        self.followed = {follower for _, follower in self.pairs}

    def states(self):
        """Every legal input state, as dicts, in a fixed order."""
        free = [pin for pin in self.inputs if pin not in self.followed]
        for levels in itertools.product((0, 1), repeat=len(free)):
            state = dict(zip(free, levels))
            for driver, follower in self.pairs:
                state[follower] = 1 - state[driver]
            yield {pin: state[pin] for pin in self.inputs}

    def moving(self, pin):
        """The pins that switch on an edge of `pin`: itself and its partners."""
        return (pin, *self.followers.get(pin, ()))

    def flipped(self, state, pin):
        """`state` after an edge of `pin`."""
        moving = self.moving(pin)
        return {p: 1 - level if p in moving else level for p, level in state.items()}

    def sides_hold(self, state, pin):
        """Whether an edge of `pin` from `state` meets the opposite_sides rule, if set."""
        if not self.opposite_sides:
            return True
        paired = {p for pair in self.pairs for p in pair}
        after_state = self.flipped(state, pin)
        levels = {evaluate(f, after_state) for f in self.outputs.values()}
        for side in self.inputs:
            if side in paired or side == pin:
                continue
            if any(evaluate(f, self.flipped(s, side)) != evaluate(f, s)
                   for s in (state, after_state) for f in self.outputs.values()):
                continue
            if levels != {not state[side]}:
                return False
        return True

    def events(self, pin, output):
        """Every edge of `pin` from a legal state that switches `output`."""
        function = self.outputs[output]
        found = []
        for state in self.states():
            before = evaluate(function, state)
            after_state = self.flipped(state, pin)
            after = evaluate(function, after_state)
            if before != after and self.sides_hold(state, pin):
                found.append(Event(pin, output, tuple(state.items()),
                                   "rise" if state[pin] == 0 else "fall",
                                   "rise" if after else "fall"))
        return found

    def quiet_events(self, pin, every=False):
        """Every edge of `pin` from a legal state that switches no output (every one, or
        those that meet the opposite_sides rule)."""
        found = []
        for state in self.states():
            after_state = self.flipped(state, pin)
            if all(evaluate(f, state) == evaluate(f, after_state) for f in self.outputs.values()) \
                    and (every or self.sides_hold(state, pin)):
                found.append(Event(pin, "", tuple(state.items()),
                                   "rise" if state[pin] == 0 else "fall", ""))
        return found

    def sense(self, pin, output):
        """Liberty timing_sense of the arc from `pin` to `output`."""
        same = {event.pin_edge == event.output_edge for event in self.events(pin, output)}
        if not same:
            raise LogicError(f"{pin} never switches {output}")
        if same == {True}:
            return "positive_unate"
        if same == {False}:
            return "negative_unate"
        return "non_unate"

    def quiet_condition(self, pin):
        """A Liberty expression over the other inputs that holds where an edge of `pin`
        switches no output, with terms merged where one input takes both levels."""
        moving = set(self.moving(pin))
        terms = {tuple((p, level) for p, level in event.before if p not in moving)
                 for event in self.quiet_events(pin, every=True)}
        merged = True
        while merged:
            merged = False
            for first, second in itertools.combinations(sorted(terms), 2):
                differ = [a for a, b in zip(first, second) if a != b]
                if len(first) == len(second) and len(differ) == 1 and \
                        [p for p, _ in first] == [p for p, _ in second]:
                    terms -= {first, second}
                    terms.add(tuple(item for item in first if item != differ[0]))
                    merged = True
                    break
        if () in terms:
            return None
        return " | ".join("(" + "&".join(p if level else f"!{p}" for p, level in term) + ")"
                          if len(terms) > 1 else
                          "&".join(p if level else f"!{p}" for p, level in term)
                          for term in sorted(terms))
