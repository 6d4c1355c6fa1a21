"""Cell functions in Liberty syntax and the side states that sensitize a pin."""

import itertools
import re
from typing import NamedTuple

from . import DriftError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|([!'&*|+^()]))")
BINARY = {"&": "and", "*": "and", "|": "or", "+": "or", "^": "xor"}


class Expression:
    """A parsed Liberty function; call it with a dict of input levels to get 0 or 1."""

    def __init__(self, text, tree):
        self.text = text
        self.tree = tree
        self.names = sorted(_names(tree))

    def __call__(self, values):
        return evaluate(self, values)

    def __repr__(self):
        return f"Expression({self.text!r})"


def _names(tree):
    if tree[0] == "var":
        return {tree[1]}
    return set().union(*(_names(branch) for branch in tree[1:] if isinstance(branch, tuple)))


class _Parser:
    """Recursive descent with Liberty's precedence: inversion, then XOR, then AND, then OR."""

    def __init__(self, text):
        self.text = text
        self.tokens = []
        position = 0
        while text[position:].strip():
            match = TOKEN.match(text, position)
            if not match:
                start = len(text) - len(text[position:].lstrip())
                self.fail(f"unexpected {text[start]!r}", start)
            name, constant, operator = match.groups()
            self.tokens.append((match.start(match.lastindex), name, constant, operator))
            position = match.end()
        self.index = 0

    def fail(self, problem, position=None):
        where = f" at column {position + 1}" if position is not None else " at the end"
        raise DriftError(f"function {self.text!r}: {problem}{where}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take_operator(self, *operators):
        token = self.peek()
        if token and token[3] in operators:
            self.index += 1
            return token[3]
        return None

    def parse(self):
        if not self.tokens:
            self.fail("empty function")
        tree = self.union()
        if self.peek():
            self.fail(f"unexpected {self.describe(self.peek())}", self.peek()[0])
        return tree

    def describe(self, token):
        return repr(token[1] or token[2] or token[3])

    def binary(self, operators, operand):
        tree = operand()
        while operator := self.take_operator(*operators):
            tree = (BINARY[operator], tree, operand())
        return tree

    def union(self):
        return self.binary("|+", self.product)

    def product(self):
        return self.binary("&*", self.exclusive)

    def exclusive(self):
        return self.binary("^", self.unary)

    def unary(self):
        if self.take_operator("!"):
            return ("not", self.unary())
        tree = self.primary()
        while self.take_operator("'"):
            tree = ("not", tree)
        return tree

    def primary(self):
        token = self.peek()
        if token is None:
            self.fail("operand missing")
        position, name, constant, operator = token
        self.index += 1
        if name:
            return ("var", name)
        if constant:
            return ("const", int(constant))
        if operator == "(":
            tree = self.union()
            if not self.take_operator(")"):
                self.fail("missing ')'", self.peek()[0] if self.peek() else None)
            return tree
        self.fail(f"unexpected {operator!r}", position)


def parse_function(text):
    """Parse a Liberty function string such as "!((A1&A2)|(B1&B2)|C1)" into an Expression."""
    if isinstance(text, Expression):
        return text
    if not isinstance(text, str):
        raise DriftError(f"function {text!r} is not text")
    return Expression(text, _Parser(text).parse())


def _value(tree, values, text):
    kind = tree[0]
    if kind == "var":
        if tree[1] not in values:
            raise DriftError(f"function {text!r}: no value for {tree[1]}")
        level = values[tree[1]]
        if level not in (0, 1):
            raise DriftError(f"function {text!r}: {tree[1]} = {level!r}, expected 0 or 1")
        return int(level)
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - _value(tree[1], values, text)
    left, right = _value(tree[1], values, text), _value(tree[2], values, text)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def evaluate(function, values):
    """Level (0 or 1) of `function`, text or parsed, for the input levels in `values`."""
    expression = parse_function(function)
    return _value(expression.tree, values, expression.text)


def sensitizing_states(function, inputs, pin, three_state=None, cell=None):
    """Every assignment of the inputs other than `pin` for which the output follows `pin`.

    States come in binary counting order over the other inputs, taken in the order of
    `inputs`. With `three_state` (the Liberty three_state condition) an output in high
    impedance counts as a third value, so a state that turns the driver off does not
    sensitize the data pin, and the enable pin is sensitized in every data state.
    """
    label = cell or "function"
    try:
        expression = parse_function(function)
        disable = parse_function(three_state) if three_state is not None else None
    except DriftError as error:
        raise DriftError(f"{label}: {error}") from None
    inputs = list(inputs)
    if len(set(inputs)) != len(inputs):
        raise DriftError(f"{label}: repeated input in {inputs}")
    if pin not in inputs:
        raise DriftError(f"{label}: pin {pin} is not among the inputs {inputs}")
    for parsed in filter(None, (expression, disable)):
        unknown = [name for name in parsed.names if name not in inputs]
        if unknown:
            raise DriftError(f"{label}: {parsed.text!r} uses {', '.join(unknown)}, not an input")

    def output(values):
        if disable is not None and evaluate(disable, values):
            return "Z"
        return evaluate(expression, values)

    others = [name for name in inputs if name != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        if output(state | {pin: 0}) != output(state | {pin: 1}):
            states.append(state)
    if not states:
        raise DriftError(f"{label}: no side state sensitizes pin {pin} of {expression.text!r}")
    return states


class CellFunction(NamedTuple):
    inputs: list
    output: str
    function: str


class Flop(NamedTuple):
    clock: str
    pin: str


FUNCTIONS = {
    "sky130_fd_sc_hd__nand3_1": CellFunction(["A", "B", "C"], "Y", "!(A&B&C)"),
    "sky130_fd_sc_hd__clkinv_8": CellFunction(["A"], "Y", "!A"),
    "sky130_fd_sc_hd__a221oi_1": CellFunction(["A1", "A2", "B1", "B2", "C1"], "Y",
                                              "!((A1&A2)|(B1&B2)|C1)"),
    "sky130_fd_sc_hd__mux2i_2": CellFunction(["A0", "A1", "S"], "Y", "!((A0&!S)|(A1&S))"),
    "sky130_fd_sc_hd__ebufn_4": CellFunction(["A", "TE_B"], "Z", "A"),
    # Next state of the flop; Q takes it on the rising edge of CLK
    "sky130_fd_sc_hd__sdfxtp_1": CellFunction(["CLK", "D", "SCD", "SCE"], "IQ",
                                              "(D&!SCE)|(SCD&SCE)"),
}

# Liberty three_state condition of each three-state output
THREE_STATE = {"sky130_fd_sc_hd__ebufn_4": "TE_B"}

SEQUENTIAL = {"sky130_fd_sc_hd__sdfxtp_1": Flop(clock="CLK", pin="Q")}


def stored_bit(cell, pin, quiet, state):
    """The bit a flop holds while `pin` rests at `quiet` in side state `state`: the one its
    last clock edge would have taken with those inputs. None for a cell without a latch."""
    if cell not in SEQUENTIAL:
        return None
    return int(evaluate(parse_function(FUNCTIONS[cell].function), dict(state) | {pin: quiet}))


def enable_level(cell, pin, state):
    """The level of a three-state cell's enable pin that turns the driver on in `state`."""
    condition = parse_function(THREE_STATE[cell])
    levels = [level for level in (0, 1) if not evaluate(condition, state | {pin: level})]
    if len(levels) != 1:
        raise DriftError(f"{cell}: pin {pin} does not switch the driver in state {state}")
    return levels[0]


def measured_pins(cell):
    """Input pins, then three-state outputs, whose capacitance is measured."""
    if cell not in FUNCTIONS:
        raise DriftError(f"{cell}: no function known for the cell")
    inputs, output, _ = FUNCTIONS[cell]
    return list(inputs) + ([output] if cell in THREE_STATE else [])


def pin_states(cell, pin):
    """Side states in which a pin's capacitance is measured.

    Combinational pins take every sensitizing state. A flop's data pins take the
    sensitizing states of its next-state function with the clock low, so that the master
    latch is open, and its clock takes one state for each stored value. A three-state
    cell's data pin and output are measured with the driver off, and its enable pin in
    every data state.
    """
    if cell not in FUNCTIONS:
        raise DriftError(f"{cell}: no function known for the cell")
    inputs, output, function = FUNCTIONS[cell]
    try:
        expression = parse_function(function)
        condition = parse_function(THREE_STATE[cell]) if cell in THREE_STATE else None
    except DriftError as error:
        raise DriftError(f"{cell}: {error}") from None

    if cell in SEQUENTIAL:
        clock = SEQUENTIAL[cell].clock
        data = [name for name in inputs if name != clock]
        if pin == clock:
            states = []
            for stored in (0, 1):
                for levels in itertools.product((0, 1), repeat=len(data)):
                    state = dict(zip(data, levels))
                    if evaluate(expression, state) == stored:
                        states.append(state)
                        break
                else:
                    raise DriftError(f"{cell}: no data state stores {stored}")
            return states
        return [state | {clock: 0} for state in sensitizing_states(function, data, pin, cell=cell)]

    if condition is not None:
        if pin == output or pin not in condition.names:
            others = [name for name in inputs if name != pin]
            states = []
            for levels in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, levels))
                if all(evaluate(condition, state | {pin: level}) for level in (0, 1)):
                    states.append(state)
            if not states:
                raise DriftError(f"{cell}: no state turns the driver off while {pin} moves")
            return states
        return sensitizing_states(function, inputs, pin, three_state=THREE_STATE[cell], cell=cell)

    return sensitizing_states(function, inputs, pin, cell=cell)
