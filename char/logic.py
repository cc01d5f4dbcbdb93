import itertools
import re

OPERATOR = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01])\b|(?P<symbol>[!&|^+*()']))")


def function_tokens(text):
    position = 0
    found = []
    text = text.strip()
    while position < len(text):
        match = OPERATOR.match(text, position)
        if not match:
            raise ValueError(f"function {text!r}: cannot read {text[position:]!r}")
        found.append(match.group(match.lastgroup))
        position = match.end()
    return found


class FunctionParser:
    # liberty binds ! and ' first, then ^, then & (also * and a space), then | (also +)

    def __init__(self, text, inputs):
        self.text = text
        self.inputs = inputs
        self.items = function_tokens(text)
        self.position = 0

    def error(self, problem):
        return ValueError(f"function {self.text!r}: {problem}")

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self):
        item = self.peek()
        self.position += 1
        return item

    def parse(self):
        if not self.items:
            raise self.error("empty")
        tree = self.disjunction()
        if self.peek() is not None:
            raise self.error(f"unexpected {self.peek()!r}")
        return tree

    def disjunction(self):
        terms = [self.conjunction()]
        while self.peek() in ("|", "+"):
            self.take()
            terms.append(self.conjunction())
        return terms[0] if len(terms) == 1 else ("|", terms)

    def conjunction(self):
        terms = [self.exclusive()]
        while True:
            item = self.peek()
            if item in ("&", "*"):
                self.take()
            elif item is None or item in ("|", "+", ")", "^", "'"):
                break
            terms.append(self.exclusive())
        return terms[0] if len(terms) == 1 else ("&", terms)

    def exclusive(self):
        terms = [self.inversion()]
        while self.peek() == "^":
            self.take()
            terms.append(self.inversion())
        return terms[0] if len(terms) == 1 else ("^", terms)

    def inversion(self):
        if self.peek() == "!":
            self.take()
            tree = ("!", self.inversion())
        else:
            tree = self.operand()
        while self.peek() == "'":
            self.take()
            tree = ("!", tree)
        return tree

    def operand(self):
        item = self.take()
        if item == "(":
            tree = self.disjunction()
            if self.take() != ")":
                raise self.error("unbalanced parentheses")
            return tree
        if item in ("0", "1"):
            return ("constant", item)
        if item is None or not re.match(r"[A-Za-z_]", item):
            raise self.error(f"expected a pin name, found {item!r}")
        if self.inputs is not None and item not in self.inputs:
            raise self.error(f"{item} is not an input pin")
        return ("pin", item)


def tree(function, inputs=None):
    """Liberty function text to a tree of ("pin", name), ("constant", digit), ("!", tree)
    and (operator, [trees]); inputs, when given, are the only pin names allowed"""
    return FunctionParser(function, inputs).parse()


def evaluate(node, values):
    kind = node[0]
    if kind == "pin":
        return bool(values[node[1]])
    if kind == "constant":
        return node[1] == "1"
    if kind == "!":
        return not evaluate(node[1], values)
    results = [evaluate(term, values) for term in node[1]]
    if kind == "&":
        return all(results)
    if kind == "|":
        return any(results)
    return sum(results) % 2 == 1


def pins(node):
    if node[0] == "pin":
        return {node[1]}
    if node[0] == "constant":
        return set()
    if node[0] == "!":
        return pins(node[1])
    return set().union(*(pins(term) for term in node[1]))


def parse(function):
    """callable on a dict of pin values, and the pin names used"""
    parsed = tree(function)
    return (lambda values: evaluate(parsed, values)), sorted(pins(parsed))


def side_states(function, inputs, pin):
    """states of the other inputs under which pin switches the output, and the arc's sense"""
    evaluate, names = parse(function)
    unknown = set(names) - set(inputs)
    if unknown:
        raise ValueError(f"function {function!r} names {sorted(unknown)}, not inputs")
    others = [name for name in inputs if name != pin]
    states, senses = [], set()
    for values in itertools.product([0, 1], repeat=len(others)):
        state = dict(zip(others, values))
        low = evaluate({**state, pin: 0})
        high = evaluate({**state, pin: 1})
        if low != high:
            states.append(state)
            senses.add("positive_unate" if high else "negative_unate")
    if not states:
        raise ValueError(f"function {function!r} does not depend on {pin}")
    if len(senses) != 1:
        raise ValueError(f"function {function!r} is not unate in {pin}")
    return states, senses.pop()


def slowest(tables):
    """point by point greatest of tables measured under several side states"""
    if not tables:
        raise ValueError("no side state was measured")
    shape = [len(row) for row in tables[0]]
    for table in tables[1:]:
        if [len(row) for row in table] != shape:
            raise ValueError("side-state tables differ in shape")
    return [[max(table[row][column] for table in tables) for column in range(width)]
            for row, width in enumerate(shape)]
