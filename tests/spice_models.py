"""Run a testbench deck in ngspice with the SG13G2 models and read its measures."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

CORNERS = {
    "tt": ("mos_tt", "cap_typ"),
    "ss": ("mos_ss", "cap_wcs"),
    "ff": ("mos_ff", "cap_bcs"),
    "sf": ("mos_sf", "cap_typ"),
    "fs": ("mos_fs", "cap_typ"),
}

PASSIVE_CORNERS = ("typ", "bcs", "wcs")

OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

# Lines that mean a run or a measure went wrong. A failed measure keeps its old value, so it
# must never reach a test as a number.
ERROR_PATTERNS = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\bfailed!?", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"can't find model", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
]

MEASURE_LINE = re.compile(
    r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s*$|\s+\w+\s*=)"
)

INCLUDE_LINE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not models.is_dir():
        raise SpiceError(f"SG13G2 ngspice models not found under {models} (set PDK_ROOT)")
    return models


def model_lines(corner="tt", mismatch=False, cap=None, res=None):
    """Model lines for a process corner. cap and res, when given, cross the passives against it."""
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}, expected one of {sorted(CORNERS)}")
    mos, cap_section = CORNERS[corner]
    for name, value in (("cap", cap), ("res", res)):
        if value is not None and value not in PASSIVE_CORNERS:
            raise SpiceError(f"unknown {name} corner {value!r}, expected one of {list(PASSIVE_CORNERS)}")
    if cap is not None:
        cap_section = f"cap_{cap}"
    if mismatch:
        mos += "_mismatch"
    models = pdk_root() / "models"
    libraries = [("cornerMOSlv.lib", mos), ("cornerCAP.lib", cap_section)]
    if res is not None:
        libraries.append(("cornerRES.lib", f"res_{res}"))
    lines = []
    for name, section in libraries:
        path = models / name
        if not path.is_file():
            raise SpiceError(f"model library missing: {path}")
        lines.append(f".lib {path} {section}")
    return lines


def write_spiceinit(folder):
    osdi = pdk_root() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI_MODELS:
        path = osdi / f"{name}.osdi"
        if not path.is_file():
            raise SpiceError(f"OSDI model missing: {path}")
        lines.append(f"osdi {path}")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def absolute_includes(text, base):
    """Rewrite relative .include and .lib paths against the deck's own folder."""
    out = []
    for line in text.splitlines():
        match = INCLUDE_LINE.match(line)
        if match:
            head, name, tail = match.groups()
            bare = name.strip("\"'")
            if not os.path.isabs(bare) and not bare.startswith("$"):
                resolved = (base / bare).resolve()
                if not resolved.exists():
                    raise SpiceError(f"{line.strip()}: {resolved} does not exist")
                line = f"{head}{resolved}{tail}"
        out.append(line)
    return "\n".join(out) + "\n"


def prepare_deck(path, corner="tt", temp=27, mismatch=False, params=None, seed=None, cap=None, res=None):
    """Return the deck text with model lines, temperature and parameters after its title line."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"deck not found: {path}")
    text = path.read_text()
    if not text.strip():
        raise SpiceError(f"deck is empty: {path}")
    if not re.search(r"^\s*\.end\s*$", text, re.IGNORECASE | re.MULTILINE):
        raise SpiceError(f"deck has no .end line: {path}")
    title, _, body = text.partition("\n")
    if re.search(r"^\s*\.lib\s+\S*corner(MOSlv|CAP)\.lib", body, re.IGNORECASE | re.MULTILINE):
        raise SpiceError(f"{path} loads corner models itself; leave them to run_deck")
    header = model_lines(corner, mismatch, cap, res)
    header.append(f".temp {float(temp)}")
    # rndseed in .spiceinit does not reach the kit's agauss draws, the seed option does
    if seed is not None:
        header.append(f".option seed={int(seed)}")
    body = absolute_includes(body, path.parent.resolve())

    # Overrides replace values on the deck's own .param lines, so the deck keeps its defaults
    # when run by hand
    lines = body.splitlines()
    for name, value in (params or {}).items():
        pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*[^\s{{}}]+", re.IGNORECASE)
        count = 0
        for index, line in enumerate(lines):
            if re.match(r"\s*\.param\b", line, re.IGNORECASE):
                lines[index], found = pattern.subn(f"{name}={value}", line)
                count += found
        if count == 0:
            raise SpiceError(f"parameter {name} is not set by a .param line in {path}")
    return title + "\n" + "\n".join(header) + "\n" + "\n".join(lines) + "\n"


def check_log(log, returncode, deck):
    problems = [line.strip() for line in log.splitlines() if any(p.search(line) for p in ERROR_PATTERNS)]
    if returncode != 0:
        problems.insert(0, f"ngspice exited with status {returncode}")
    if problems:
        raise SpiceError(f"{deck}: " + "; ".join(problems[:10]))


def run_deck(path, corner="tt", temp=27, mismatch=False, params=None, timeout=600, seed=None, cap=None, res=None):
    """Run one deck in a fresh folder and return the log text. Raises on any error.

    With mismatch=True the kit draws every device's mismatch, and seed fixes the draw.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice not found on PATH")
    deck = prepare_deck(path, corner, temp, mismatch, params, seed, cap, res)
    with tempfile.TemporaryDirectory(prefix="spice_") as folder:
        write_spiceinit(folder)
        deck_path = Path(folder, Path(path).name)
        deck_path.write_text(deck)
        env = dict(os.environ, SPICE_USERINIT_DIR=folder)
        try:
            result = subprocess.run(
                [ngspice, "-b", deck_path.name],
                cwd=folder,
                env=env,
                capture_output=True,
                text=True,
                timeout=timeout,
            )
        except subprocess.TimeoutExpired as exc:
            raise SpiceError(f"{path}: ngspice ran past {timeout} s") from exc
    log = result.stdout + result.stderr
    check_log(log, result.returncode, path)
    return log


def measures(log):
    """Collect 'name = value' lines from an ngspice log. Raises if there are none."""
    found = {}
    for line in log.splitlines():
        match = MEASURE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    if not found:
        raise SpiceError("no measures in the ngspice log")
    return found


def parse_crossing(text):
    """Read a crossing written as PROCESS/PASSIVES/VDD/TEMP, for example ff/wcs/1.08/85.

    PASSIVES is the corner of the MIM capacitors and the resistors together.
    """
    parts = text.strip().split("/")
    if len(parts) != 4:
        raise SpiceError(f"crossing {text!r} is not PROCESS/PASSIVES/VDD/TEMP")
    process, passives, vdd, temp = parts
    if process not in CORNERS:
        raise SpiceError(f"crossing {text!r}: unknown process {process!r}, expected one of {sorted(CORNERS)}")
    if passives not in PASSIVE_CORNERS:
        raise SpiceError(f"crossing {text!r}: unknown passive corner {passives!r}, expected one of {list(PASSIVE_CORNERS)}")
    try:
        vdd, temp = float(vdd), float(temp)
    except ValueError as exc:
        raise SpiceError(f"crossing {text!r}: supply and temperature must be numbers") from exc
    if not 0.5 <= vdd <= 2.0 or not -60 <= temp <= 175:
        raise SpiceError(f"crossing {text!r}: {vdd} V or {temp} C is out of range")
    return {"corner": process, "cap": passives, "res": passives, "vdd": vdd, "temp": temp}
