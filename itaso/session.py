"""An interactive ngspice session driven through its pipe mode, one command batch at a time."""

import fcntl
import os
import subprocess
import threading
from collections import namedtuple

Signoff = namedtuple("Signoff", "folder header netlist vdd temp vref")


def signoff_environment(bench, environ=None):
    """The run folder, header, netlist, supply, temperature and reference that signoff gives a
    command bench. A missing or garbled one ends the bench with its name in the message."""
    environ = os.environ if environ is None else environ
    try:
        return Signoff(environ["SIGNOFF_DIR"], environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"],
                       float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"]),
                       float(environ.get("SIGNOFF_VREF") or 1.0))
    except (KeyError, ValueError) as error:
        raise SystemExit("%s: missing or bad signoff environment: %s" % (bench, error))


def mismatch_seed(bench, environ=None):
    """The mismatch seed of this run: None for the nominal run (SIGNOFF_SEED empty), else the
    sample's seed (a positive integer). A missing or garbled SIGNOFF_SEED ends the bench."""
    environ = os.environ if environ is None else environ
    if "SIGNOFF_SEED" not in environ:
        raise SystemExit("%s: missing signoff environment: SIGNOFF_SEED" % bench)
    text = environ["SIGNOFF_SEED"]
    if text == "":
        return None
    if not (text.isascii() and text.isdigit()) or int(text) < 1:
        raise SystemExit("%s: bad SIGNOFF_SEED %r: neither empty (nominal) nor a seed" % (bench, text))
    return int(text)


class SessionError(RuntimeError):
    """ngspice ended early or reported an error."""


MARK = "@@done@@"

# The kit wraps every transistor in a subcircuit whose bins' model cards are copied for each
# instance (about 1 MB of text a transistor), so a whole-converter ngspice holds 1.6 GB and its
# device loops chase pointers through it. jemalloc keeps blocks of one size together: the adc
# deck's first 10 us at tt (the deck of signoff sim of 2026-12-27, extracted slice) ran its
# transient in 164 s against 225 s with glibc's allocator, four runs side by side, with the same
# 13021 iterations and a byte-identical record (doc/failures.md, CI past its time on a slower
# machine). It changes where ngspice's memory lies, not what ngspice computes.
ALLOCATOR = "/usr/lib/x86_64-linux-gnu/libjemalloc.so.2"


def ngspice_environment(environ=None, allocator=ALLOCATOR):
    """The environment for an ngspice run: the caller's, with jemalloc preloaded ahead of any
    library already preloaded. A missing allocator is an error, not a slower run."""
    environ = dict(os.environ if environ is None else environ)
    if not os.path.isfile(allocator):
        raise SessionError("the allocator %s is missing (Debian package libjemalloc2)" % allocator)
    preload = environ.get("LD_PRELOAD", "").split()
    environ["LD_PRELOAD"] = " ".join([allocator] + [item for item in preload if item != allocator])
    return environ

# A whole-converter ngspice holds about 1.6 GB, and several benches start them while CI runs, so
# a start that comes in the middle of a run waits for room: one at a time, under a lock that all
# the benches share, until the machine has FREE_KB available, and holding the lock until the new
# process has taken READY_KB (or ended), so that the next start sees what this one took.
MEMORY_LOCK = "/tmp/itaso-ngspice-start.lock"
FREE_KB = 4_000_000
READY_KB = 1_000_000


def available_kb(meminfo="/proc/meminfo"):
    """MemAvailable in kB; an unreadable or garbled file is an error."""
    with open(meminfo) as handle:
        for line in handle:
            name, _, value = line.partition(":")
            if name == "MemAvailable":
                fields = value.split()
                if len(fields) != 2 or fields[1] != "kB" or not fields[0].isdigit():
                    raise SessionError("%s: garbled MemAvailable line %r" % (meminfo, line.strip()))
                return int(fields[0])
    raise SessionError("%s has no MemAvailable line" % meminfo)


def resident_kb(pid):
    """VmRSS of a process in kB, 0 once it has ended."""
    try:
        with open("/proc/%d/status" % pid) as handle:
            for line in handle:
                if line.startswith("VmRSS:"):
                    return int(line.split()[1])
    except FileNotFoundError:
        pass
    return 0


def start_large(argv, free_kb=FREE_KB, ready_kb=READY_KB, **options):
    """Popen(argv) for a whole-converter ngspice, started only when the machine has room for it."""
    pause = threading.Event()
    with open(MEMORY_LOCK, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        while available_kb() < free_kb:
            pause.wait(5)
        process = subprocess.Popen(argv, **options)
        while process.poll() is None and resident_kb(process.pid) < ready_kb:
            pause.wait(1)
    return process


class Ngspice:
    """One interactive ngspice session fed through its pipe mode."""

    def __init__(self, deck, folder, log="ngspice.log", large=False):
        self.log = open(os.path.join(folder, log), "w")
        start = start_large if large else subprocess.Popen
        self.process = start(
            ["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1, env=ngspice_environment())
        self.run("echo start")

    def run(self, commands):
        self.process.stdin.write(commands + "\necho " + MARK + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SessionError("ngspice ended early; see %s" % os.path.basename(self.log.name))
            self.log.write(line)
            if line.strip() == MARK:
                break
            lines.append(line)
        text = "".join(lines)
        for line in lines:
            lowered = line.lower()
            if "error" in lowered or "fatal" in lowered or "singular" in lowered:
                self.log.flush()
                raise SessionError("ngspice: " + line.strip())
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=30)
        finally:
            self.log.close()
