"""An interactive ngspice session driven through its pipe mode, one command batch at a time."""

import os
import subprocess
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


class SessionError(RuntimeError):
    """ngspice ended early or reported an error."""


MARK = "@@done@@"


class Ngspice:
    """One interactive ngspice session fed through its pipe mode."""

    def __init__(self, deck, folder, log="ngspice.log"):
        self.log = open(os.path.join(folder, log), "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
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
