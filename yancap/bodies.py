import re
from pathlib import Path

# signoff writes every extracted kit resistor with postsim=1, which takes the body capacitance out of the
# kit's model because an extraction is expected to hold it. Magic holds it on a node of the body that touches
# no device, and signoff ties that node to ground through 1e15 Ohm, so the body loads nothing. The copy sets
# postsim=0 on every resistor and leaves every other line as it was.
RESISTORS = ("rhigh", "rppd", "rsil")
SWITCH = re.compile(r"(?<=\s)postsim=(\S+)(?=\s|$)")
MAGIC = Path("pex") / "magic"       # the extractions that make saves


class BodiesError(RuntimeError):
    pass


def resistor_model(words):
    """The kit resistor that an X line names, or None for any other line."""
    positional = [word for word in words[1:] if "=" not in word]
    models = [word for word in positional if word.lower() in RESISTORS]
    if not models:
        return None
    if len(positional) != 4 or positional[-1].lower() not in RESISTORS or len(models) != 1:
        raise BodiesError("a resistor line is not 'X a b bulk MODEL params'")
    return positional[-1]


def resistor_switches(lines, where):
    """(line index, postsim) of every kit resistor among the lines, which must each hold exactly one switch."""
    found, previous_resistor = [], False
    for index, line in enumerate(lines):
        words = line.split()
        place = "%s line %d" % (where, index + 1)
        if words and words[0].startswith("+") and previous_resistor:
            raise BodiesError("%s: a continuation of a resistor line, which this writer does not read" % place)
        previous_resistor = False
        if not words or words[0][0].lower() != "x":
            continue
        try:
            model = resistor_model(words)
        except BodiesError as error:
            raise BodiesError("%s: %s: %r" % (place, error, line.strip()[:80])) from None
        if model is None:
            continue
        previous_resistor = True
        switches = SWITCH.findall(line)
        if len(switches) != 1:
            raise BodiesError("%s: %s resistor with %d postsim switches, needs exactly one: %r"
                              % (place, model, len(switches), line.strip()[:80]))
        if switches[0] not in ("0", "1"):
            raise BodiesError("%s: postsim=%s is neither 0 nor 1" % (place, switches[0]))
        found.append((index, switches[0]))
    if not found:
        raise BodiesError("%s holds no kit resistor (%s)" % (where, ", ".join(RESISTORS)))
    return found


def with_bodies(text, where="netlist"):
    """(new text, count of resistors switched) of an extraction. A comment line after the first says what
    was done, so the line numbers of the copy are one higher."""
    lines = text.split("\n")
    found = resistor_switches(lines, where)
    for index, _ in found:
        lines[index] = SWITCH.sub("postsim=0", lines[index])
    lines.insert(1, "* resistor bodies restored by yancap: postsim=0 on %d kit resistors of %s" % (len(found), where))
    return "\n".join(lines), len(found)


def check_restored(path):
    """Count of kit resistors in a netlist that a bench simulated, every one of which must carry its body."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise BodiesError("cannot read the simulated netlist %s: %s" % (path, error)) from None
    found = resistor_switches(lines, str(path))
    without = [index + 1 for index, switch in found if switch != "0"]
    if without:
        raise BodiesError("%s: %d of %d kit resistors have postsim=1 and so no body, first at line %d"
                          % (path, len(without), len(found), without[0]))
    return len(found)


def write(extracted, path):
    """Write the copy of one saved extraction with the resistor bodies, and return its resistor count."""
    extracted = Path(extracted)
    try:
        text = extracted.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BodiesError("cannot read the extraction %s: %s" % (extracted, error)) from None
    body, count = with_bodies(text, str(extracted))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(body)
    return count

