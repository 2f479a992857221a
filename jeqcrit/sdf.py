import re

EDGES = ("rise", "fall")
_TOKEN = re.compile(r'\s*(?:(\()|(\))|("(?:[^"\\]|\\.)*")|((?:[^\s()"\\]|\\.)+))')
_SCALE = re.compile(r"(1|10|100)(?:\.0*)?\s*(s|ms|us|ns|ps|fs)", re.IGNORECASE)
_NANOSECONDS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class SdfError(ValueError):
    pass


class _Group:
    def __init__(self, start):
        self.start = start
        self.end = None
        self.items = []

    @property
    def keyword(self):
        first = self.items[0] if self.items else None
        return first[0].upper() if isinstance(first, tuple) else None

    def groups(self, keyword=None):
        return [item for item in self.items
                if isinstance(item, _Group) and (keyword is None or item.keyword == keyword)]

    def atoms(self):
        return [item for item in self.items if isinstance(item, tuple)]


def _line(text, position):
    return text.count("\n", 0, position) + 1


def _parse(text):
    """The SDF text as nested groups; each atom is (text, start, end)."""
    stack = [_Group(0)]
    position = 0
    while True:
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise SdfError(f"SDF line {_line(text, position)}: can't read {text[position:position + 20]!r}")
            break
        position = match.end()
        if match.group(1):
            group = _Group(match.start(1))
            stack[-1].items.append(group)
            stack.append(group)
        elif match.group(2):
            if len(stack) == 1:
                raise SdfError(f"SDF line {_line(text, match.start(2))}: a ')' closes no group")
            stack.pop().end = match.end(2)
        else:
            start = match.start(3) if match.group(3) else match.start(4)
            stack[-1].items.append((match.group(3) or match.group(4), start, match.end()))
    if len(stack) > 1:
        raise SdfError(f"SDF line {_line(text, stack[-1].start)}: a '(' is never closed")
    files = stack[0].groups()
    if len(files) != 1 or files[0].keyword != "DELAYFILE" or stack[0].atoms():
        raise SdfError("SDF text is not one DELAYFILE group")
    return files[0]


def _header(delayfile):
    scale = 1.0
    divider = "."
    for group in delayfile.groups("TIMESCALE"):
        value = "".join(atom[0] for atom in group.atoms()[1:])
        match = _SCALE.fullmatch(value)
        if not match:
            raise SdfError(f"SDF TIMESCALE {value!r} is not 1, 10 or 100 of a unit of time")
        scale = float(match.group(1)) * _NANOSECONDS[match.group(2).lower()]
    for group in delayfile.groups("DIVIDER"):
        atoms = group.atoms()[1:]
        if len(atoms) != 1 or atoms[0][0] not in ("/", "."):
            raise SdfError("SDF DIVIDER is not '/' or '.'")
        divider = atoms[0][0]
    return scale, divider


def _instance(cell, divider, text):
    found = cell.groups("INSTANCE")
    if len(found) != 1:
        raise SdfError(f"SDF line {_line(text, cell.start)}: a CELL without one INSTANCE")
    path = "".join(atom[0] for atom in found[0].atoms()[1:])
    if divider != "/":
        path = re.sub(r"(?<!\\)" + re.escape(divider), "/", path)
    return path


def _port(item, text):
    if isinstance(item, tuple):
        return item[0]
    atoms = item.atoms()
    if len(atoms) != 2 or atoms[0][0].lower() not in ("posedge", "negedge"):
        raise SdfError(f"SDF line {_line(text, item.start)}: an IOPATH port is neither a name nor an edge and a name")
    return atoms[1][0]


def _iopaths(delayfile, divider, text):
    """Each IOPATH of the file as (instance, from, to, rvalue groups)."""
    found = []
    for cell in delayfile.groups("CELL"):
        instance = _instance(cell, divider, text)
        pending = cell.groups("DELAY")
        while pending:
            group = pending.pop()
            if group.keyword != "IOPATH":
                pending += group.groups()
                continue
            items = group.items[1:]
            if len(items) < 3:
                raise SdfError(f"SDF line {_line(text, group.start)}: an IOPATH without ports and delays")
            values = items[2:]
            if not all(isinstance(value, _Group) for value in values):
                raise SdfError(f"SDF line {_line(text, group.start)}: an IOPATH delay is not in parentheses")
            found.append((instance, _port(items[0], text), _port(items[1], text), values))
    return found


def _triple(value, text):
    """The atoms of one rvalue and its min, typ and max as text, empty where left out."""
    atoms = value.atoms()
    if value.groups() or any(atom[0].upper() == "RETAIN" for atom in atoms):
        raise SdfError(f"SDF line {_line(text, value.start)}: a delay that is not min:typ:max")
    joined = "".join(atom[0] for atom in atoms)
    parts = joined.split(":") if joined else []
    if len(parts) not in (0, 1, 3) or not all(part == "" or _NUMBER.fullmatch(part) for part in parts):
        raise SdfError(f"SDF line {_line(text, value.start)}: {joined!r} is not a delay")
    return atoms, parts


def _decimals(number):
    return len(number.partition(".")[2]) if "." in number else 0


def _add(parts, addition):
    """min:typ:max with addition (in the file's unit) added to each value given;
    a value keeps its decimals, and gets more, up to six, where the addition
    needs them."""
    needed = _decimals(f"{addition:.6f}".rstrip("0"))
    added = []
    for part in parts:
        if part == "":
            added.append("")
        elif "e" in part.lower():
            added.append(f"{float(part) + addition:.10g}")
        else:
            added.append(f"{float(part) + addition:.{max(_decimals(part), needed)}f}")
    return ":".join(added)


def read(text):
    """The IOPATH delays of SDF text, keyed (instance, from, to), each edge as
    (min, typ, max) in ns with None where the file leaves one out."""
    delayfile = _parse(text)
    scale, divider = _header(delayfile)
    found = {}
    for instance, start, end, values in _iopaths(delayfile, divider, text):
        triples = []
        for value in values[:2]:
            _, parts = _triple(value, text)
            parts = parts * 3 if len(parts) == 1 else parts or ["", "", ""]
            triples.append(tuple(float(part) * scale if part else None for part in parts))
        found[instance, start, end] = dict(zip(EDGES, triples * 2 if len(triples) == 1 else triples))
    return found


def stretch(text, additions):
    """SDF text with a delay (ns) added to the rise or fall values of IOPATHs;
    additions maps (instance, from, to) to {"rise": ns, "fall": ns}."""
    delayfile = _parse(text)
    scale, divider = _header(delayfile)
    left = set(additions)
    edits = []
    for instance, start, end, values in _iopaths(delayfile, divider, text):
        key = (instance, start, end)
        if key not in additions:
            continue
        left.discard(key)
        wanted = [additions[key].get(edge, 0.0) / scale for edge in EDGES]
        triples = [_triple(value, text) for value in values[:2]]
        if len(triples) == 1:
            atoms, parts = triples[0]
            if not parts and any(wanted):
                raise SdfError(f"SDF IOPATH {start} {end} of {instance!r} has no delay to add to")
            first = values[0]
            edits.append((first.start, first.end, " ".join(f"({_add(parts, addition)})" for addition in wanted)))
            continue
        for (atoms, parts), addition, edge in zip(triples, wanted, EDGES):
            if not parts:
                if addition:
                    raise SdfError(f"SDF IOPATH {start} {end} of {instance!r} has no {edge} delay to add to")
                continue
            edits.append((atoms[0][1], atoms[-1][2], _add(parts, addition)))
    if left:
        names = ", ".join(f"{instance} {start}->{end}" for instance, start, end in sorted(left))
        raise SdfError(f"SDF has no IOPATH {names}")
    for begin, finish, new in sorted(edits, reverse=True):
        text = text[:begin] + new + text[finish:]
    return text
