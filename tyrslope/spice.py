"""ngspice runs for the command benches, inside the folder that signoff gives them."""

import os
import re
import subprocess

SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                         r"interrupted due to error|could not find|unable to open|source stepping failed", re.I | re.M)


class SpiceError(Exception):
    pass


def signoff_environment(*extra):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", *extra)
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def run(deck_text, folder, name):
    """Write and run one deck; any error line, a failed operating point or a non-zero exit fails it."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    found = SPICE_ERROR.search(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed in {name}: {reason}; see {log}")
    return log


def figures(log_path):
    """Lines 'name = number' that a deck echoed; a garbled number is an error."""
    found = {}
    with open(log_path) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)\s*$", line)
            if match:
                try:
                    found[match[1]] = float(match[2])
                except ValueError:
                    raise SpiceError(f"unreadable figure line: {line.strip()}") from None
    return found
