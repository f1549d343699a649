import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from kahtune.pex.kit import magicrc

MAGIC_LIMIT_S = 900

SCRIPT = """\
crashbackups stop
if {{[catch {{
drc off
gds readonly true
gds read "{gds}"
if {{[cellname list exists "{cell}"] eq 0}} {{ error "cell {cell} is not in the GDS" }}
load "{cell}"
select top cell
expand
{probes}
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract do capacitance
extract do coupling
extract no resistance
extract do aliases
extract all
ext2spice -o "{spice}"
}} problem]}} {{ puts "PEX_ERROR $problem" }} else {{ puts "PEX_DONE" }}
quit -noprompt
"""

PROBE = """\
box values {x1} {y1} {x2} {y2}
select area {layer}
puts "PEX_NODE {name} [getnode]"
select clear
"""


class MagicError(RuntimeError):
    pass


@dataclass
class Probe:
    name: str
    layer: str
    box: tuple


@dataclass
class Netlist:
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    nodes: dict = field(default_factory=dict)


def run(gds, cell, workdir, probes=()):
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise MagicError(f"no GDS at {gds}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spice = workdir / f"{cell}.magic.spice"
    spice.unlink(missing_ok=True)

    probe_text = "".join(
        PROBE.format(name=p.name, layer=p.layer, x1=p.box[0], y1=p.box[1], x2=p.box[2], y2=p.box[3])
        for p in probes
    )
    script = workdir / "extract.tcl"
    script.write_text(SCRIPT.format(gds=gds, cell=cell, spice=spice.name, probes=probe_text))

    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script.resolve())]
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=MAGIC_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"Magic did not finish within {MAGIC_LIMIT_S} s on {gds}") from error
    log = result.stdout + result.stderr
    (workdir / "extract.log").write_text(log)

    problem = re.search(r"PEX_ERROR (.*)", log)
    if problem:
        raise MagicError(f"Magic failed on {gds}: {problem.group(1)} (log in {workdir / 'extract.log'})")
    if result.returncode != 0 or "PEX_DONE" not in log or not spice.is_file():
        raise MagicError(f"Magic did not write a netlist for {cell} (exit {result.returncode}, log in {workdir / 'extract.log'})")

    netlist = parse(spice.read_text(), cell)
    for probe in probes:
        found = re.search(rf"PEX_NODE {re.escape(probe.name)} (\S+)", log)
        if not found:
            raise MagicError(f"Magic found no {probe.layer} under {probe.name} at {probe.box}")
        netlist.nodes[probe.name] = found.group(1)
    return netlist


def parse(text, cell):
    lines = []
    for raw in text.splitlines():
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())

    netlist = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if words[1] != cell:
                raise MagicError(f"Magic wrote subcircuit {words[1]}, expected {cell}")
            netlist = Netlist(ports=words[2:])
        elif head == ".ends":
            break
        elif netlist is None:
            continue
        elif head.startswith("x"):
            netlist.devices.append(words)
        elif head.startswith("c"):
            if len(words) != 4:
                raise MagicError(f"unread capacitor line from Magic: {line}")
            netlist.capacitors.append((words[1], words[2], farads(words[3])))
        else:
            raise MagicError(f"unread line from Magic: {line}")
    if netlist is None:
        raise MagicError(f"no subcircuit {cell} in Magic's netlist")
    return netlist


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "": 1.0}


def farads(value):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnua]?)F?", value)
    if not found:
        raise MagicError(f"unread capacitance {value}")
    return float(found.group(1)) * SUFFIX[found.group(2)]
