# ==============================================================================
# logic.py : cell functions in Liberty's syntax
# ==============================================================================

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|([!&|^()]))")
SETTLE_ROUNDS = 8
MOST_INPUTS = 64
WHOLE_INPUTS = 12
SEARCH_STATES = 4096


class LogicError(Exception):
    pass


# ------------------------------------------------------------------------------
# expressions
# ------------------------------------------------------------------------------

def tokens(text):
    found, at = [], 0
    text = text.rstrip()
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise LogicError(f"cannot read {text[at:]!r} in {text!r}")
        found.append(match.group(match.lastindex))
        at = match.end()
    return found


class Expression:
    """A parsed function; as in Liberty, ! binds tightest, then ^, & and |."""

    def __init__(self, text):
        self.text = text
        self._tokens = tokens(text)
        self._at = 0
        if not self._tokens:
            raise LogicError("empty function")
        self.tree = self._either()
        if self._at != len(self._tokens):
            raise LogicError(f"unexpected {self._tokens[self._at]!r} in {text!r}")

    def _peek(self):
        return self._tokens[self._at] if self._at < len(self._tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise LogicError(f"{self.text!r} ends too early")
        self._at += 1
        return token

    def _either(self):
        node = self._both()
        while self._peek() == "|":
            self._take()
            node = ("|", node, self._both())
        return node

    def _both(self):
        node = self._differ()
        while self._peek() == "&":
            self._take()
            node = ("&", node, self._differ())
        return node

    def _differ(self):
        node = self._single()
        while self._peek() == "^":
            self._take()
            node = ("^", node, self._single())
        return node

    def _single(self):
        token = self._take()
        if token == "!":
            return ("!", self._single())
        if token == "(":
            node = self._either()
            if self._take() != ")":
                raise LogicError(f"unbalanced brackets in {self.text!r}")
            return node
        if token in ("0", "1"):
            return int(token)
        if token in ("&", "|", "^", ")"):
            raise LogicError(f"unexpected {token!r} in {self.text!r}")
        return token

    def names(self):
        found = []

        def walk(node):
            if isinstance(node, str):
                found.append(node)
            elif isinstance(node, tuple):
                for child in node[1:]:
                    walk(child)
        walk(self.tree)
        return list(dict.fromkeys(found))

    def value(self, levels):
        def walk(node):
            if isinstance(node, int):
                return node
            if isinstance(node, str):
                if node not in levels:
                    raise LogicError(f"{self.text!r} needs the level of {node}")
                return levels[node]
            if node[0] == "!":
                return 1 - walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            return {"&": left & right, "|": left | right, "^": left ^ right}[node[0]]
        return walk(self.tree)


# ------------------------------------------------------------------------------
# stored outputs
# ------------------------------------------------------------------------------

class Toggle(LogicError):
    """A function that turns its own stored level over."""

    def __init__(self, pin, levels):
        self.pin, self.levels = pin, levels
        super().__init__(f"toggles {pin} for {' '.join(f'{name}={level}' for name, level in levels.items())}")


def next_levels(expression, pin, inputs):
    """[(input vector, 1, 0 or None for hold)] of a stored output over every vector of `inputs`.

    The function is evaluated with pin at 0 and at 1: both 1 sets, both 0 resets, and
    0 then 1 holds. 1 then 0 would turn the level over, and raises Toggle.
    """
    rows = []
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, vector))
        low, high = expression.value(levels | {pin: 0}), expression.value(levels | {pin: 1})
        if (low, high) == (1, 0):
            raise Toggle(pin, levels)
        rows.append((vector, low if low == high else None))
    return rows


# ------------------------------------------------------------------------------
# cell behaviour
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Side:
    """Where an arc starts: every input and output level before its edge."""
    inputs: tuple
    outputs: tuple


class Behaviour:
    """Inputs, outputs and their functions; an output named in a function is state."""

    def __init__(self, inputs, functions):
        self.inputs = list(inputs)
        self.outputs = list(functions)
        self.functions = {pin: Expression(text) for pin, text in functions.items()}
        for pin, expression in self.functions.items():
            for name in expression.names():
                if name not in self.inputs and name not in self.outputs:
                    raise LogicError(f"the function of {pin} reads {name}, "
                                     "which is neither an input nor an output")
        self.stateful = any(name in self.outputs for expression in self.functions.values()
                            for name in expression.names())
        if len(self.inputs) > MOST_INPUTS:
            raise LogicError(f"{len(self.inputs)} inputs are too many to enumerate")

    def settle(self, inputs, outputs):
        """The outputs after the inputs are applied to a cell holding `outputs`."""
        state = dict(outputs)
        for _ in range(SETTLE_ROUNDS):
            levels = dict(zip(self.inputs, inputs)) | state
            after = {pin: self.functions[pin].value(levels) for pin in self.outputs}
            if after == state:
                return tuple(after[pin] for pin in self.outputs)
            state = after
        raise LogicError(f"the outputs do not settle for inputs {inputs}")

    def vectors(self):
        """Every input vector; past WHOLE_INPUTS inputs, those within two flips of all 0 and all 1."""
        count = len(self.inputs)
        if count <= WHOLE_INPUTS:
            return list(itertools.product((0, 1), repeat=count))
        found = []
        for rail in (0, 1):
            for flips in range(3):
                for chosen in itertools.combinations(range(count), flips):
                    found.append(tuple(1 - rail if at in chosen else rail for at in range(count)))
        return list(dict.fromkeys(found))

    def states(self):
        """Every stable (inputs, outputs) pair of the vectors, in a fixed order."""
        if getattr(self, "_states", None) is not None:
            return self._states
        found = {}
        for inputs in self.vectors():
            starts = itertools.product((0, 1), repeat=len(self.outputs)) if self.stateful else [(0,) * len(self.outputs)]
            for start in starts:
                outputs = self.settle(inputs, dict(zip(self.outputs, start)))
                found.setdefault(Side(inputs, outputs), None)
        self._states = list(found)
        return self._states

    def rests(self):
        """The two states a THmm gate rests in, every input 0 and every input 1; none for other cells.

        A THmm gate has one stored output, which every input at 1 sets, every input at 0
        resets and any mixed vector holds. Past WHOLE_INPUTS inputs the vectors are those
        within two flips of the rails, as for the states.
        """
        stored = [pin for pin in self.outputs if pin in self.functions[pin].names()]
        if len(stored) != 1 or len(self.inputs) < 2:
            return []
        pin, expression = stored[0], self.functions[stored[0]]
        for vector in self.vectors():
            levels = dict(zip(self.inputs, vector))
            low, high = expression.value(levels | {pin: 0}), expression.value(levels | {pin: 1})
            wanted = 1 if all(vector) else 0 if not any(vector) else None
            if (low, high) != ((0, 1) if wanted is None else (wanted, wanted)):
                return []
        count, start = len(self.inputs), dict.fromkeys(self.outputs, 0)
        return [Side(vector, self.settle(vector, start)) for vector in ((0,) * count, (1,) * count)]

    def flip(self, side, pin):
        inputs = list(side.inputs)
        at = self.inputs.index(pin)
        inputs[at] = 1 - inputs[at]
        return Side(tuple(inputs), self.settle(tuple(inputs), dict(zip(self.outputs, side.outputs))))

    def sides(self, output, related, edge):
        """Starts from which an edge of `related` makes `output` go to `edge`."""
        at_out = self.outputs.index(output)
        found = []
        for side in self.states():
            after = self.flip(side, related)
            if side.outputs[at_out] == 1 - edge and after.outputs[at_out] == edge:
                found.append(side)
        return found

    def sense(self, output, related):
        """positive_unate, negative_unate or non_unate, from the sides of both edges."""
        at_in = self.inputs.index(related)
        senses = set()
        for edge in (0, 1):
            for side in self.sides(output, related, edge):
                senses.add("positive_unate" if side.inputs[at_in] != edge else "negative_unate")
        if not senses:
            return None
        return senses.pop() if len(senses) == 1 else "non_unate"

    def path(self, start, goal, avoid):
        """The shortest list of single input flips, none of `avoid`, from start to a side in goal.

        Each input that differs must flip once, so a direct route to the nearest goal is
        taken where it reaches that goal; a bounded search covers the rest.
        """
        at_avoid = self.inputs.index(avoid) if avoid in self.inputs else None
        ranked = sorted(goal, key=lambda side: sum(a != b for a, b in zip(side.inputs, start.inputs)))
        for target in ranked:
            differ = [pin for at, pin in enumerate(self.inputs) if start.inputs[at] != target.inputs[at]]
            if at_avoid is not None and self.inputs[at_avoid] in differ:
                continue
            side = start
            for pin in differ:
                side = self.flip(side, pin)
            if side == target:
                return differ
        goal = set(goal)
        frontier, seen = [(start, [])], {start}
        while frontier and len(seen) < SEARCH_STATES:
            following = []
            for side, moves in frontier:
                if side in goal:
                    return moves
                for pin in self.inputs:
                    if pin == avoid:
                        continue
                    after = self.flip(side, pin)
                    if after not in seen:
                        seen.add(after)
                        following.append((after, moves + [pin]))
            frontier = following
        return None

    def when(self, side, with_outputs):
        """A Liberty `when` condition for a side state."""
        names = self.inputs + (self.outputs if with_outputs else [])
        levels = side.inputs + (side.outputs if with_outputs else ())
        return "&".join(name if level else f"!{name}" for name, level in zip(names, levels))
