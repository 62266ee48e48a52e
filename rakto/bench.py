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


def run_ngspice(deck_path, log_path, cpu_seconds):
    """Run one deck in batch mode, one thread; return the CPU seconds it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=handle,
                                stderr=subprocess.STDOUT, cwd=deck_path.parent,
                                timeout=cpu_seconds)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = Path(log_path).read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|aborted",
                                           text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck_path.name}, see {log_path}")
    return used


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
    run_ngspice(deck, folder / "vtp.log", 300)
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


