# ---------------------------------------------------------------------------
# sim.py    corners, deck headers and ngspice runs
# ---------------------------------------------------------------------------

import os
import re
import resource
import shutil
import subprocess
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
MODELS = {p: PDK_ROOT / f"asap7/models/ngspice/7nm_{p.upper()}.pm" for p in ("tt", "ss", "ff")}
LIMITS = ROOT / "signoff/watchlock.limits.toml"
CIRCUITS = ROOT / "circuits"


class SimError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    def at(self, temp=None, vdd=None, **params):
        merged = dict(self.params)
        merged.update(params)
        return Corner(self.name, self.process,
                      self.vdd if vdd is None else vdd,
                      self.temp if temp is None else temp, merged)


def corners():
    data = tomllib.loads(LIMITS.read_text())
    return {c["name"]: Corner(c["name"], c["process"], c["vdd"], c["temp"], dict(c.get("params", {})))
            for c in data["corner"]}


# ---------------------------------------------------------------------------
# Deck header
# ---------------------------------------------------------------------------

def header_text(corner: Corner, seed=1):
    lines = [f"* {corner.name}",
             f".include {MODELS[corner.process]}",
             f".option seed={seed}",
             f".temp {corner.temp}",
             f".param vdd={corner.vdd}"]
    lines += [f".param {key}={value}" for key, value in corner.params.items()]
    return "\n".join(lines) + "\n"


def cells():
    """The leaf blocks that the sign-off configuration lists."""
    data = tomllib.loads((ROOT / "signoff/watchlock.toml").read_text())
    return data["library"]["cells"]


def netlist_text(blocks=None):
    return "".join(f'.include "{CIRCUITS / block}.sp"\n' for block in (blocks or cells()))


@dataclass
class Context:
    corner: Corner
    workdir: Path
    header: Path
    netlist: Path
    under_signoff: bool


def context(corner_name="tt", workdir=None, temp=None, vdd=None, blocks=None, **params):
    """Header and netlist from signoff when it runs the bench, else written here."""
    if "SIGNOFF_HEADER" in os.environ:
        env = os.environ
        extra = {k[len("SIGNOFF_"):].lower(): float(v) for k, v in env.items()
                 if k in ("SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_WSCALE")}
        corner = Corner(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]),
                        float(env["SIGNOFF_TEMP"]), extra)
        return Context(corner, Path(env["SIGNOFF_DIR"]), Path(env["SIGNOFF_HEADER"]),
                       Path(env["SIGNOFF_NETLIST"]), True)
    corner = corners()[corner_name].at(temp=temp, vdd=vdd, **params)
    workdir = Path(workdir or ROOT / "build/runs" / corner.name)
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(header_text(corner))
    netlist = workdir / "cells.spice"
    netlist.write_text(netlist_text(blocks))
    return Context(corner, workdir, header, netlist, False)


def corner_arguments(parser):
    """--corner, --temp, --vdd and --at NAME=VALUE for a bench run outside sign-off."""
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="temperature in C, the corner's own by default")
    parser.add_argument("--vdd", type=float, help="supply in V, the corner's own by default")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="a corner parameter such as wscale=2, repeatable")


def at_params(items):
    """Corner parameters from NAME=VALUE strings; an unknown name or a garbled value raises."""
    params = {}
    for item in items:
        name, sep, value = item.partition("=")
        if not sep or name not in ("rscale", "cscale", "wscale"):
            raise SimError(f"--at {item}: expected rscale, cscale or wscale = number")
        try:
            params[name] = float(value)
        except ValueError:
            raise SimError(f"--at {item}: {value!r} is not a number") from None
    return params


def run_folder(args):
    """Run folder name of a corner with its settings, tt_wscale_2 and the like."""
    parts = [args.corner]
    if args.temp is not None:
        parts.append(f"temp_{args.temp:g}")
    if args.vdd is not None:
        parts.append(f"vdd_{args.vdd:g}")
    parts += [f"{name}_{value:g}" for name, value in sorted(at_params(args.at).items())]
    return "_".join(parts)


def bench_context(args, bench, blocks=None, workdir=None):
    """Context of a bench run outside sign-off from corner_arguments."""
    folder = workdir or ROOT / "build" / bench / run_folder(args)
    return context(args.corner, workdir=Path(folder).resolve(), temp=args.temp, vdd=args.vdd,
                   blocks=blocks, **at_params(args.at))


def corner_header(ctx: Context, temp=None, vdd=None, name="header", **params):
    """A header for the same corner at another temperature, supply or parameter."""
    corner = ctx.corner.at(temp=temp, vdd=vdd, **params)
    path = ctx.workdir / f"{name}.spice"
    path.write_text(header_text(corner))
    return path, corner


# ---------------------------------------------------------------------------
# Testbench files
# ---------------------------------------------------------------------------

BENCHES = ROOT / "benches"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


def testbench(name, folder, includes, params=None, deck=None):
    """Deck of benches/tb_<name>.sp written into folder.

    A testbench includes header.spice, cells.spice and the like by bare file
    name, so that it runs alone from a folder that holds them. Each key of
    includes names such a line and must appear exactly once; its value is the
    file put there. Each key of params must name exactly one .param line of
    the file, whose value is replaced.
    """
    source = BENCHES / f"tb_{name}.sp"
    if not source.exists():
        raise SimError(f"no testbench {source}")
    text = source.read_text()
    for bare, path in includes.items():
        pattern = re.compile(rf"^\.include\s+{re.escape(bare)}\s*$", re.MULTILINE | re.IGNORECASE)
        text, count = pattern.subn(lambda _: f".include {Path(path).resolve()}", text)
        if count != 1:
            raise SimError(f"{source.name}: {count} lines include {bare}, expected one")
    for key, value in (params or {}).items():
        pattern = re.compile(rf"^(\.param\s+{re.escape(key)}\s*=\s*)(\S+)", re.MULTILINE | re.IGNORECASE)
        text, count = pattern.subn(lambda m: f"{m.group(1)}{value}", text)
        if count != 1:
            raise SimError(f"{source.name}: {count} .param lines set {key}, expected one")
    path = Path(folder) / (deck or f"tb_{name}.sp")
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

SPICEINIT = f"set num_threads=1\nosdi {OSDI}\n"
FATAL = re.compile(r"(^\s*Error|error:|aborted|Timestep too small|"
                   r"simulation\(s\) aborted|no such vector|doAnalyses:|"
                   r"could not find a valid modelname|unknown subckt)", re.IGNORECASE | re.MULTILINE)

# ngspice reports these, carries on and exits 0. After a failed operating
# point every value read still holds the last Newton iterate, and a d_cosim
# instance that did not load its logic holds its outputs low, so no bench may
# excuse them.
OP_FAILED = re.compile(r"^(DC solution failed|(?:op|dc|ac|noise|tf|sens|pz|disto) simulation\(s\) aborted)",
                       re.MULTILINE)
COSIM_FAILED = re.compile(r"Unable to open input file|Cannot open shared library|d_cosim failed to load"
                          r"|mismatched XSPICE/co-simulator|no entry function in")


def log_errors(text, allowed=(), skipped=()):
    """Errors in an ngspice log.

    A FATAL match is excused by a string of allowed within 200 characters of
    it, or by a string of skipped that the log holds at the match itself. A
    failed operating point or a co-simulator that did not load is never
    excused.
    """
    never = [m.group(0) for pattern in (OP_FAILED, COSIM_FAILED) for m in pattern.finditer(text)]
    hits = [m.group(0) for m in FATAL.finditer(text)
            if not any(a in text[max(0, m.start() - 200):m.end() + 200] for a in allowed)
            and not any(text.startswith(s, m.start()) for s in skipped)]
    return never + hits


def run(deck: Path, allowed=()):
    """Run one deck in its folder; any error in the log raises.

    There is no wall-clock limit here: the sign-off bench's minutes bound
    the whole bench, and a slower machine must not fail a run that would end.
    """
    deck = Path(deck)

    # Parallel runs may share a folder, so .spiceinit is replaced whole.
    init = deck.parent / ".spiceinit"
    if not init.exists() or init.read_text() != SPICEINIT:
        staged = init.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
        staged.write_text(SPICEINIT)
        staged.replace(init)
    log = deck.with_suffix(".log")
    code, text = ngspice(deck.name, deck.parent)
    log.write_text(text)
    hits = log_errors(text, allowed)
    if code != 0 or hits:
        raise SimError(f"{deck.name}: ngspice exit {code}, {hits[:3]}; see {log}")
    return text


def ngspice(deck, folder):
    """Exit code and log, stdout then stderr, of one batch run of deck in folder.

    ngspice often hangs at the end of a run whose co-simulator did not load,
    so the run is killed at the first line that reports it. stdout is line
    buffered for this, since its lines would otherwise arrive at the end.
    """
    for tool in ("stdbuf", "ngspice"):
        if shutil.which(tool) is None:
            raise SimError(f"{tool} is not on PATH")
    proc = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    out, err = [], []

    def read(stream, lines):
        for line in stream:
            lines.append(line)
            if COSIM_FAILED.search(line):
                proc.kill()

    readers = [threading.Thread(target=read, args=pair) for pair in ((proc.stdout, out), (proc.stderr, err))]
    for reader in readers:
        reader.start()
    for reader in readers:
        reader.join()
    # The kill above polls first and may already have reaped the run, whose
    # time then goes uncounted here.
    if proc.returncode is None:
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
        _usage.seconds = thread_cpu() + usage.ru_utime + usage.ru_stime
    return proc.returncode, "".join(out) + "".join(err)


# ---------------------------------------------------------------------------
# d_cosim
# ---------------------------------------------------------------------------

def cosim_card(name, simulation, sim_args=(), **params):
    """A d_cosim model card whose file paths keep their case.

    ngspice lowercases every deck line. On a code model's .model line it keeps
    the case of quoted text only when the line holds exactly one pair of
    quotes, and a continuation line is lowercased whole. The one string that
    may hold capital letters therefore stands alone on the .model line.
    """
    simulation, sim_args = str(simulation), [str(arg) for arg in sim_args]
    strings = [simulation] + sim_args
    if any('"' in s or "\n" in s for s in strings):
        raise SimError(f"d_cosim {name}: a quote or line break in {strings}")
    cased = [s for s in strings if s != s.lower()]
    if len(cased) > 1 or (cased and cased[0] in sim_args and len(sim_args) > 1):
        raise SimError(f"d_cosim {name}: {cased} would lose their case")

    quoted = {"simulation": f'"{simulation}"'}
    if sim_args:
        quoted["sim_args"] = "[" + " ".join(f'"{arg}"' for arg in sim_args) + "]"
    first = "sim_args" if cased and cased[0] in sim_args else "simulation"
    lines = [f".model {name} d_cosim {first}={quoted.pop(first)}"]
    lines += [f"+ {key}={value}" for key, value in {**quoted, **params}.items()]
    return "\n".join(lines) + "\n"


_usage = threading.local()


def thread_cpu():
    """CPU time of the simulators that this thread has waited for."""
    return getattr(_usage, "seconds", 0.0)


def cpu_seconds():
    """CPU time of this process and of the simulators it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def measures(text):
    """Values of .meas and print lines, name = number."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return found
