import re
from pathlib import Path

from turnip.measure.errors import MeasureError

KIT_DEVICES = frozenset({
    # MOS
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
    # resistors and capacitors
    "rsil", "rppd", "rhigh", "cap_cmim", "cap_rfcmim", "sg13_hv_svaricap",
    # diodes and bipolars
    "dantenna", "dpantenna", "schottky_nbl1",
    "npn13g2", "npn13g2l", "npn13g2v", "pnpmpa",
})

CPU_LINE = re.compile(r"Total analysis time \(seconds\)\s*=\s*(\S+)")


def _strip_comment(line):
    line = line.split(";", 1)[0]
    line = re.split(r"(?:^|\s)//", line, maxsplit=1)[0]
    line = re.split(r"(?:^|\s)\$(?=\s|$)", line, maxsplit=1)[0]
    return line.strip()


def _tokens(line):
    """Split a card on whitespace, keeping name=value and {expressions} whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    tokens, current, depth = [], "", 0
    for char in line:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth = max(depth - 1, 0)
        if char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if current:
        tokens.append(current)
    return tokens


def _resolve(target, source, root):
    target = target.strip("'\"")
    if root is not None:
        target = re.sub(r"^\$\{?ROOT\}?", str(root), target)
    candidates = [Path(target)] if Path(target).is_absolute() else [source.parent / target]
    if root is not None and not Path(target).is_absolute():
        candidates.append(Path(root) / target)
    for candidate in candidates:
        if candidate.is_file():
            return candidate.resolve()
    raise MeasureError(f"{source}: included file '{target}' not found")


def flatten(deck, root=None):
    """Logical cards of a deck with its .include files inlined.

    Comments, continuation lines, .control blocks and .lib model libraries are
    dealt with here, and every card comes back in lower case.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: file not found")
    if root is not None:
        root = Path(root).resolve()
    cards = []
    _read_cards(deck.resolve(), root, cards, opened=[], title=True)
    if not cards:
        raise MeasureError(f"{deck}: no cards")
    return cards


def _read_cards(path, root, cards, opened, title):
    if path in opened:
        raise MeasureError(f"{path}: included from itself")
    opened.append(path)

    # Join continuation lines
    logical = []
    lines = path.read_text(errors="replace").splitlines()
    for line in lines[1:] if title else lines:
        stripped = line.strip()
        if stripped.startswith("*"):
            continue
        stripped = _strip_comment(stripped)
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not logical:
                raise MeasureError(f"{path}: continuation line with nothing to continue")
            logical[-1] += " " + stripped[1:]
        else:
            logical.append(stripped)

    in_control = False
    for card in logical:
        keyword = card.split()[0].lower()
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
        elif keyword == ".end":
            break
        elif keyword in (".include", ".inc"):
            target = card.split(None, 1)[1] if len(card.split()) > 1 else ""
            if not target:
                raise MeasureError(f"{path}: .include without a file")
            # Model libraries hold no instances of their own
            if target.strip("'\"").lower().endswith(".lib"):
                continue
            _read_cards(_resolve(target, path, root), root, cards, opened, title=False)
        elif keyword == ".lib":
            continue
        else:
            cards.append(card.lower())

    opened.pop()


def _instance_target(card):
    """The subcircuit an X card instantiates: its last token that is not name=value."""
    names = [token for token in _tokens(card)[1:] if "=" not in token and token != "params:"]
    if not names:
        raise MeasureError(f"instance without a subcircuit name: '{card}'")
    return names[-1]


def count_devices(deck, root=None):
    """Kit device instances in a deck after expanding every subcircuit instance.

    An instance with m > 1 counts once, since the simulator evaluates it once.
    """
    definitions = {}
    top = []
    stack = []
    for card in flatten(deck, root):
        keyword = card.split()[0]
        if keyword == ".subckt":
            fields = card.split()
            if len(fields) < 2:
                raise MeasureError(f"{deck}: .subckt without a name")
            stack.append(fields[1])
            definitions[fields[1]] = []
        elif keyword == ".ends":
            if not stack:
                raise MeasureError(f"{deck}: .ends without .subckt")
            stack.pop()
        elif keyword.startswith("x"):
            (definitions[stack[-1]] if stack else top).append(card)
    if stack:
        raise MeasureError(f"{deck}: .subckt {stack[-1]} has no .ends")

    totals = {}

    def expand(name, chain):
        if name in KIT_DEVICES:
            return 1
        if name not in definitions:
            raise MeasureError(f"{deck}: subcircuit '{name}' is not defined")
        if name in chain:
            raise MeasureError(f"{deck}: subcircuit '{name}' instantiates itself")
        if name not in totals:
            totals[name] = sum(expand(_instance_target(card), chain + (name,))
                               for card in definitions[name])
        return totals[name]

    return sum(expand(_instance_target(card), ()) for card in top)


def cpu_seconds(log):
    """CPU seconds of a run from the last 'Total analysis time' line of its log."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log}: file not found")
    matches = CPU_LINE.findall(log.read_text(errors="replace"))
    if not matches:
        raise MeasureError(f"{log}: no 'Total analysis time (seconds)' line")
    try:
        seconds = float(matches[-1])
    except ValueError:
        raise MeasureError(f"{log}: analysis time '{matches[-1]}' is not a number") from None
    if not seconds >= 0 or seconds == float("inf"):
        raise MeasureError(f"{log}: analysis time {matches[-1]} is not a valid time")
    return seconds
