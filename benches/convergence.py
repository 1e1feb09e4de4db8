#!/usr/bin/env python3
"""Compare two adc bench outputs, the bench's reltol and a tighter one (make convergence)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from itaso import convergence  # noqa: E402


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: convergence.py LOOSER_OUTPUT TIGHTER_OUTPUT")
    try:
        runs = []
        for path in argv[1:]:
            with open(path) as handle:
                runs.append(convergence.read_figures(handle.read()))
        for path, figures in zip(argv[1:], runs):
            print("%s: reltol %g" % (path, convergence.figure(figures, "reltol", path)))
        if not runs[1]["reltol"] < runs[0]["reltol"]:
            raise convergence.ConvergenceError("the second run's reltol is not the tighter one")
        rows, held = convergence.compare(*runs)
    except (OSError, convergence.ConvergenceError) as error:
        sys.exit("convergence: %s" % error)
    print(convergence.report(rows))
    print("convergence = %s" % ("held" if held else "MOVED"))
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
