import os
import re
import resource
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
NGSPICE = "ngspice"
LIMITS = Path("signoff/vco.limits.toml")
INDUCTOR = Path("models/inductor2.lib")
PROCESSES = ("tt", "ss", "ff")
PARASITIC = {None: "typ", "typ": "typ", "wcs": "wcs", "bcs": "bcs"}

PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)")
ERROR_LINE = re.compile(r"^(Error|ERROR)\b|\bfailed!?$|simulation\(s\) aborted|doAnalyses: ")


class SpiceError(RuntimeError):
    pass


def specification(limits=LIMITS):
    try:
        return tomllib.loads(Path(limits).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the specification {limits}: {error}") from None


def corner_names(limits=LIMITS):
    """The corners of the specification, in its order."""
    names = [table.get("name") for table in specification(limits).get("corner", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise SpiceError(f"{limits} names no corners")
    return names


def corner(name, limits=LIMITS):
    """The named corner of the specification, with its process, temperature, supply and parasitic corners."""
    document = specification(limits)
    for table in document.get("corner", []):
        if table.get("name") != name:
            continue
        process = table.get("process")
        if process not in PROCESSES:
            raise SpiceError(f"{limits}: corner {name} has process {process!r}, not one of {', '.join(PROCESSES)}")
        for key in ("res", "cap"):
            if table.get(key) not in PARASITIC:
                raise SpiceError(f"{limits}: corner {name} has {key} {table.get(key)!r}")
        return {"name": name, "process": process, "temp": float(table["temp"]), "vdd": float(table["vdd"]),
                "res": PARASITIC[table.get("res")], "cap": PARASITIC[table.get("cap")]}
    raise SpiceError(f"{limits} has no corner {name}")


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    ngspice = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (ngspice / "models" / "cornerMOSlv.lib").is_file():
        raise SpiceError(f"no {KIT} ngspice models under PDK_ROOT ({root})")
    return ngspice


def header(point, params=None):
    """Model libraries, temperature and parameters of one corner, as a deck outside sign-off needs them."""
    models = kit_models() / "models"
    lines = [
        f".lib {models / 'cornerMOSlv.lib'} mos_{point['process']}",
        f".lib {models / 'cornerRES.lib'} res_{point['res']}",
        f".lib {models / 'cornerCAP.lib'} cap_{point['cap']}",
        f".temp {point['temp']:g}",
        f".param vdd={point['vdd']:g}",
    ]
    lines += [f".param {name}={value:g}" for name, value in (params or {}).items()]
    lines.append(f'.include "{INDUCTOR.resolve()}"')
    return "\n".join(lines) + "\n"


def run(folder, name, text, timeout=None, prefix=()):
    """Run one deck in batch mode in its folder; an ngspice error or a non-zero exit raises."""
    if shutil.which(NGSPICE) is None:
        raise SpiceError(f"{NGSPICE} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit_models() / ".spiceinit"
    if not (folder / ".spiceinit").exists():
        shutil.copy(spiceinit, folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([*prefix, NGSPICE, "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck}: ngspice did not finish within {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    for line in log.splitlines():
        if ERROR_LINE.search(line.strip()):
            raise SpiceError(f"{deck}: ngspice reported: {line.strip()}")
    if result.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {result.returncode}, see {name}.log")
    return result.stdout


def printed(text, names, where):
    """The named figures of a batch run's output, each finite; a missing or unreadable one raises."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"{where}: cannot read '{line.strip()}'") from None
    for name in names:
        if name not in found:
            raise SpiceError(f"{where}: ngspice printed no {name}")
        if not np.isfinite(found[name]):
            raise SpiceError(f"{where}: ngspice printed {name} = {found[name]}")
    return found


def read_raw(path):
    """{vector name: float64 array} from an ngspice binary raw file of real data."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path} is not a binary raw file")
    head = data[:marker].decode("ascii", "replace").splitlines()
    fields, names, listing = {}, [], False
    for line in head:
        if listing:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1])
                continue
            listing = False
        key, _, value = line.partition(":")
        if key == "Variables":
            listing = True
        else:
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise SpiceError(f"{path} holds complex data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path} has no readable variable or point count") from None
    if len(names) != count:
        raise SpiceError(f"{path} lists {len(names)} variables, not {count}")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size < count * points:
        raise SpiceError(f"{path} holds {body.size} values, not {count} x {points}")
    table = body[:count * points].reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def number(text):
    """A SPICE number with its scale suffix (8u, 2.1e-6, 1meg)."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise SpiceError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)



def cpu_seconds():
    """CPU time of this process and of the ngspice runs it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
