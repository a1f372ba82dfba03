"""ngspice decks, runs and corners"""

import os
import queue
import re
import subprocess
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import journal

LIMITS = Path("signoff/ifguard.limits.toml")
BUILT_LIB = Path("build/lib")


class SimulationError(RuntimeError):
    pass


class CornerError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: Path


def read_corners(path=LIMITS):
    """Return the corners of the locked limits file, each with the path of its built Liberty."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"missing limits file {path}")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}")
    corners = []
    for entry in limits.get("corner", []):
        try:
            libs = entry["lib"]
            if len(libs) != 1:
                raise CornerError(f"{path}: corner {entry['name']} names {len(libs)} Liberty files, not one")
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  BUILT_LIB / Path(libs[0]).name))
        except KeyError as error:
            raise CornerError(f"{path}: a corner has no {error.args[0]}")
    if not corners:
        raise CornerError(f"{path} names no corner")
    return corners


# Model files of the kit, loaded by path because $PDK names another kit on this machine
def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise SimulationError(f"no ngspice models under {path}")
    return path


OSDI = ("psp103.osdi", "psp103_nqs.osdi")
OPTIONS = "method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=1"
TIMEOUT = 600

# Lines of an ngspice log that void a run
FATAL = re.compile(
    r"^\s*(error|fatal)\b|unable to find|simulation interrupted|timestep too small|"
    r"no simulations run|singular matrix|could not find|aborted|unknown (model|subckt)",
    re.IGNORECASE)


def model_loads():
    """Return the control block that loads the kit's PSP models before the circuit."""
    lines = [".control"]
    for name in OSDI:
        osdi = kit_root() / "osdi" / name
        if not osdi.is_file():
            raise SimulationError(f"missing kit model {osdi}")
        lines.append(f"pre_osdi {osdi}")
    return lines + [".endc"]


def header(title, corner, netlist):
    """Return the first lines of a deck: title, model loads, corner section, temperature and netlist."""
    models = kit_root()
    return [f"* {title}"] + model_loads() + [
        f".lib {models / 'models' / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".temp {corner.temp}",
        f".option {OPTIONS}",
        f'.include "{Path(netlist).resolve()}"',
    ]


def signoff_header(title, header, netlists):
    """Return the first lines of a deck that sign-off runs: title, model loads, sign-off's header and netlists."""
    lines = [f"* {title}"] + model_loads() + [f'.include "{Path(header).resolve()}"', f".option {OPTIONS}"]
    return lines + [f'.include "{Path(netlist).resolve()}"' for netlist in netlists]


def run(deck, folder, timeout=TIMEOUT):
    """Run one deck in batch mode in its own folder, with one thread and HOME pointing at that folder."""
    folder = Path(folder)
    deck_path = folder / "deck.sp"
    deck_path.write_text("\n".join(deck) + "\n")
    env = dict(os.environ, HOME=str(folder.resolve()), OMP_NUM_THREADS="1")
    started, cpu, killed = time.time(), None, threading.Event()

    # Wait for the process itself, so that its own CPU time can be journalled
    try:
        with open(folder / "stdout.txt", "w") as out, open(folder / "stderr.txt", "w") as err:
            try:
                process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, env=env, stdout=out,
                                           stderr=err, text=True)
            except FileNotFoundError:
                raise SimulationError("ngspice is not on PATH")
            timer = threading.Timer(timeout, lambda: (killed.set(), process.kill()))
            timer.start()
            try:
                _, status, usage = os.wait4(process.pid, 0)
            finally:
                timer.cancel()
            process.returncode = os.waitstatus_to_exitcode(status)
            cpu = usage.ru_utime + usage.ru_stime
    finally:
        journal.record("ngspice", time.time() - started, *journal.analyses(deck), cpu=cpu, detail=folder)
    if killed.is_set():
        raise SimulationError(f"ngspice took longer than {timeout} s in {folder}")
    log = (folder / "stdout.txt").read_text() + (folder / "stderr.txt").read_text()
    (folder / "ngspice.log").write_text(log)
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode} in {folder}: {first_fatal(log)}")
    fatal = first_fatal(log)
    if fatal:
        raise SimulationError(f"ngspice reported '{fatal}' in {folder}")
    return log


def cores():
    """Return the cores that this process may run on, the size of an ngspice pool."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def first_fatal(log):
    for line in log.splitlines():
        if FATAL.search(line):
            return line.strip()
    return ""


def read_table(path, columns):
    """Read a wrdata file of one time column and the named vectors; every line must parse."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path}; the run stopped early")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path} is empty")
    names = lines[0].split()
    if names != ["time"] + list(columns):
        raise SimulationError(f"{path}: header {names} is not time {' '.join(columns)}")
    data = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            if len(words) != len(names):
                raise ValueError
            values = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path}:{number}: unreadable line: {line.strip()}")
        for name, value in zip(names, values):
            data[name].append(value)
    if len(data["time"]) < 2:
        raise SimulationError(f"{path} holds fewer than two samples")
    return data


PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)(\s+(from|to|at|targ|trig)\s*=.*)?\s*$")


def read_printed(log, names):
    """Return the named values that the deck printed as 'name = number', each exactly once."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.group(1), match.group(2)
        if name in found:
            raise SimulationError(f"{name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise SimulationError(f"unreadable value of {name}: {line.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"ngspice printed no {', '.join(missing)}")
    return found


# Phases of a session's CPU time, by the first word of each command
PHASES = ("load", "operating point", "transient", "output", "setting")
PHASE_WORDS = {"op": "operating point", "tran": "transient", "wrdata": "output", "meas": "output",
               "print": "output", "let": "output", "rusage": "output"}


def phase_of(text):
    words = text.split()
    return PHASE_WORDS.get(words[0].lower() if words else "", "setting")


class Session:
    """One ngspice process in pipe mode, driven a command at a time, so that its models load once for many runs.

    Each command is followed by an echo of a marker, and its output is read up to that marker within the
    timeout; a fatal line in any output fails the session. A thread reads the output into a queue, because a
    select on the pipe misses lines that Python has already buffered.
    """

    def __init__(self, deck, folder, timeout=TIMEOUT):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.timeout = timeout
        self.count = 0
        self.started = time.time()
        self.analyses = [0, 0]
        (self.folder / "deck.sp").write_text("\n".join(deck) + "\n")
        self.log = open(self.folder / "ngspice.log", "w")
        env = dict(os.environ, HOME=str(self.folder.resolve()), OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, env=env, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                            bufsize=1)
        except FileNotFoundError:
            raise SimulationError("ngspice is not on PATH")
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self.read, daemon=True)
        self.reader.start()
        self.phases = {phase: 0.0 for phase in PHASES}
        self.command("set num_threads=1", phase="load")

    def read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, text, phase=None):
        """Run one command; return its output lines. Its CPU time is added to its phase, by default that of its
        first word."""
        self.count += 1
        before = self.cpu() or 0.0
        for index, found in enumerate(journal.analyses(text.splitlines())):
            self.analyses[index] += found
        marker = f"ifguard_done_{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulationError(f"ngspice in {self.folder} stopped before '{text}'")
        lines = []
        deadline = time.time() + self.timeout
        while True:
            try:
                line = self.lines.get(timeout=max(0.0, deadline - time.time()))
            except queue.Empty:
                self.close()
                raise SimulationError(f"ngspice took longer than {self.timeout} s on '{text}' in {self.folder}")
            if line is None:
                raise SimulationError(f"ngspice in {self.folder} ended during '{text}'")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line.rstrip("\n"))
        self.phases[phase or phase_of(text)] += max(0.0, (self.cpu() or before) - before)
        fatal = first_fatal("\n".join(lines))
        if fatal:
            raise SimulationError(f"ngspice reported '{fatal}' on '{text}' in {self.folder}")
        return lines

    def printed(self, text, names):
        """Run a command that prints 'name = number' lines and return the named values."""
        return read_printed("\n".join(self.command(text)), names)

    def cpu(self):
        """Return the CPU time of the live process in seconds, from /proc, or None where it cannot be read."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        except (OSError, IndexError, ValueError):
            return None

    def close(self):
        if self.started is not None:
            cpu = self.cpu() if self.process.poll() is None else None
            journal.record("ngspice", time.time() - self.started, *self.analyses, cpu=cpu, detail=self.folder)
            self.started = None
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
