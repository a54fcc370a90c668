"""Liberty function strings: parsing, evaluation and the side states of an arc."""

import itertools
import re


class FunctionError(ValueError):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!'&*|+^()])|(\S))")


def tokens(text):
    found, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            break
        name, operator, other = match.groups()
        if other:
            raise FunctionError(f"'{text}': unexpected '{other}'")
        found.append(name or operator)
        position = match.end()
    return found


class Function:
    """A Boolean expression in Liberty's syntax (!, ', & or * or a space, |, +, ^, parentheses)."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        if not self.tokens:
            raise FunctionError(f"'{text}': empty function")
        self.position = 0
        self.tree = self.parse_or()
        if self.position != len(self.tokens):
            raise FunctionError(f"'{text}': unexpected '{self.tokens[self.position]}'")
        self.pins = sorted(set(self.names(self.tree)))

    # recursive descent, in Liberty's precedence: ^ and | below &, ! and ' above
    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise FunctionError(f"'{self.text}': ends too soon")
        self.position += 1
        return token

    def parse_or(self):
        node = self.parse_and()
        while self.peek() in ("|", "+", "^"):
            operator = "^" if self.take() == "^" else "|"
            node = (operator, node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_not()
        while self.peek() in ("&", "*") or (self.peek() not in (None, "|", "+", "^", ")", "'")):
            if self.peek() in ("&", "*"):
                self.take()
            node = ("&", node, self.parse_not())
        return node

    def parse_not(self):
        if self.peek() == "!":
            self.take()
            return ("!", self.parse_not())
        node = self.parse_atom()
        while self.peek() == "'":
            self.take()
            node = ("!", node)
        return node

    def parse_atom(self):
        token = self.take()
        if token == "(":
            node = self.parse_or()
            if self.take() != ")":
                raise FunctionError(f"'{self.text}': unbalanced parentheses")
            return node
        if token in ("0", "1"):
            return ("const", int(token))
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            raise FunctionError(f"'{self.text}': unexpected '{token}'")
        return ("pin", token)

    def names(self, node):
        if node[0] == "pin":
            yield node[1]
        elif node[0] != "const":
            for child in node[1:]:
                yield from self.names(child)

    def value(self, state, node=None):
        node = self.tree if node is None else node
        kind = node[0]
        if kind == "pin":
            if node[1] not in state:
                raise FunctionError(f"'{self.text}': no value for {node[1]}")
            return int(bool(state[node[1]]))
        if kind == "const":
            return node[1]
        if kind == "!":
            return 1 - self.value(state, node[1])
        left, right = self.value(state, node[1]), self.value(state, node[2])
        return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def states(pins):
    """Every assignment of 0 and 1 to pins, in counting order with the first pin most significant."""
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def condition(state):
    """A Liberty 'when' string for a full or partial state."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def side_states(function, pin, inputs, disabled=None):
    """The states of the other inputs in which the output follows pin, each with its sense:
    'positive' where the output goes with pin, 'negative' where against it.

    disabled, a Function, marks states in which a three-state output is off."""
    others = [name for name in inputs if name != pin]
    found = []
    for side in states(others):
        low, high = dict(side, **{pin: 0}), dict(side, **{pin: 1})
        if disabled is not None and (disabled.value(low) or disabled.value(high)):
            continue
        before, after = function.value(low), function.value(high)
        if before != after:
            found.append((side, "positive" if after else "negative"))
    return found


def timing_sense(senses):
    senses = set(senses)
    if not senses:
        raise FunctionError("no side state makes the output follow this pin")
    if senses == {"positive"}:
        return "positive_unate"
    if senses == {"negative"}:
        return "negative_unate"
    return "non_unate"
