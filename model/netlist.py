"""Element values read from SPICE text: parameters, subcircuits and instance cards."""

import ast
import operator
import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
TOKEN = re.compile(r"(?<![A-Za-z_\d.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?([a-z]*)", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with its scale suffix (1.5p, 18.34n, 433.92meg)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    value = float(match.group(1))
    return value * SCALE[match.group(2).lower()] if match.group(2) else value


def evaluate(expression, parameters):
    """Value of a SPICE expression ({...} or a bare number) over the parameters given."""
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    text = TOKEN.sub(lambda match: repr(number(match.group(1) + (match.group(2) or ""))), text)
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise NetlistError(f"cannot read the expression '{expression}'") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in parameters:
                raise NetlistError(f"'{node.id}' in '{expression}' is not a parameter")
            return parameters[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise NetlistError(f"'{expression}' holds something other than arithmetic")

    return walk(tree)


def cards(text):
    """Lines of a SPICE file with continuations joined and comments dropped, lower case."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line opens the file")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return [card.lower() for card in joined]


def split_parameters(words):
    """(positional words, {key: value text}) of an instance card."""
    positional, keyed = [], {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            keyed[key] = value
        else:
            positional.append(word)
    return positional, keyed


def parameters(text, known=None):
    """Every .param of a file, evaluated in order over the parameters already known."""
    found = dict(known or {})
    for card in cards(text):
        if card.startswith(".param"):
            for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", card[len(".param"):]):
                found[key] = evaluate(value, found)
    return found


def subcircuit(text, name):
    """(ports, [instance card words]) of one .subckt."""
    inside, ports, body = False, None, []
    for card in cards(text):
        words = card.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            inside, ports = True, [word for word in words[2:] if "=" not in word]
        elif inside and words[0] == ".ends":
            return ports, body
        elif inside:
            body.append(words)
    raise NetlistError(f"no complete .subckt {name}")


def passives(text, name, values=None):
    """(ports, cards) of a subcircuit's R, L, C and K cards, each card (name, a, b, value).

    A K card keeps its two inductors' names in place of the nodes and its coupling as the value,
    as the deck writes it. values are the parameters in scope, by default the file's own.
    """
    values = parameters(text) if values is None else values
    ports, body = subcircuit(text, name)
    found = []
    for words in body:
        kind = words[0][0]
        if kind not in "rlck":
            raise NetlistError(f"{name} holds '{words[0]}', which is not a resistor, inductor, capacitor or coupling")
        if len(words) < 4:
            raise NetlistError(f"'{' '.join(words)}' has no value")
        if kind == "k" and len(words) != 4:
            raise NetlistError(f"'{' '.join(words)}' is not a coupling of two inductors")
        found.append((words[0], words[1], words[2], evaluate(words[3], values)))

    # couplings
    inductors = {card[0] for card in found if card[0][0] == "l"}
    for card, first, second, coupling in (card for card in found if card[0][0] == "k"):
        for inductor in (first, second):
            if inductor not in inductors:
                raise NetlistError(f"{card} couples '{inductor}', which is no inductor of {name}")
        if first == second:
            raise NetlistError(f"{card} couples {first} with itself")
        if not -1 < coupling < 1:
            raise NetlistError(f"{card} has a coupling of {coupling:g}, outside -1 to 1")
    return ports, found
