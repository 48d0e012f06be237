from pathlib import Path

from .. import wells as well_files

BIAS_INCLUDE = "bias.spice"     # switch levels of [bias], which every variant shares


class HeaderError(ValueError):
    pass


def split_header(text, kit_root, cell):
    """(header lines to keep, wells include, bias includes) of $SIGNOFF_HEADER.

    The header also includes the wells of the chosen build, whose XW instances would clash with the
    wells of each variant, so that include is taken out and each run gets the wells of its own build.
    It is the spread include on an rc extraction and the lumped one otherwise.
    """
    keep, wells, bias = [], [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            keep.append(line)
            continue
        keyword = words[0].lower()
        if keyword in (".lib", ".option", ".options", ".temp", ".param"):
            keep.append(line)
        elif keyword == ".include" and len(words) == 2:
            path = Path(words[1].strip("\"'"))
            if path.name in (well_files.lumped_name(cell), well_files.spread_name(cell)):
                wells.append(path)
            elif path.name == BIAS_INCLUDE:
                bias.append(path)
                keep.append(line)
            elif Path(kit_root) in path.parents:
                keep.append(line)
            else:
                raise HeaderError("the header includes %s, which is neither the kit's, the bias levels nor the "
                                  "wells of %s" % (path, cell))
        else:
            raise HeaderError("unexpected line in the header: %r" % line)
    if len(wells) != 1:
        raise HeaderError("the header must include the wells of %s exactly once, not %d times" % (cell, len(wells)))
    if not any(line.split()[0].lower() == ".lib" for line in keep if line.split()):
        raise HeaderError("the header names no model library")
    return keep, wells[0], bias


def check_bias(path):
    """Refuses a bias include that holds more than comments and .param lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HeaderError("cannot read %s (%s)" % (path, error.strerror)) from None
    lines = [line for line in text.splitlines() if line.split() and not line.lstrip().startswith("*")]
    if not lines:
        raise HeaderError("%s sets no parameter" % path)
    for line in lines:
        if line.split()[0].lower() != ".param":
            raise HeaderError("%s holds %r, and a bias include may only set parameters" % (path, line))


def corner_deck(deck_text, header_name):
    """The two-tone deck with its own model libraries replaced by the header."""
    lines = deck_text.splitlines()
    kept = [line for line in lines if not line.lstrip().lower().startswith(".lib")]
    if len(kept) == len(lines):
        raise HeaderError("the two-tone deck names no model library, so there is nothing to replace")
    return "\n".join([kept[0], ".include %s" % header_name] + kept[1:]) + "\n"
