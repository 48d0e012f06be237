import argparse
import json
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .ngspice import ROOT
from .wrdata import finite_number

CELL = "dtc_cell_32"
NETLIST = ROOT / "build" / "pex" / "extracted" / "dtc_cell_32.spice"
WELLS = ROOT / "build" / "pex" / "dtc_cell_32.rc_wells.spice"
BIAS = ROOT / "build" / "netlist" / "bias.spice"
# `signoff sim signoff/dtc8.toml cell_cv` leaves a deck of each corner and its start-up file here.
SIGNOFF_DECKS = ROOT / "build" / "signoff" / "dtc8" / "spec" / "cell_cv"
SPICEINIT = ROOT / "build" / "signoff" / "dtc8" / "spice" / ".spiceinit"
RUNS = ROOT / "build" / "bank_cost"
DECK = "bank.sp"
LOG = "ngspice.log"
ERRORS = "ngspice.err"
RESULT = "result.json"

HEADER_LINES = 12                   # models, options, temperature and vdd of a signoff deck
MISMATCH_SECTIONS = ("MOSlv", "MOShv", "RES", "CAP", "HBT")     # cornerDIO.lib has no mismatch section
COPIES = (1, 2, 4, 8, 12, 16)
CORNER_COPIES = (1, 8)
NODESET_COPIES = (8, 16)
SUPERPOSITION_COPIES = 12
CORES = tuple(sorted(os.sched_getaffinity(0)))[:2]
MEASURE_HZ = 2e9
LSB_PER_BANK = 255
SINGLES = 12
CODES = 32
CODE_SEED = 1
WELL_LIMIT_V = 0.1

INSTANCE = "xdut"
WELL_INSTANCE = re.compile(r"^XW(\d+)$", re.IGNORECASE)
MARK_LINE = re.compile(r"^mark (\S+)$")
MARK_FIELDS = {"elapsed": re.compile(r"^Total elapsed time \(seconds\) = (\S+)"),
               "analysis": re.compile(r"^Total analysis time \(seconds\) = (\S+)"),
               "iterations": re.compile(r"^Total iterations = (\S+)")}
NETLIST_FIELDS = {"deck_lines": re.compile(r"^Number of lines in the deck = (\S+)"),
                  "loading_s": re.compile(r"^Netlist loading time = (\S+)"),
                  "expansion_s": re.compile(r"^Subckt and Param expansion time = (\S+)"),
                  "parsing_s": re.compile(r"^Netlist parsing time = (\S+)")}
ADMITTANCE_LINE = re.compile(r"^(conductance|susceptance)_(\d+) = (\S+)$")
WELL_LINE = re.compile(r"^well s(\d+) (\d+) (\d+) (\S+) (\S+)$")
SUPPLY_LINE = re.compile(r"^supply s(\d+) (\S+)$")
ERROR_LINE = re.compile(r"\berror\b|\bfatal\b|aborted|timestep too small|singular matrix|no convergence",
                        re.IGNORECASE)


class BankCostError(RuntimeError):
    pass


@dataclass(frozen=True)
class Tone:
    amplitude: float = 8.0
    frequency: float = 2e9
    ramp: float = 2e-9
    stop: float = 12e-9
    step: float = 10e-12
    reltol: float = 1e-4


# HEADER
def mismatch_header(text):
    """The header with the kit's mismatch sections in place of the nominal ones, as signoff loads them."""
    lines, swapped = [], set()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            kind = Path(words[1]).stem.removeprefix("corner")
            if kind in MISMATCH_SECTIONS:
                if words[2].endswith("_mismatch"):
                    raise BankCostError("the header already loads %s" % words[2])
                line = "%s %s %s_mismatch" % tuple(words)
                swapped.add(kind)
        lines.append(line)
    missing = [kind for kind in MISMATCH_SECTIONS if kind not in swapped]
    if missing:
        raise BankCostError("the header loads no corner%s.lib, so its mismatch cannot be turned on" % missing[0])
    return "\n".join(lines)


def corner_header(corner, mismatch=False, folder=SIGNOFF_DECKS):
    """The first lines of the signoff cell_cv deck of a corner, optionally with mismatch."""
    path = Path(folder) / corner / "run.sp"
    if not path.is_file():
        raise BankCostError("no signoff deck %s" % path)
    lines = path.read_text().splitlines()[:HEADER_LINES]
    if not any(line.lower().startswith(".option") and "seed=" in line for line in lines):
        raise BankCostError("%s sets no seed in its first %d lines" % (path, HEADER_LINES))
    text = "\n".join(lines)
    return mismatch_header(text) if mismatch else text


# WELLS
def split_wells(text):
    """(subcircuit lines, instance lines) of a wells include written for the instance xdut."""
    definitions, instances, inside = [], [], False
    for line in text.splitlines():
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".subckt":
            inside = True
        if inside or not word or word.startswith("*"):
            definitions.append(line)
        elif word.startswith("+"):
            raise BankCostError("the wells include continues an instance line, which the copies cannot rename")
        elif WELL_INSTANCE.match(words[0]):
            instances.append(line)
        else:
            raise BankCostError("unexpected line outside the wells subcircuits: %r" % line)
        if word == ".ends":
            inside = False
    if inside:
        raise BankCostError("the wells include leaves a subcircuit open")
    if not instances:
        raise BankCostError("the wells include places no well")
    return definitions, instances


def copy_wells(instances, copy):
    """The well instances of one copy, renamed XW<copy>_<well> and moved onto the nets of xdut<copy>."""
    lines = []
    for line in instances:
        words = line.split()
        well = WELL_INSTANCE.match(words[0]).group(1)
        nets = [re.sub(r"^%s\." % INSTANCE, "%s%d." % (INSTANCE, copy), net, flags=re.IGNORECASE)
                for net in words[1:-1]]
        lines.append(" ".join(["XW%d_%s" % (copy, well)] + nets + [words[-1]]))
    return lines


def well_numbers(instances):
    return [int(WELL_INSTANCE.match(line.split()[0]).group(1)) for line in instances]


# STATES
def cv_states(copies):
    return [frozenset(), frozenset(range(1, copies + 1))]


def step_states(copies, singles=SINGLES, codes=CODES, seed=CODE_SEED):
    """All OFF, each of the first copies ON alone, then direct codes drawn with a fixed seed."""
    alone = [frozenset([copy]) for copy in range(1, min(copies, singles) + 1)]
    draws = np.random.default_rng(seed).integers(0, 2, size=(codes, copies))
    direct = [frozenset(int(index) + 1 for index in np.flatnonzero(row)) for row in draws]
    return [frozenset()] + alone + direct


def check_states(copies, states):
    for state in states:
        wrong = [copy for copy in state if not isinstance(copy, int) or not 1 <= copy <= copies]
        if wrong:
            raise BankCostError("a state turns on copy %r of %d" % (wrong[0], copies))


# DECK
def level(on, port):
    return "level_%s_%s" % (port, "on" if on else "off")


def mark(label):
    return ['echo "mark %s"' % label, "rusage", "rusage totiter"]


def wells_check(label, copies, wells):
    lines = ["let supply = v(vddh)", 'echo "supply %s $&supply"' % label]
    for copy in range(1, copies + 1):
        for well in wells:
            name = "xw%d_%d" % (copy, well)
            # Both start from failing values, so a well that cannot be read fails too.
            lines += ["let body = 1e3", "let ring = -1e3",
                      "let ring = -@d.%s.xdnwpsub.doutcaparea[vd]" % name,
                      "let body = @d.%s.xdpwdnw.dincaparea[vd] + ring" % name,
                      'echo "well %s %d %d $&body $&ring"' % (label, copy, well)]
    return lines


def alter_lines(copies, before, after):
    lines = []
    for copy in range(1, copies + 1):
        if before is None or (copy in before) != (copy in after):
            lines += ["alter vg%d dc = $&%s" % (copy, level(copy in after, "g")),
                      "alter vsd%d dc = $&%s" % (copy, level(copy in after, "sd"))]
    return lines


def deck(copies, header, states, wells_text, nodesets=True, noopiter=True, tone=None, checked=None,
         netlist=NETLIST, bias=BIAS):
    """Deck text of N copies of the cell in parallel between A and B, taken through the states.

    A state is the set of copies that are ON, numbered from 1. With no states the deck only loads the
    circuit, and with a tone it is the stress deck, which takes exactly one state. checked gives the
    indices of the states whose wells are read back (default all).
    """
    if isinstance(copies, bool) or not isinstance(copies, int) or copies < 1:
        raise BankCostError("the bank needs a whole number of copies, not %r" % (copies,))
    states = [frozenset(state) for state in states]
    check_states(copies, states)
    if tone is not None and len(states) != 1:
        raise BankCostError("the stress deck takes one state, not %d" % len(states))
    definitions, instances = split_wells(wells_text)
    wells = well_numbers(instances)
    first = states[0] if states else frozenset()
    checked = set(range(len(states)) if checked is None else checked)
    kind = "load only" if not states else "stress" if tone is not None else "%d states" % len(states)

    lines = ["%s bank of %d copies between A and B, %s" % (CELL, copies, kind), header]
    if not re.search(r"^\.option.*\bklu\b.*\brshunt=", header, re.IGNORECASE | re.MULTILINE):
        raise BankCostError("the header does not choose KLU and rshunt")
    options = (["noopiter"] if noopiter else []) + (["reltol=%g" % tone.reltol, "noinit"] if tone is not None else [])
    lines += [".option %s" % " ".join(options)] if options else []
    lines.append("")

    # CELL AND LEVELS
    lines += ['.include "%s"' % netlist, '.include "%s"' % bias]
    lines += [".csparam %s={vdd}" % level(True, "g"), ".csparam %s=0" % level(True, "sd"),
              ".csparam %s={g_off}" % level(False, "g"), ".csparam %s={sd_off}" % level(False, "sd"), ""]

    # WELLS
    lines += definitions + [""]

    # COPIES
    for copy in range(1, copies + 1):
        on = copy in first
        lines.append("%s%d A B G%d SD%d 0 VDDH %s" % (INSTANCE, copy, copy, copy, CELL))
        lines += copy_wells(instances, copy)
        if nodesets:
            lines.append(".nodeset " + " ".join("v(%s%d.body%d)=0" % (INSTANCE, copy, well) for well in wells))
            lines.append(".nodeset " + " ".join("v(%s%d.ring%d)={vdd}" % (INSTANCE, copy, well) for well in wells))
        lines.append("VG%d G%d 0 dc {%s}" % (copy, copy, "vdd" if on else "g_off"))
        lines.append("VSD%d SD%d 0 dc {%s}" % (copy, copy, "0" if on else "sd_off"))
        lines.append("")

    # SHARED SOURCES
    if tone is None:
        lines.append("VA A 0 dc 0 ac 1")
    else:
        lines.append("BA A 0 V = %g * min(time / %g, 1) * sin(2 * pi * %g * time)"
                     % (tone.amplitude, tone.ramp, tone.frequency))
    lines += ["VB B 0 dc 0", "VDDH VDDH 0 dc {vdd}", ""]

    lines += [".control", "set num_threads=1"] + mark("begin")
    if not states:
        # Batch mode reports an error on a deck that runs no analysis, so this one quits first.
        lines += ["rusage all"] + mark("end") + ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    if tone is None:
        previous = None
        for index, state in enumerate(states):
            label = "s%d" % index
            lines += alter_lines(copies, previous, state) if index else []
            lines += mark(label + "_start") + ["op"] + mark(label + "_op")
            # Each read-back costs a search of the whole circuit, so the steps decks check few states.
            lines += wells_check(label, copies, wells) if index in checked else []
            lines += mark(label + "_checked") + ["ac lin 1 %g %g" % (MEASURE_HZ, MEASURE_HZ)] + mark(label + "_ac")
            lines += ["let admittance = -va#branch / v(a)",
                      "let conductance_%d = real(admittance)" % index,
                      "let susceptance_%d = imag(admittance)" % index,
                      "print conductance_%d susceptance_%d" % (index, index)]
            # ngspice keeps the plot of every analysis, and each new one then costs more, so they are dropped.
            lines.append("destroy all")
            previous = state
    else:
        lines += mark("s0_start") + ["op"] + mark("s0_op") + wells_check("s0", copies, wells)
        lines.append("save a " + " ".join("%s%d.n%d" % (INSTANCE, copy, node)
                                          for copy in range(1, copies + 1) for node in range(5)))
        # The run stops once at the end of the ramp, so the time after it is read on its own.
        lines += ["stop when time > %g" % tone.ramp] + mark("tran_start")
        lines += ["tran %g %g 0 %g" % (tone.step, tone.stop, tone.step)] + mark("tran_ramp")
        lines += ["delete all", "resume"] + mark("tran_end")
        lines += ["let points = length(time)", 'echo "points $&points"']
    lines += mark("end") + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def source_count(deck_text):
    return sum(1 for line in deck_text.splitlines() if line[:1].upper() in ("V", "B"))


# READING
def number(word, what):
    return finite_number(word, what, BankCostError)


def read_marks(text):
    """Elapsed time, analysis time and iterations of each mark of an ngspice log, all cumulative."""
    marks, label, fields = {}, None, {}

    def close():
        if label is None:
            return
        missing = [name for name in MARK_FIELDS if name not in fields]
        if missing:
            raise BankCostError("mark %s gives no %s" % (label, missing[0]))
        marks[label] = fields

    for line in text.splitlines():
        line = line.strip()
        match = MARK_LINE.match(line)
        if match is not None:
            close()
            label, fields = match.group(1), {}
            if label in marks:
                raise BankCostError("mark %s is given twice" % label)
            continue
        if line.startswith("mark"):
            raise BankCostError("garbled mark line: %r" % line)
        for name, pattern in MARK_FIELDS.items():
            found = pattern.match(line)
            if found is not None and label is not None and name not in fields:
                fields[name] = number(found.group(1), "%s of mark %s" % (name, label))
    close()
    if not marks:
        raise BankCostError("the log holds no timing marks")
    return marks


def interval(marks, first, last):
    """Seconds, analysis seconds and iterations between two marks."""
    for label in (first, last):
        if label not in marks:
            raise BankCostError("no mark %s" % label)
    return {name: marks[last][name] - marks[first][name] for name in MARK_FIELDS}


def read_netlist_times(text):
    figures = {}
    for line in text.splitlines():
        for name, pattern in NETLIST_FIELDS.items():
            found = pattern.match(line.strip())
            if found is not None and name not in figures:
                figures[name] = number(found.group(1), name)
    return figures


def read_admittances(text):
    """Complex admittance of each state, from the conductance_i and susceptance_i lines."""
    parts = {}
    for line in text.splitlines():
        match = ADMITTANCE_LINE.match(line.strip())
        if match is not None:
            kind, index = match.group(1), int(match.group(2))
            if (kind, index) in parts:
                raise BankCostError("%s of state %d is given twice" % (kind, index))
            parts[kind, index] = number(match.group(3), "%s of state %d" % (kind, index))
    indices = sorted({index for _, index in parts})
    for index in indices:
        for kind in ("conductance", "susceptance"):
            if (kind, index) not in parts:
                raise BankCostError("state %d has no %s" % (index, kind))
    return {index: complex(parts["conductance", index], parts["susceptance", index]) for index in indices}


def check_wells(text, checked, copies, wells):
    """Every well body near 0 V and every ring near the VDDH line in each state."""
    supplies, seen, failures = {}, set(), []
    for line in text.splitlines():
        line = line.strip()
        match = SUPPLY_LINE.match(line)
        if match is not None:
            supplies[int(match.group(1))] = number(match.group(2), "VDDH of state %s" % match.group(1))
            continue
        match = WELL_LINE.match(line)
        if match is None:
            continue
        state, copy, well = (int(word) for word in match.groups()[:3])
        body = number(match.group(4), "body of well %d of copy %d" % (well, copy))
        ring = number(match.group(5), "ring of well %d of copy %d" % (well, copy))
        if state not in checked:
            raise BankCostError("state %d reports its wells and was not to be checked" % state)
        seen.add((state, copy, well))
        if abs(body) > WELL_LIMIT_V or abs(ring - supplies.get(state, math.inf)) > WELL_LIMIT_V:
            failures.append("state %d copy %d well %d: body %g V, ring %g V" % (state, copy, well, body, ring))
    missing = len(checked) * copies * len(wells) - len(seen)
    if missing:
        failures.append("%d wells not reported" % missing)
    if failures:
        raise BankCostError("wells check failed: " + "; ".join(failures[:4]))


# RUNS
def spice_folder(runs=RUNS):
    if not SPICEINIT.is_file():
        raise BankCostError("%s not found: run `signoff sim signoff/dtc8.toml cell_cv` first" % SPICEINIT)
    folder = Path(runs) / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(SPICEINIT, folder / ".spiceinit")
    return folder


def run(deck_text, folder, core, spice):
    """Run one deck with ngspice on one core; the wall and CPU times and the log go into the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (LOG, ERRORS, RESULT):
        (folder / name).unlink(missing_ok=True)
    (folder / DECK).write_text(deck_text)
    command = ["taskset", "-c", str(core), "ngspice", "-b", DECK]
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice))
    # The two streams go to separate files because ngspice's notes on stderr would break its stdout lines.
    with open(folder / LOG, "w") as log, open(folder / ERRORS, "w") as errors:
        start = time.monotonic()
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=errors, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        wall = time.monotonic() - start
    process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / LOG).read_text(errors="replace")
    notes = (folder / ERRORS).read_text(errors="replace")
    timing = {"command": " ".join(command), "folder": str(folder), "core": core, "status": process.returncode,
              "wall_s": wall, "user_s": usage.ru_utime, "system_s": usage.ru_stime,
              "peak_memory_mb": usage.ru_maxrss / 1024}
    errors = [line.strip() for line in (text + "\n" + notes).splitlines() if ERROR_LINE.search(line)]
    if process.returncode != 0 or errors:
        timing["errors"] = errors[:10]
        (folder / RESULT).write_text(json.dumps(timing, indent=1))
        raise BankCostError("ngspice failed in %s (status %d): %s"
                            % (folder, process.returncode, "; ".join(errors[:3]) or "no message"))
    return timing, text


def summarise(kind, copies, states, checked, wells, timing, text):
    """Figures of one finished run: the wells check, then its intervals and results."""
    result = dict(timing, kind=kind, copies=copies, states=len(states))
    marks = read_marks(text)
    result["marks"] = marks
    result["ngspice_s"] = interval(marks, "begin", "end")["elapsed"]
    result["start_s"] = marks["begin"]["elapsed"]
    if kind == "load":
        result.update(read_netlist_times(text))
        return result

    try:
        check_wells(text, checked, copies, wells)
        result["wells_check"] = "passed"
    except BankCostError as error:
        result["wells_check"] = str(error)
    points = []
    for index, state in enumerate(states):
        label = "s%d" % index
        op = interval(marks, label + "_start", label + "_op")
        point = {"on": sorted(state), "op_s": op["elapsed"], "op_iterations": op["iterations"]}
        if kind != "stress":
            ac = interval(marks, label + "_checked", label + "_ac")
            point.update(ac_s=ac["elapsed"], ac_iterations=ac["iterations"],
                         check_s=interval(marks, label + "_op", label + "_checked")["elapsed"])
        points.append(point)
    result["points"] = points

    if kind == "stress":
        ramp = interval(marks, "tran_start", "tran_ramp")
        rest = interval(marks, "tran_ramp", "tran_end")
        result.update(ramp_s=ramp["elapsed"], after_ramp_s=rest["elapsed"], ramp_iterations=ramp["iterations"],
                      after_ramp_iterations=rest["iterations"])
        return result
    admittances = read_admittances(text)
    if sorted(admittances) != list(range(len(states))):
        raise BankCostError("admittances of %d states for %d states" % (len(admittances), len(states)))
    for index, point in enumerate(points):
        admittance = admittances[index]
        point.update(conductance=admittance.real, susceptance=admittance.imag,
                     c_ff=capacitance(admittance) * 1e15, q=quality(admittance))
    return result


def single_steps(points):
    """Capacitance step in fF of each copy ON alone over the all-OFF state, by copy."""
    if not points or points[0]["on"]:
        raise BankCostError("the first state must be all OFF")
    return {point["on"][0]: point["c_ff"] - points[0]["c_ff"] for point in points[1:] if len(point["on"]) == 1}


# SUPERPOSITION
def capacitance(admittance, frequency=MEASURE_HZ):
    return admittance.imag / (2 * math.pi * frequency)


def quality(admittance):
    return admittance.imag / admittance.real


def superposed(off, singles, code):
    """Admittance of a code from the all-OFF one and each copy's own step when ON alone."""
    missing = [copy for copy in code if copy not in singles]
    if missing:
        raise BankCostError("copy %d has no single-copy admittance" % missing[0])
    return off + sum((singles[copy] - off for copy in code), 0j)


def superposition_errors(off, on, singles, codes, frequency=MEASURE_HZ):
    """Worst error of the superposed codes against the simulated ones: C in LSB and Q relative."""
    lsb = (capacitance(on, frequency) - capacitance(off, frequency)) / LSB_PER_BANK
    if not lsb > 0:
        raise BankCostError("the all-ON capacitance does not exceed the all-OFF one")
    worst_c, worst_q = 0.0, 0.0
    for code, admittance in codes:
        estimate = superposed(off, singles, code)
        worst_c = max(worst_c, abs(capacitance(admittance, frequency) - capacitance(estimate, frequency)) / lsb)
        worst_q = max(worst_q, abs(quality(estimate) / quality(admittance) - 1))
    return {"lsb_ff": lsb * 1e15, "c_error_lsb": worst_c, "q_error_relative": worst_q}


# GROWTH
def check_series(copies, times):
    copies, times = list(copies), list(times)
    if len(copies) != len(times):
        raise BankCostError("%d copy counts for %d times" % (len(copies), len(times)))
    if len(copies) < 2:
        raise BankCostError("a growth exponent needs at least two points, not %d" % len(copies))
    for what, values in (("copy count", copies), ("time", times)):
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise BankCostError("%s %r is not a positive number" % (what, value))
    if len(set(copies)) < 2:
        raise BankCostError("a growth exponent needs two different copy counts")
    return copies, times


def growth(copies, times):
    """Exponent and prefactor of the least-squares line of log time against log N."""
    copies, times = check_series(copies, times)
    exponent, intercept = np.polyfit(np.log(copies), np.log(times), 1)
    return float(exponent), float(math.exp(intercept))


def step_exponents(copies, times):
    """Exponent between each pair of successive copy counts."""
    copies, times = check_series(copies, times)
    pairs = sorted(zip(copies, times))
    exponents = []
    for (first, first_time), (second, second_time) in zip(pairs, pairs[1:]):
        if first == second:
            raise BankCostError("copy count %r is given twice" % first)
        exponents.append((first, second, math.log(second_time / first_time) / math.log(second / first)))
    return exponents


# CAMPAIGN
@dataclass(frozen=True)
class Job:
    name: str
    kind: str                       # load, cv, steps or stress
    copies: int
    corner: str = "tt"
    mismatch: bool = False
    nodesets: bool = True
    noopiter: bool = True
    tone: Tone = None
    superposition: bool = False     # nominal steps with the all-ON state added


def job_states(job):
    if job.kind == "load":
        return []
    if job.kind == "cv":
        return cv_states(job.copies)
    if job.kind == "stress":
        return [frozenset()]
    states = step_states(job.copies)
    return states + cv_states(job.copies)[1:] if job.superposition else states


def job_checked(job, states):
    """States whose wells are read back: all of a cv run, and of a steps run the first two and the last."""
    if job.kind == "steps":
        return sorted({0, 1, len(states) - 1})
    return list(range(len(states)))


def campaign():
    jobs = []
    for corner, counts in (("tt", COPIES), ("ss_cold", CORNER_COPIES)):
        for copies in counts:
            tag = "%s_n%02d" % (corner, copies)
            jobs += [Job("load_" + tag, "load", copies, corner),
                     Job("cv_" + tag, "cv", copies, corner),
                     Job("steps_" + tag, "steps", copies, corner, mismatch=True),
                     Job("steps_opiter_" + tag, "steps", copies, corner, mismatch=True, noopiter=False),
                     Job("stress10_" + tag, "stress", copies, corner, tone=Tone(step=10e-12)),
                     Job("stress20_" + tag, "stress", copies, corner, tone=Tone(step=20e-12))]
    jobs += [Job("cv_nonodeset_tt_n%02d" % copies, "cv", copies, nodesets=False) for copies in NODESET_COPIES]
    jobs += [Job("cv_repeat_tt_n%02d" % copies, "cv", copies) for copies in CORNER_COPIES]
    jobs.append(Job("superposition_tt_n%02d" % SUPERPOSITION_COPIES, "steps", SUPERPOSITION_COPIES,
                    superposition=True))
    return jobs


def execute(job, runs, spice, cores, wells_text):
    states = job_states(job)
    checked = job_checked(job, states)
    text = deck(job.copies, corner_header(job.corner, job.mismatch), states, wells_text,
                nodesets=job.nodesets, noopiter=job.noopiter, tone=job.tone, checked=checked)
    core = cores.get()
    try:
        timing, log = run(text, Path(runs) / job.name, core, spice)
    finally:
        cores.put(core)
    _, instances = split_wells(wells_text)
    result = summarise(job.kind, job.copies, states, checked, well_numbers(instances), timing, log)
    result.update(name=job.name, corner=job.corner, mismatch=job.mismatch, nodesets=job.nodesets,
                  noopiter=job.noopiter)
    if job.tone is not None:
        result["step_s"] = job.tone.step
        result["after_ramp_ns"] = (job.tone.stop - job.tone.ramp) * 1e9
        result["seconds_per_ns"] = result["after_ramp_s"] / result["after_ramp_ns"]
    if job.kind == "steps" and job.copies > 1:
        steps = single_steps(result["points"])
        median = float(np.median(list(steps.values())))
        result["single_step_ff"] = {"median": median, "min": min(steps.values()), "max": max(steps.values())}
    if job.superposition:
        points = result["points"]
        admittance = [complex(point["conductance"], point["susceptance"]) for point in points]
        singles = {point["on"][0]: admittance[index] for index, point in enumerate(points[1:], 1)
                   if index <= min(job.copies, SINGLES)}
        codes = [(point["on"], admittance[index]) for index, point in enumerate(points)
                 if min(job.copies, SINGLES) < index < len(points) - 1]
        result["superposition"] = superposition_errors(admittance[0], admittance[-1], singles, codes)
    (Path(runs) / job.name / RESULT).write_text(json.dumps(result, indent=1))
    return result


def load_results(runs):
    results = {}
    for path in sorted(Path(runs).glob("*/" + RESULT)):
        try:
            result = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise BankCostError("%s is not a result: %s" % (path, error)) from None
        if "name" in result:
            results[result["name"]] = result
    return results


# TABLE
def states_seconds(result):
    return sum(point["op_s"] + point.get("ac_s", 0.0) for point in result["points"])


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def cost_row(results, tag):
    row = {}
    if "load_" + tag in results:
        row["load"] = results["load_" + tag]["wall_s"]
    cv = results.get("cv_" + tag)
    if cv is not None:
        off, on = cv["points"]
        row.update({"cv OFF": off["op_s"] + off["ac_s"], "cv ON": on["op_s"] + on["ac_s"], "cv wall": cv["wall_s"]})
    for name, label in (("steps_", "steps"), ("steps_opiter_", "opiter")):
        steps = results.get(name + tag)
        if steps is not None:
            row.update({label + " op+ac": states_seconds(steps),
                        label + " per point": states_seconds(steps) / len(steps["points"]),
                        label + " wall": steps["wall_s"]})
    for step in (10, 20):
        stress = results.get("stress%d_%s" % (step, tag))
        if stress is not None:
            row["stress %dp s/ns" % step] = stress["seconds_per_ns"]
            row["stress %dp wall" % step] = stress["wall_s"]
    return row


def detail_row(results, tag):
    row = {}
    cv = results.get("cv_" + tag)
    if cv is not None:
        for point, state in zip(cv["points"], ("OFF", "ON")):
            row.update({state + " op": point["op_s"], state + " ac": point["ac_s"],
                        state + " op it": point["op_iterations"], state + " ac it": point["ac_iterations"]})
        row["cv check"] = sum(point["check_s"] for point in cv["points"])
    for name, label in (("steps_", "steps"), ("steps_opiter_", "opiter")):
        steps = results.get(name + tag)
        if steps is not None:
            row[label + " op it/pt"] = mean(point["op_iterations"] for point in steps["points"])
            row[label + " ac/(op+ac)"] = sum(point["ac_s"] for point in steps["points"]) / states_seconds(steps)
    for step in (10, 20):
        stress = results.get("stress%d_%s" % (step, tag))
        if stress is not None:
            nanoseconds = stress["after_ramp_s"] / stress["seconds_per_ns"]
            row["stress %dp it/ns" % step] = stress["after_ramp_iterations"] / nanoseconds
    return row


def markdown(title, rows, exponents):
    """A markdown table of rows by copy count, with growth exponents under the time columns."""
    rows = {copies: row for copies, row in rows.items() if row}
    if not rows:
        return []
    columns = []
    for row in rows.values():
        columns += [name for name in row if name not in columns]
    lines = ["### " + title, "", "| N | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for copies, row in rows.items():
        lines.append("| %d | " % copies + " | ".join("%.3g" % row[name] if name in row else "-"
                                                     for name in columns) + " |")
    if exponents and len(rows) >= 2:
        overall, steps = [], []
        for name in columns:
            counts = [copies for copies in rows if name in rows[copies]]
            if len(counts) < 2:
                overall.append("-")
                steps.append("-")
                continue
            times = [rows[copies][name] for copies in counts]
            overall.append("%.2f" % growth(counts, times)[0])
            steps.append(" ".join("%.2f" % exponent for _, _, exponent in step_exponents(counts, times)))
        lines.append("| exponent | " + " | ".join(overall) + " |")
        lines.append("| by step | " + " | ".join(steps) + " |")
    return lines + [""]


def table(results):
    lines = []
    for corner in ("tt", "ss_cold"):
        tags = {copies: "%s_n%02d" % (corner, copies) for copies in COPIES}
        lines += markdown("%s, seconds on one thread" % corner,
                          {copies: cost_row(results, tag) for copies, tag in tags.items()}, True)
        lines += markdown("%s, op and ac apart, iterations" % corner,
                          {copies: detail_row(results, tag) for copies, tag in tags.items()}, False)

    rows = []
    for copies in sorted(set(NODESET_COPIES + CORNER_COPIES)):
        for name, label in (("cv_tt_n%02d", "with"), ("cv_repeat_tt_n%02d", "with, again"),
                            ("cv_nonodeset_tt_n%02d", "without")):
            result = results.get(name % copies)
            if result is not None:
                off, on = result["points"]
                rows.append("| %d | %s | %.3g | %.3g | %d | %d | %s |" % (
                    copies, label, off["op_s"], on["op_s"], off["op_iterations"], on["op_iterations"],
                    result["wells_check"]))
    if rows:
        lines += ["### cv op at tt, with and without nodesets", "",
                  "| N | nodesets | OFF op s | ON op s | OFF op it | ON op it | wells |", "|---" * 7 + "|"]
        lines += rows + [""]

    for name, result in sorted(results.items()):
        if "superposition" in result and result.get("wells_check") == "passed":
            figures = result["superposition"]
            lines += ["### Superposition, %s" % name, "",
                      "LSB %.4f fF, worst C error %.3g LSB, worst Q error %.3g (relative), over %d codes."
                      % (figures["lsb_ff"], figures["c_error_lsb"], figures["q_error_relative"], CODES), ""]
    failed = ["%s: %s" % (name, result["wells_check"]) for name, result in sorted(results.items())
              if result.get("wells_check", "passed") != "passed"]
    if failed:
        lines += ["### Wells checks that failed", ""] + ["- " + line for line in failed] + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yancap.analysis.bank_cost",
                                     description="run time of decks of N copies of the unit cell in parallel")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the run folders (default %s)" % RUNS)
    parser.add_argument("--only", nargs="*", help="names of the jobs to run (default all)")
    parser.add_argument("--table", action="store_true", help="only write the table of the finished runs")
    parser.add_argument("--cores", default=",".join(map(str, CORES)), help="cores to pin the runs to")
    arguments = parser.parse_args(argv)
    runs = arguments.runs
    runs.mkdir(parents=True, exist_ok=True)

    if not arguments.table:
        jobs = [job for job in campaign() if not arguments.only or job.name in arguments.only]
        unknown = set(arguments.only or ()) - {job.name for job in jobs}
        if unknown:
            print("bank_cost: no job %s" % ", ".join(sorted(unknown)), file=sys.stderr)
            return 1
        numbers = arguments.cores.split(",")
        if not 1 <= len(numbers) <= 2 or not all(number.isdigit() for number in numbers):
            print("bank_cost: give one or two cores, not %r" % arguments.cores, file=sys.stderr)
            return 1
        try:
            spice = spice_folder(runs)
            wells_text = WELLS.read_text()
        except (BankCostError, OSError) as error:
            print("bank_cost: %s" % error, file=sys.stderr)
            return 1
        cores = queue.Queue()
        for core in numbers:
            cores.put(int(core))

        # The longest runs go first, so that the two cores finish together.
        jobs.sort(key=lambda job: job.copies * {"steps": 90, "stress": 40, "cv": 3, "load": 1}[job.kind],
                  reverse=True)
        failed = 0
        with ThreadPoolExecutor(cores.qsize()) as pool:
            futures = {pool.submit(execute, job, runs, spice, cores, wells_text): job for job in jobs}
            for future in as_completed(futures):
                job = futures[future]
                try:
                    result = future.result()
                    print("%s: wall %.2f s" % (job.name, result["wall_s"]), flush=True)
                    # A run off its operating point times a circuit that is not the bank's.
                    if result.get("wells_check", "passed") != "passed":
                        raise BankCostError(result["wells_check"])
                except BankCostError as error:
                    failed += 1
                    print("%s: %s" % (job.name, error), file=sys.stderr, flush=True)
        if failed:
            print("bank_cost: %d runs failed" % failed, file=sys.stderr)

    try:
        text = table(load_results(runs))
    except BankCostError as error:
        print("bank_cost: %s" % error, file=sys.stderr)
        return 1
    (runs / "timings.md").write_text(text)
    print(text)
    return 1 if not arguments.table and failed else 0


if __name__ == "__main__":
    sys.exit(main())
