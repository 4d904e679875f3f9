"""A cell's function as a Verilog expression, evaluated per input state and written for Liberty."""

import itertools
import re

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>1'b[01])|(?P<op>[~!&^|()]))")

# binary operators by binding, loosest first, as in Verilog
LEVELS = ("|", "^", "&")


class FunctionError(ValueError):
    pass


class Function:
    def __init__(self, text, inputs):
        self.text = text
        self.inputs = tuple(inputs)
        self.tokens = self._scan(text)
        self.position = 0
        self.tree = self._binary(0)
        if self.position != len(self.tokens):
            raise FunctionError(f"'{text}': unexpected '{self.tokens[self.position]}'")
        unknown = sorted(self._names(self.tree) - set(self.inputs))
        if unknown:
            raise FunctionError(f"'{text}': {unknown[0]} is not an input of the cell")

    def _scan(self, text):
        tokens, position = [], 0
        while position < len(text.rstrip()):
            match = TOKEN.match(text, position)
            if not match or match.end() == position:
                raise FunctionError(f"'{text}': cannot read from '{text[position:].strip()}'")
            tokens.append(match.group(match.lastgroup))
            position = match.end()
        if not tokens:
            raise FunctionError("the function is empty")
        return tokens

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise FunctionError(f"'{self.text}': ends too early")
        self.position += 1
        return token

    def _binary(self, level):
        if level == len(LEVELS):
            return self._unary()
        left = self._binary(level + 1)
        while self._peek() == LEVELS[level]:
            self._take()
            left = (LEVELS[level], left, self._binary(level + 1))
        return left

    def _unary(self):
        token = self._take()
        if token in ("~", "!"):
            return ("!", self._unary())
        if token == "(":
            inner = self._binary(0)
            if self._take() != ")":
                raise FunctionError(f"'{self.text}': unbalanced parentheses")
            return inner
        if token.startswith("1'b"):
            return int(token[-1])
        if token in "&^|)":
            raise FunctionError(f"'{self.text}': unexpected '{token}'")
        return token

    def _names(self, node):
        if isinstance(node, str):
            return {node}
        if isinstance(node, int):
            return set()
        return set().union(*(self._names(part) for part in node[1:]))

    def value(self, state):
        """The output for a dict of input levels (0 or 1)."""
        def walk(node):
            if isinstance(node, int):
                return node
            if isinstance(node, str):
                return state[node]
            if node[0] == "!":
                return 1 - walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            return {"&": left & right, "|": left | right, "^": left ^ right}[node[0]]
        return walk(self.tree)

    def liberty(self):
        def walk(node, top=False):
            if isinstance(node, int):
                return str(node)
            if isinstance(node, str):
                return node
            if node[0] == "!":
                return "!" + walk(node[1])
            text = f"{walk(node[1])}{node[0]}{walk(node[2])}"
            return text if top else f"({text})"
        return walk(self.tree, top=True)

    def states(self):
        """Every input state, as dicts, with the first input as the most significant bit."""
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, levels))


def condition(states, pins):
    """Liberty 'when' text that holds in exactly the given states of the named pins."""
    terms = []
    for state in states:
        terms.append("&".join(pin if state[pin] else f"!{pin}" for pin in pins))
    if len(terms) == 1:
        return terms[0]
    return " | ".join(f"({term})" if "&" in term else term for term in terms)
