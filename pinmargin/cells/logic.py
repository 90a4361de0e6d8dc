# Liberty boolean expressions

import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(\S))")
AND = ("*", "&")
OR = ("+", "|")


class LogicError(ValueError):
    pass


def _tokens(expression: str) -> list[str]:
    found = []
    position = 0
    text = expression.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LogicError(f"cannot read {expression!r} at {text[position:]!r}")
        name, constant, mark = match.groups()
        if mark is not None and mark not in "!'()^" + "".join(AND + OR):
            raise LogicError(f"{expression!r} holds {mark!r}, which is not a Liberty operator")
        found.append(name or constant or mark)
        position = match.end()
    if not found:
        raise LogicError("empty expression")
    return found


class _Parser:
    """Precedence, lowest first: OR, XOR, AND (also by juxtaposition), NOT, postfix complement."""

    def __init__(self, expression: str, levels: dict):
        self.expression = expression
        self.tokens = _tokens(expression)
        self.position = 0
        self.levels = levels

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self) -> int:
        value = self.disjunction()
        if self.peek() is not None:
            raise LogicError(f"{self.expression!r}: unexpected {self.peek()!r}")
        return value

    def disjunction(self) -> int:
        value = self.exclusive()
        while self.peek() in OR:
            self.take()
            value = self.exclusive() | value
        return value

    def exclusive(self) -> int:
        value = self.conjunction()
        while self.peek() == "^":
            self.take()
            value ^= self.conjunction()
        return value

    def conjunction(self) -> int:
        value = self.complement()
        while True:
            token = self.peek()
            if token in AND:
                self.take()
            elif token is None or token in OR or token in ("^", ")"):
                return value
            value &= self.complement()

    def complement(self) -> int:
        if self.peek() == "!":
            self.take()
            return 1 - self.complement()
        value = self.atom()
        while self.peek() == "'":
            self.take()
            value = 1 - value
        return value

    def atom(self) -> int:
        token = self.take()
        if token is None:
            raise LogicError(f"{self.expression!r} ends early")
        if token == "(":
            value = self.disjunction()
            if self.take() != ")":
                raise LogicError(f"{self.expression!r}: unbalanced parentheses")
            return value
        if token in ("0", "1"):
            return int(token)
        if token[0].isalpha() or token[0] == "_":
            if token not in self.levels:
                raise LogicError(f"{self.expression!r} names {token}, which has no level here")
            return int(self.levels[token])
        raise LogicError(f"{self.expression!r}: unexpected {token!r}")


def evaluate(expression: str, levels: dict) -> int:
    """The value, 0 or 1, of a Liberty expression at the given pin and variable levels."""
    return _Parser(expression, levels).parse()


def names(expression: str) -> set[str]:
    """The pin and variable names of an expression."""
    return {token for token in _tokens(expression) if token[0].isalpha() or token[0] == "_"}
