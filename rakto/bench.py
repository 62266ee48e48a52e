"""Shared parts of the whole-circuit benches"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from rakto import measure
from rakto.measure import PHASES

ROOT = Path(__file__).resolve().parent.parent
# rakto_core is the extracted layout, in $SIGNOFF_NETLIST
LEVELS = ["spice/rakto_capture.spice", "spice/rakto_top.spice",
          "build/logic/rakto_ctrl.spice"]
VTP_CURRENT_PER_SQUARE = 100e-9
TOP_MARGIN_V = 0.15
EDGE_PS = 100.0

class BenchError(Exception):
    """A simulation of the bench failed."""


PREFIX = ["bench"]


def log(message):
    print(f"[{PREFIX[0]}] {message}", file=sys.stderr, flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {', '.join(missing)}")
    for level in LEVELS:
        if not (ROOT / level).is_file():
            raise BenchError(f"missing netlist {level}: run make first")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


def run_ngspice(deck_path, log_path, stops=0):
    """Run one deck in batch mode, one thread; return the CPU seconds it took.

    A deck that pauses at breakpoints of its own passes stops, the number of
    conditions it sets, or None when that number follows the run. ngspice reports
    each met condition as an interrupted simulation, so exactly one such line is
    accepted for each, and any other error fails.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=handle,
                                stderr=subprocess.STDOUT, cwd=deck_path.parent)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = Path(log_path).read_text(errors="replace")
    met = len(re.findall(r"condition met: stop", text))
    pause = r"^\s*(?:tran )?simulation interrupted\s*$"
    paused = len(re.findall(pause, text, re.MULTILINE))
    rest = re.sub(pause, "", text, flags=re.MULTILINE)
    if result.returncode != 0 or (stops is not None and met > stops) or paused != met or \
            re.search(r"^\s*Error|simulation interrupted|aborted", rest,
                      re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck_path.name}, see {log_path}")
    return used


def logged_value(log_path, name):
    """A number that a deck echoed as 'name value' into its log."""
    found = re.findall(rf"^{name}\s+([-+0-9.eE]+)\s*$", Path(log_path).read_text(errors="replace"),
                       re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{log_path} holds {len(found)} values of {name}, expected one")
    return float(found[0])


# supply current of each part of the macro, by instance of rakto_top
PARTS = {"xrefin": "refin", "xcore": "cells", "xfbref": "fbbuf", "xfbtap5": "fbbuf",
         "xfbline": "fbbuf", "xpfd": "pfd", "xcp": "pump", "xbias": "bias", "xctrl": "logic",
         "xcapture": "capture", "xtrimn0": "logic", "xtrimn1": "logic", "xtrimn2": "logic",
         "xtrimn3": "logic", "xtrimn4": "logic"}


def part_names():
    return list(dict.fromkeys(PARTS.values()))


def sensed_top(text, vdd):
    """rakto_top with the supply of each part from a source of its own, named vsense_PART.

    Each part gets a vdd source from its own supply net to VSS in place of VPWR, so
    the currents split by part and the circuit is otherwise unchanged. Every
    instance that has a VPWR port must belong to a part of PARTS. A 0 V source in
    series with each part would keep VPWR, but with those sources the operating
    point of the whole circuit fails to converge and the first gear step fails.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    parts = []
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and "VPWR" in fields[1:-1]:
            name = fields[0].lower()
            if name not in PARTS:
                raise BenchError(f"rakto_top instance {fields[0]} belongs to no supply part")
            part = PARTS[name]
            fields = [f"vpwr_{part}" if field == "VPWR" else field for field in fields]
            parts.append(part)
            line = " ".join(fields)
        if fields and fields[0].lower() == ".ends":
            out += [f"vsense_{part} vpwr_{part} VSS {vdd}" for part in dict.fromkeys(parts)]
        out.append(line)
    missing = sorted(set(PARTS.values()) - set(parts))
    if missing:
        raise BenchError(f"rakto_top has no instance of part {', '.join(missing)}")
    return "\n".join(out) + "\n"


def load_pmos(netlist):
    """Model, W and L of the vctrl-gated load PMOS of rakto_dcell."""
    text = Path(netlist).read_text().lower()
    match = re.search(r"^\.subckt\s+rakto_dcell\s+(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError("rakto_dcell is not in the netlist")
    body = match.group(1).replace("\n+", " ")
    for line in body.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].startswith("x") and "pfet" in fields[5] \
                and fields[2] == "vctrl":
            width = re.search(r"\bw=([0-9.e+-]+)", line)
            length = re.search(r"\bl=([0-9.e+-]+)", line)
            if width and length:
                return fields[5], float(width.group(1)), float(length.group(1))
    raise BenchError("no vctrl-gated PMOS found in rakto_dcell")


def load_threshold(header, netlist, folder, vdd):
    """|Vtp| of the load PMOS at this corner, by constant current per square."""
    model, width, length = load_pmos(netlist)
    current = VTP_CURRENT_PER_SQUARE * width / length
    deck = folder / "vtp.sp"
    deck.write_text(f"""load threshold
.include {header}
vsupply vsupply 0 {vdd}
xload gate gate vsupply vsupply {model} w={width} l={length} ad={width * 0.29} as={width * 0.29} pd={2 * (width + 0.29)} ps={2 * (width + 0.29)}
iload gate 0 {current}
.control
op
let vtp = v(vsupply) - v(gate)
echo "vtp_found $&vtp"
.endc
.end
""")
    run_ngspice(deck, folder / "vtp.log")
    found = re.search(r"vtp_found\s+([0-9.e+-]+)", (folder / "vtp.log").read_text())
    if not found:
        raise BenchError("the threshold run printed no value")
    return float(found.group(1))


def pwl(points):
    return " ".join(f"{when:.3f}p {level:.4f}" for when, level in points)


PHASE_NODES = [f"xtop.ph{index}_" for index in range(PHASES)] + ["xtop.d32_"]


def phase_differences():
    """ngspice lines that form dphN = p - n for phases 0 to 31 and dummy phase 32."""
    return "\n".join(f"let dph{index} = v({node}p) - v({node}n)"
                     for index, node in enumerate(PHASE_NODES))


def phase_saves():
    return " ".join(f"v({node}p) v({node}n)" for node in PHASE_NODES)


def phase_chain(vectors, time_ps):
    """Rising differential crossings of phases 0 to 31 and dummy phase 32."""
    return [measure.crossings(time_ps, vectors[f"dph{index}"]) for index in range(PHASES + 1)]


def release_time(vectors, vdd):
    time_ps = vectors["time"] * 1e12
    falls = measure.crossings(time_ps, vectors["v(xtop.lf_rst)"], rising=False, level=vdd / 2)
    if falls.size == 0:
        raise BenchError("the loop reset was never released")
    return float(falls[0]), int(falls.size)


