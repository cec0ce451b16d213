"""The cell function and three-state condition minimised from hand truth tables."""

import itertools
import re
from types import SimpleNamespace

import pytest

from osric.cells.measure import boolean, function, three_state
from osric.spice.run import SpiceError

TOKEN = re.compile(r"\s*([A-Za-z_]\w*|[01!&|()])")
PYTHON = {"!": " not ", "&": " and ", "|": " or ", "(": "(", ")": ")", "0": " False ", "1": " True "}


def setup(cell, inputs):
    return SimpleNamespace(kit="sky130hd", corner="tt_025C_1v80", cell=cell, ports=SimpleNamespace(inputs=inputs))


def truth(inputs, rule):
    """{bits: level} over every input vector, bits in inputs order."""
    return {bits: rule(**dict(zip(inputs, bits))) for bits in itertools.product((0, 1), repeat=len(inputs))}


def compiled(expression, inputs):
    """A Liberty boolean of pins, !, &, |, parentheses, 0 and 1 as Python over v, the input bits."""
    assert expression.strip(), "empty expression"
    position, python = 0, []
    while position < len(expression.rstrip()):
        token = TOKEN.match(expression, position)
        assert token, f"{expression!r} cannot be read at {position}"
        word = token.group(1)
        if word in inputs:
            python.append(f" v[{inputs.index(word)}] ")
        else:
            assert word in PYTHON, f"{expression!r} names {word!r}, not a pin"
            python.append(PYTHON[word])
        position = token.end()
    return compile("".join(python).strip(), expression, "eval")


def products(expression):
    """Sum of products as lists of literals (A or !A)."""
    if expression in ("0", "1"):
        return []
    return [product.strip().strip("()").split("&") for product in expression.split("|")]


def covers(literals, inputs, bits):
    return all(bits[inputs.index(literal.lstrip("!"))] != literal.startswith("!") for literal in literals)


def check(expression, inputs, table):
    """The expression is true exactly where table gives 1 (floating vectors free), and every product
    is a prime implicant: it covers no 0, and each literal dropped makes it cover one."""
    code = compiled(expression, inputs)
    for bits, level in table.items():
        if level != "z":
            value = eval(code, {"__builtins__": {}}, {"v": [bool(bit) for bit in bits]})
            assert value == (level == 1), f"{expression} at {bits}, table {level}"
    zeros = [bits for bits, level in table.items() if level == 0]
    for literals in products(expression):
        for index in range(len(literals)):
            shorter = literals[:index] + literals[index + 1:]
            assert any(covers(shorter, inputs, bits) for bits in zeros), f"{literals} in {expression} is not prime"


def case_id(value):
    if callable(value):
        return value.__name__
    if isinstance(value, list):
        return "_".join(value)
    return "-".join(map(str, value)) if isinstance(value, tuple) else None


def size(expression):
    terms = products(expression)
    return len(terms), sum(len(literals) for literals in terms)


# hand cells, each with a unique minimum as (products, literals)

def a21o(A1, A2, B1):
    return int((A1 and A2) or B1)


def a21oi(A1, A2, B1):
    return 1 - a21o(A1, A2, B1)


def mux2(A0, A1, S):
    return A1 if S else A0


def ebufn(A, TE_B):
    return "z" if TE_B else A


def and2_ebufn(A, B, TE_B):
    return "z" if TE_B else int(A and B)


def einvp(A, TE):
    return 1 - A if TE else "z"


# most cells in two pin orders, so their primes sort differently
@pytest.mark.parametrize("rule, inputs, minimum", [
    (a21o, ["A1", "A2", "B1"], (2, 3)),
    (a21o, ["B1", "A1", "A2"], (2, 3)),
    (a21oi, ["A1", "A2", "B1"], (2, 4)),
    (a21oi, ["B1", "A2", "A1"], (2, 4)),
    (mux2, ["A0", "A1", "S"], (2, 4)),
    (mux2, ["S", "A1", "A0"], (2, 4)),
    (ebufn, ["A", "TE_B"], (1, 1)),
    (and2_ebufn, ["A", "B", "TE_B"], (1, 2)),
    (and2_ebufn, ["TE_B", "B", "A"], (1, 2)),
    (einvp, ["A", "TE"], (1, 1)),
], ids=case_id)
def test_function_of_a_hand_cell_is_right_and_minimal(rule, inputs, minimum):
    table = truth(inputs, rule)
    found = function(setup(f"hand_{rule.__name__}", inputs), table)
    check(found, inputs, table)
    assert size(found) == minimum, found


@pytest.mark.parametrize("rule, inputs, expected", [
    (ebufn, ["A", "TE_B"], "TE_B"),
    (and2_ebufn, ["A", "B", "TE_B"], "TE_B"),
    (einvp, ["A", "TE"], "!TE"),
], ids=case_id)
def test_three_state_is_the_floating_condition(rule, inputs, expected):
    table = truth(inputs, rule)
    assert three_state(setup(f"hand_{rule.__name__}", inputs), table) == expected


def test_driven_output_has_no_three_state():
    inputs = ["A1", "A2", "B1"]
    assert three_state(setup("hand_a21o", inputs), truth(inputs, a21o)) is None


def test_floating_vectors_widen_the_product():
    # A & B alone, where the floating half is held at 0, needs !TE_B as well
    inputs = ["A", "B", "TE_B"]
    assert boolean(inputs, {0b110}) == "A&B&!TE_B"
    assert boolean(inputs, {0b110}, {0b001, 0b011, 0b101, 0b111}) == "A&B"


def test_constant_outputs():
    inputs = ["A", "TE_B"]
    assert function(setup("hand_low", inputs), truth(inputs, lambda A, TE_B: 0)) == "0"
    assert function(setup("hand_high", inputs), truth(inputs, lambda A, TE_B: "z" if TE_B else 1)) == "1"


def test_output_floating_for_every_vector_is_refused():
    inputs = ["A", "B"]
    with pytest.raises(SpiceError, match="hand_open logic .*: output floats for every input vector"):
        function(setup("hand_open", inputs), truth(inputs, lambda A, B: "z"))


AND2_WITHOUT_11 = {(0, 0): 0, (0, 1): 0, (1, 0): 0}


@pytest.mark.parametrize("table", [AND2_WITHOUT_11, {**AND2_WITHOUT_11, (1, 1): "x"}], ids=["missing", "garbled"])
def test_incomplete_or_garbled_truth_table_is_refused(table):
    with pytest.raises(SpiceError, match="hand_and2"):
        function(setup("hand_and2", ["A", "B"]), table)


def test_every_three_input_function_with_floating_vectors():
    # each of the 3^8 tables of 0, 1 and z over three pins
    inputs = ["A", "B", "C"]
    vectors = list(itertools.product((0, 1), repeat=3))
    for levels in itertools.product((0, 1, "z"), repeat=len(vectors)):
        table = dict(zip(vectors, levels))
        if set(levels) == {"z"}:
            continue
        check(function(setup("hand_any", inputs), table), inputs, table)


def test_fewest_literals_among_covers_of_one_product():
    # 111 is the only 1, so B&C covers it alone; with 1xx floating so does A (sorted after B&C),
    # and with xx1 floating so does C (sorted before B&C)
    inputs = ["A", "B", "C"]
    assert boolean(inputs, {0b111}, {0b011, 0b100, 0b101, 0b110}) == "A"
    assert boolean(inputs, {0b111}, {0b001, 0b011, 0b101}) == "C"
