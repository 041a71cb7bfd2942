"""Liberty function strings and the states that sensitise an arc."""

import itertools
import re

# A constant stands alone, so "01" or "1A" is an error and not an and of two terms.
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|([!&|^()'*+])|([01])(?![A-Za-z_0-9]))")


class LogicError(Exception):
    pass


def tokens(text):
    position, found = 0, []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read function {text!r} at {text[position:]!r}")
        found.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
    return found


class Function:
    """A parsed Liberty function: ! and ' invert, & or * is and, | or + is or, ^ is xor.

    Inversion binds first, then ^, then & (or a space), then |."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.tokens):
            raise LogicError(f"cannot read function {text!r}: unexpected {self.tokens[self.position]!r}")
        self.inputs = sorted({token for token in self.tokens if token[0].isalpha() or token[0] == "_"})

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise LogicError(f"cannot read function {self.text!r}: it ends too early")
        self.position += 1
        return token

    def either(self):
        node = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            node = ("or", node, self.both())
        return node

    def both(self):
        node = self.exclusive()
        while self.peek() in ("&", "*") or (self.peek() not in (None, "|", "+", "^", ")", "&", "*", "'")):
            if self.peek() in ("&", "*"):
                self.take()
            node = ("and", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.unary()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.unary())
        return node

    def unary(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.unary())
        node = self.atom()
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def atom(self):
        token = self.take()
        if token == "(":
            node = self.either()
            if self.take() != ")":
                raise LogicError(f"cannot read function {self.text!r}: unbalanced parentheses")
            return node
        if token in ("0", "1"):
            return ("const", token == "1")
        if token[0].isalpha() or token[0] == "_":
            return ("pin", token)
        raise LogicError(f"cannot read function {self.text!r}: unexpected {token!r}")

    def __call__(self, state):
        return self.evaluate(self.tree, state)

    def evaluate(self, node, state):
        kind = node[0]
        if kind == "pin":
            try:
                return bool(state[node[1]])
            except KeyError:
                raise LogicError(f"function {self.text!r} needs a value for {node[1]}") from None
        if kind == "const":
            return node[1]
        if kind == "not":
            return not self.evaluate(node[1], state)
        left, right = self.evaluate(node[1], state), self.evaluate(node[2], state)
        return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def states(names):
    for values in itertools.product((False, True), repeat=len(names)):
        yield dict(zip(names, values))


def sensitising(function, pin):
    """Side-input states in which a change on pin changes the output, with the arc's sense."""
    others = [name for name in function.inputs if name != pin]
    found, senses = [], set()
    for side in states(others):
        sense = sense_in(function, pin, side)
        if sense:
            found.append(side)
            senses.add(sense)
    if not found:
        return [], None
    sense = senses.pop() if len(senses) == 1 else "non_unate"
    return found, sense


def sense_in(function, pin, side):
    """The arc's sense in one side state, or None when pin does not move the output there."""
    low = function({**side, pin: False})
    high = function({**side, pin: True})
    if low == high:
        return None
    return "positive_unate" if high else "negative_unate"


def when(side):
    """A Liberty when string for a side state, for example 'A1&!B1'."""
    return "&".join(name if value else f"!{name}" for name, value in sorted(side.items()))
