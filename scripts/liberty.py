"""Liberty reader shared by the view generators and the comparison with the kit."""

import math
import re
from decimal import Decimal
from pathlib import Path

SLEW_VARIABLES = {"input_net_transition", "input_transition_time"}
LOAD_VARIABLES = {"total_output_net_capacitance"}

# A backslash before a line end continues the line, so it counts as white space
TOKEN = re.compile(
    r"""
    (?P<space>[ \t\r\f]+|\\[ \t]*\r?\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<line_comment>//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\\r?\n|\\.)*")
  | (?P<punctuation>[(){}:;,])
  | (?P<word>(?:[A-Za-z0-9_.+\-!&|^*'$@<>=~#%?]|\[[^\]\s"]*\])+)
  | (?P<bad>.)
    """,
    re.S | re.X,
)


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, args, path, line):
        self.kind = kind
        self.args = args
        self.path = path
        self.line = line
        self.simple = {}
        self.complex = {}
        self.children = []

    def where(self, line=None):
        return f"{self.path}:{self.line if line is None else line}"

    def title(self):
        return f"{self.kind} ({', '.join(self.args)})"

    def fail(self, message, line=None):
        raise LibertyError(f"{self.where(line)}: {self.title()}: {message}")

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def get(self, name, default=None):
        entry = self.simple.get(name)
        return default if entry is None else entry[0]

    def value(self, name):
        if name not in self.simple:
            self.fail(f"no {name}")
        return self.simple[name][0]

    def number(self, name):
        text = self.value(name)
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            self.fail(f"{name} is not a number: {text}", self.simple[name][1])
        return value

    def lists(self, name):
        return [args for args, _ in self.complex.get(name, [])]

    def groups(self, kind):
        return [child for child in self.children if child.kind == kind]

    def group(self, kind, name):
        found = [child for child in self.groups(kind) if child.name == name]
        if not found:
            self.fail(f"no {kind} ({name})")
        if len(found) > 1:
            self.fail(f"{kind} ({name}) is given {len(found)} times")
        return found[0]


def unquote(text):
    if text.startswith('"'):
        return re.sub(r"\\\r?\n", "", text[1:-1])
    return text


def tokens(text, path):
    line = 1
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        token = match.group()
        if kind == "bad":
            raise LibertyError(f"{path}:{line}: unexpected character {token!r}")
        if kind in ("word", "string", "punctuation"):
            yield kind, token, line
        line += token.count("\n")
    yield "end", "", line


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.stream = tokens(text, path)
        self.advance()

    def advance(self):
        self.kind, self.token, self.line = next(self.stream)

    def fail(self, message):
        shown = self.token or "end of file"
        raise LibertyError(f"{self.path}:{self.line}: {message}, found {shown!r}")

    def expect(self, token):
        if self.token != token or self.kind != "punctuation":
            self.fail(f"expected {token!r}")
        self.advance()

    def value(self):
        if self.kind not in ("word", "string"):
            self.fail("expected a value")
        text = unquote(self.token)
        self.advance()
        return text

    def arguments(self):
        self.expect("(")
        values = []
        if self.token != ")":
            values.append(self.value())
            while self.token == ",":
                self.advance()
                values.append(self.value())
        self.expect(")")
        return values

    def statement(self, parent):
        if self.kind != "word":
            self.fail("expected an attribute or group name")
        name, line = self.token, self.line
        self.advance()

        if self.token == ":":
            self.advance()
            value = self.value()
            self.expect(";")
            if name in parent.simple:
                parent.fail(f"{name} is given twice", line)
            parent.simple[name] = (value, line)
            return

        arguments = self.arguments()
        if self.token == "{":
            self.advance()
            group = Group(name, arguments, self.path, line)
            while self.token != "}":
                if self.kind == "end":
                    raise LibertyError(f"{group.where()}: {group.title()} is never closed")
                self.statement(group)
            self.advance()
            parent.children.append(group)
            return

        # Many libraries leave the semicolon off a complex attribute
        if self.token == ";":
            self.advance()
        parent.complex.setdefault(name, []).append((arguments, line))

    def library(self):
        top = Group("file", [], self.path, 1)
        self.statement(top)
        if self.kind != "end":
            self.fail("expected the end of the file after the library")
        if top.simple or top.complex or top.children[0].kind != "library":
            raise LibertyError(f"{self.path}:1: the file does not hold one library group")
        return top.children[0]


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error.strerror}") from None
    return Parser(text, path).library()


def voltage_map(library):
    """{supply: volts} from the library's voltage_map."""
    voltages = {}
    for arguments in library.lists("voltage_map"):
        if len(arguments) != 2:
            library.fail(f"voltage_map {arguments} is not a name and a voltage")
        try:
            voltages[arguments[0]] = float(arguments[1])
        except ValueError:
            library.fail(f"voltage_map {arguments[0]} is not a number: {arguments[1]}")
    return voltages


def numbers(group, texts, line):
    values = []
    for text in texts:
        for item in text.split(","):
            item = item.strip()
            try:
                value = float(item)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                group.fail(f"{item!r} is not a number", line)
            values.append((item, value))
    return values


class Table:
    """One lookup table, with its indices resolved against the library's template."""

    def __init__(self, library, group):
        self.group = group
        self.template = group.name
        if self.template == "scalar":
            self.axes = []
        else:
            template = find_template(library, group)
            self.axes = []
            for position in (1, 2, 3):
                variable = template.get(f"variable_{position}")
                if variable is None:
                    break
                own = group.complex.get(f"index_{position}") or template.complex.get(
                    f"index_{position}"
                )
                if not own:
                    group.fail(f"no index_{position}, nor in template {self.template}")
                arguments, line = own[-1]
                indices = [value for _, value in numbers(group, arguments, line)]
                self.axes.append((variable, indices))

        if "values" not in group.complex:
            group.fail("no values")
        arguments, line = group.complex["values"][0]
        size = math.prod(len(indices) for _, indices in self.axes)
        self.entries = numbers(group, arguments, line)
        if len(self.entries) != size:
            group.fail(f"{len(self.entries)} values for a table of {size}", line)

    def where(self):
        return self.group.where()

    def position(self, point):
        unknown = set(point) - {"slew", "load"}
        if unknown:
            raise ValueError(f"unknown table variables {sorted(unknown)}")
        offset, stride = 0, 1
        for variable, indices in reversed(self.axes):
            if variable in SLEW_VARIABLES:
                role = "slew"
            elif variable in LOAD_VARIABLES:
                role = "load"
            else:
                self.group.fail(f"variable {variable} is neither a slew nor a load")
            if role not in point:
                self.group.fail(f"a point on this table needs a {role}")
            place = index_of(indices, point[role])
            if place is None:
                self.group.fail(f"{role} {point[role]} is not one of the indices {indices}")
            offset += place * stride
            stride *= len(indices)
        return offset

    def text_at(self, **point):
        return self.entries[self.position(point)][0]

    def at(self, **point):
        return self.entries[self.position(point)][1]

    def decimal_at(self, **point):
        return Decimal(self.text_at(**point))

    def column(self, role):
        for position, (variable, indices) in enumerate(self.axes):
            if variable in (SLEW_VARIABLES if role == "slew" else LOAD_VARIABLES):
                return position, indices
        self.group.fail(f"no {role} index")

    def interpolate(self, slew, load):
        """Bilinear value inside the table's range, exact on a grid point."""
        if len(self.axes) != 2:
            self.group.fail("interpolation needs a table of slew and load")
        point = {"slew": slew, "load": load}
        corners = []
        for role in ("slew", "load"):
            _, indices = self.column(role)
            target = point[role]
            place = index_of(indices, target)
            if place is not None:
                corners.append((role, indices[place], indices[place], 0.0))
                continue
            below = [value for value in indices if value < target]
            above = [value for value in indices if value > target]
            if not below or not above:
                self.group.fail(f"{role} {target} is outside the indices {indices}")
            low, high = max(below), min(above)
            corners.append((role, low, high, (target - low) / (high - low)))

        (_, slew_low, slew_high, slew_share), (_, load_low, load_high, load_share) = corners
        total = 0.0
        for slew_value, slew_weight in ((slew_low, 1 - slew_share), (slew_high, slew_share)):
            for load_value, load_weight in ((load_low, 1 - load_share), (load_high, load_share)):
                weight = slew_weight * load_weight
                if weight:
                    total += weight * self.at(slew=slew_value, load=load_value)
        return total


def index_of(indices, value):
    for place, index in enumerate(indices):
        if math.isclose(index, value, rel_tol=1e-9, abs_tol=1e-15):
            return place
    return None


def find_template(library, group):
    for kind in ("lu_table_template", "power_lut_template"):
        for template in library.groups(kind):
            if template.name == group.name:
                return template
    group.fail(f"template {group.name} is not defined in the library")


def cell(library, name):
    found = [group for group in library.groups("cell") if group.name == name]
    if not found:
        raise LibertyError(f"{library.path}: library {library.name} has no cell {name}")
    if len(found) > 1:
        library.fail(f"cell {name} is given {len(found)} times")
    return found[0]


def pin(cell_group, name):
    found = [group for group in cell_group.groups("pin") if name in group.args]
    if not found:
        raise LibertyError(f"{cell_group.where()}: cell {cell_group.name} has no pin {name}")
    return found[0]


def arcs(pin_group):
    """(related pin, timing group) for every timing group of an output pin."""
    found = []
    for timing in pin_group.groups("timing"):
        for related in timing.value("related_pin").split():
            found.append((related, timing))
    return found


def arc(cell_group, output, related):
    found = [timing for name, timing in arcs(pin(cell_group, output)) if name == related]
    if not found:
        cell_group.fail(f"no timing arc from {related} to {output}")
    if len(found) > 1:
        cell_group.fail(f"{len(found)} timing groups from {related} to {output}")
    return found[0]


def table(library, group, kind):
    found = group.groups(kind)
    if not found:
        group.fail(f"no {kind} table")
    if len(found) > 1:
        group.fail(f"{len(found)} {kind} tables")
    return Table(library, found[0])


def power_groups(cell_group, output, related):
    """internal_power groups of one arc, one for each supply they are split by."""
    found = [
        group
        for group in pin(cell_group, output).groups("internal_power")
        if related in group.get("related_pin", "").split()
    ]
    if not found:
        cell_group.fail(f"no internal_power from {related} to {output}")

    # Groups split by supply (related_pg_pin) add up, groups split by state do not
    for group in found:
        if "when" in group.simple:
            group.fail("state-dependent internal power is not handled")
    supplies = [group.get("related_pg_pin", "") for group in found]
    if len(set(supplies)) != len(supplies):
        found[-1].fail(f"internal_power from {related} is given twice for one supply")
    return found


def internal_energy(library, cell_group, output, related, **point):
    """Rise plus fall internal energy of one arc in the library's energy unit (pJ)."""
    total = Decimal(0)
    for group in power_groups(cell_group, output, related):
        for kind in ("rise_power", "fall_power"):
            total += table(library, group, kind).decimal_at(**point)
    return total


def worst_leakage(cell_group):
    """Largest state leakage, or cell_leakage_power where no state is given."""
    states = {}
    for group in cell_group.groups("leakage_power"):
        when = group.get("when", "")
        states[when] = states.get(when, Decimal(0)) + decimal(group, "value")
    if states:
        return max(states.values())
    return decimal(cell_group, "cell_leakage_power")


def decimal(group, name):
    text = group.value(name)
    try:
        value = Decimal(text)
    except ArithmeticError:
        value = Decimal("NaN")
    if not value.is_finite():
        group.fail(f"{name} is not a number: {text}", group.simple[name][1])
    return value
