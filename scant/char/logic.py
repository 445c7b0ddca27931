"""Liberty functions."""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


class FunctionError(Exception):
    """A function that can't be read."""


def parse(text):
    """The function as a tree of ('or' | 'and' | 'xor', a, b), ('not', a), ('pin', name) and ('const', 0 | 1)."""
    tokens = []
    for name, constant, other in TOKEN.findall(text.strip()):
        if other and other not in "!&|^()*+":
            raise FunctionError(f"'{text}': unknown symbol '{other}'")
        tokens.append(("pin", name) if name else ("const", int(constant)) if constant else ("op", other))
    if not tokens:
        raise FunctionError("an empty function")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ("end", None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def binary(operators, kind, below):
        left = below()
        while peek()[0] == "op" and peek()[1] in operators:
            take()
            left = (kind, left, below())
        return left

    def unary():
        kind, value = take() if position < len(tokens) else ("end", None)
        if kind == "op" and value == "!":
            return ("not", unary())
        if kind == "op" and value == "(":
            inner = either()
            if peek() != ("op", ")"):
                raise FunctionError(f"'{text}': a '(' is not closed")
            take()
            return inner
        if kind in ("pin", "const"):
            return (kind, value)
        raise FunctionError(f"'{text}': expected a pin, a constant, '!' or '(' but found {value or 'the end'}")

    def exclusive():
        return binary("^", "xor", unary)

    def both():
        return binary("&*", "and", exclusive)

    def either():
        return binary("|+", "or", both)

    tree = either()
    if position != len(tokens):
        raise FunctionError(f"'{text}': unexpected '{tokens[position][1]}'")
    return tree


def pins(tree):
    """The pins a function reads, in order of first use."""
    kind = tree[0]
    if kind == "pin":
        return [tree[1]]
    if kind == "const":
        return []
    found = []
    for branch in tree[1:]:
        found += [name for name in pins(branch) if name not in found]
    return found


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"no value for pin {tree[1]}")
        return int(bool(values[tree[1]]))
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


def verilog(tree):
    """The function as a Verilog expression."""
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{verilog(tree[1])}"
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({verilog(tree[1])} {symbol} {verilog(tree[2])})"


def sense(tree, pin, inputs):
    """positive_unate, negative_unate or non_unate of pin in the function, with the side states that pass its edges."""
    others = [name for name in inputs if name != pin]
    up = down = False
    passing = []
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        low, high = evaluate(tree, {**side, pin: 0}), evaluate(tree, {**side, pin: 1})
        if low != high:
            up, down = up or high > low, down or high < low
            passing.append(side)
    if not passing:
        return None, []
    return ("non_unate" if up and down else "positive_unate" if up else "negative_unate"), passing


def when(values):
    """A Liberty 'when' condition for a state of inputs."""
    return "&".join(name if level else f"!{name}" for name, level in values.items())
