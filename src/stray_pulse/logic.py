# ------------------------------------------------------------------------------------------
# logic.py  Liberty functions and sensitising side states
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import itertools
import re
from typing import Callable

_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*|[01])|([!&|^()'])|(\S))")


class FunctionError(ValueError):
    pass


def parse_function(text: str) -> Callable[[dict[str, int]], int]:
    """Liberty function -> evaluator. Operators: ! and postfix ' (not), & or space (and),
    ^ (xor), | and + (or)."""
    # tokens
    toks = []
    for m in _TOK.finditer(text.replace("+", "|").replace("*", "&")):
        name, op, bad = m.groups()
        if bad:
            raise FunctionError(f"function '{text}': unexpected '{bad}'")
        toks.append(name or op)

    # recursive descent: or, xor, and, not, atom
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def p_or():
        f = p_xor()
        while peek() == "|":
            take()
            a, b = f, p_xor()
            f = (lambda a, b: lambda v: a(v) | b(v))(a, b)
        return f

    def p_xor():
        f = p_and()
        while peek() == "^":
            take()
            a, b = f, p_and()
            f = (lambda a, b: lambda v: a(v) ^ b(v))(a, b)
        return f

    def p_and():
        f = p_not()
        while peek() == "&" or (peek() not in (None, "|", "^", ")", "'")):
            if peek() == "&":
                take()
            a, b = f, p_not()
            f = (lambda a, b: lambda v: a(v) & b(v))(a, b)
        return f

    def p_not():
        if peek() == "!":
            take()
            a = p_not()
            return lambda v: 1 - a(v)
        f = p_atom()
        while peek() == "'":
            take()
            f = (lambda a: lambda v: 1 - a(v))(f)
        return f

    def p_atom():
        t = peek()
        if t is None:
            raise FunctionError(f"function '{text}' ends early")
        take()
        if t == "(":
            f = p_or()
            if peek() != ")":
                raise FunctionError(f"function '{text}': unbalanced parentheses")
            take()
            return f
        if t in ("1", "0"):
            return lambda v, c=int(t): c
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", t):
            raise FunctionError(f"function '{text}': unexpected '{t}'")
        def var(v, n=t):
            if n not in v:
                raise FunctionError(f"function '{text}' names {n}, which has no value")
            return int(v[n])
        return var

    f = p_or()
    if pos != len(toks):
        raise FunctionError(f"function '{text}': trailing '{' '.join(toks[pos:])}'")
    return f


def sensitising_states(function: str, inputs: list[str], pin: str) -> list[dict[str, int]]:
    """Every assignment of the other inputs under which the output follows `pin`."""
    f = parse_function(function)
    others = [i for i in inputs if i != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        v = dict(zip(others, bits))
        if f({**v, pin: 0}) != f({**v, pin: 1}):
            states.append(v)
    return states


def expected_sense(function: str, state: dict[str, int], pin: str) -> str:
    f = parse_function(function)
    return "positive_unate" if f({**state, pin: 1}) > f({**state, pin: 0}) else "negative_unate"


def state_name(state: dict[str, int]) -> str:
    """'A2=1,B1=0' style; empty for a one-input cell."""
    return ",".join(f"{k}={v}" for k, v in sorted(state.items()))


def when(state: dict[str, int]) -> str:
    """Liberty `when` condition of a side state."""
    return "&".join(("" if v else "!") + k for k, v in sorted(state.items()))
