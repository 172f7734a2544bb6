# Cell functions

import itertools
import re

from .errors import UdsliceError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()'*+])|(\S))")

# Liberty's spellings of the operators; two operands side by side are ANDed
SPELLINGS = {"*": "&", "+": "|"}


class Function:
    """A Liberty function such as "!(SEL & PRE)", parsed once and evaluated on a state of its inputs."""

    def __init__(self, text):
        self.text = text
        self._tokens = self._scan(text)
        self._position = 0
        self.tree = self._either()
        if self._position != len(self._tokens):
            raise UdsliceError(f"function {text!r}: unexpected {self._tokens[self._position]!r}")
        self.inputs = sorted(set(self._names(self.tree)))

    # Parse
    @staticmethod
    def _scan(text):
        tokens = []
        for name, operator, other in TOKEN.findall(text):
            if other:
                raise UdsliceError(f"function {text!r}: unknown character {other!r}")
            tokens.append(name or SPELLINGS.get(operator, operator))
        if not tokens:
            raise UdsliceError(f"function {text!r} is empty")
        return tokens

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise UdsliceError(f"function {self.text!r} ends too early")
        self._position += 1
        return token

    # Precedence from loosest: OR, AND, XOR, then NOT and the postfix complement
    def _either(self):
        node = self._both()
        while self._peek() == "|":
            self._take()
            node = ("|", node, self._both())
        return node

    def _both(self):
        node = self._exclusive()
        while self._peek() == "&" or self._starts_operand():
            if self._peek() == "&":
                self._take()
            node = ("&", node, self._exclusive())
        return node

    def _exclusive(self):
        node = self._unary()
        while self._peek() == "^":
            self._take()
            node = ("^", node, self._unary())
        return node

    def _starts_operand(self):
        token = self._peek()
        return token is not None and (token in ("!", "(") or re.fullmatch(r"[A-Za-z_]\w*", token) is not None)

    def _unary(self):
        token = self._take()
        if token == "!":
            node = ("!", self._unary())
        elif token == "(":
            node = self._either()
            if self._take() != ")":
                raise UdsliceError(f"function {self.text!r}: missing )")
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            node = ("pin", token)
        else:
            raise UdsliceError(f"function {self.text!r}: unexpected {token!r}")
        while self._peek() == "'":
            self._take()
            node = ("!", node)
        return node

    def _names(self, node):
        if node[0] == "pin":
            yield node[1]
        else:
            for child in node[1:]:
                yield from self._names(child)

    # Evaluate
    def __call__(self, state):
        return self._value(self.tree, state)

    def _value(self, node, state):
        kind = node[0]
        if kind == "pin":
            if node[1] not in state:
                raise UdsliceError(f"function {self.text!r}: no value for {node[1]}")
            return bool(state[node[1]])
        if kind == "!":
            return not self._value(node[1], state)
        left, right = self._value(node[1], state), self._value(node[2], state)
        return {"&": left and right, "|": left or right, "^": left != right}[kind]

    # Translate
    def verilog(self):
        return self._verilog(self.tree)

    def _verilog(self, node):
        kind = node[0]
        if kind == "pin":
            return node[1]
        if kind == "!":
            return f"~{self._verilog(node[1])}" if node[1][0] == "pin" else f"~({self._verilog(node[1])})"
        return f"({self._verilog(node[1])} {kind} {self._verilog(node[2])})"


def states(pins):
    """Every state of pins, as dicts, in binary order with the first pin most significant."""
    for values in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, values))


def condition(state):
    """A Liberty when string for a state, such as "!PRE&SEL"."""
    return "&".join(name if value else f"!{name}" for name, value in state.items())
