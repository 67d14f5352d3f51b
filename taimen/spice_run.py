"""Run folder, kit header and cell netlist of a command bench, and ngspice runs in it."""

import os
import re
import subprocess
import threading
from pathlib import Path

# one thread a run, and the kit's settings as signoff runs its own decks
# (the kit's long PMOS needs nomodcheck at ss and 125 C)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n"
FAILURE_MARKERS = ("Error:", "error:", "FATAL", "Timestep too small", "can not be reused")


def wrap_lines(words, width=100):
    """SPICE card split into continuation lines of at most width characters."""
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line]


def wrap(words, width=100):
    return "\n".join(wrap_lines(words, width))


class RunError(RuntimeError):
    pass


def workers(default, variable="TAIMEN_WORKERS"):
    """Runs a bench keeps going at once: default, or fewer where the variable says so."""
    text = os.environ.get(variable, "")
    if not text:
        return default
    if not text.isdigit() or int(text) < 1:
        raise RunError(f"{variable} is {text!r}, not a whole number from 1")
    return min(default, int(text))


class Corner:
    """Where and how a command bench simulates, from signoff's environment or options."""

    def __init__(self, folder, header, netlist, vdd, temp, name="tt"):
        self.folder = Path(folder).resolve()
        if not self.folder.is_dir():
            raise RunError(f"no run folder {self.folder}")
        for path in (header, netlist):
            if not path or not Path(path).is_file():
                raise RunError(f"missing {path}")
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.name = name
        self.cpu_seconds = 0.0
        self.lock = threading.Lock()
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    @classmethod
    def from_environment(cls, args):
        """SIGNOFF_* variables first, then the options of a run by hand."""
        folder = os.environ.get("SIGNOFF_DIR") or args.folder
        if not folder:
            raise RunError("no run folder: set SIGNOFF_DIR or give --folder")
        header = os.environ.get("SIGNOFF_HEADER") or args.header
        netlist = os.environ.get("SIGNOFF_NETLIST") or args.netlist
        if not header or not netlist:
            raise RunError("SIGNOFF_HEADER and SIGNOFF_NETLIST (or --header, --netlist) are needed")
        vdd = os.environ.get("SIGNOFF_VDD") or args.vdd
        temp = os.environ.get("SIGNOFF_TEMP") or args.temp
        if vdd is None or temp is None:
            raise RunError("SIGNOFF_VDD and SIGNOFF_TEMP (or --vdd, --temp) are needed")
        name = os.environ.get("SIGNOFF_CORNER") or args.corner or "tt"
        return cls(folder, header, netlist, vdd, temp, name)

    def cell_text(self):
        return self.netlist.read_text(errors="replace")

    def run(self, name, deck):
        """Run one deck in the folder; returns the log text and the child's CPU seconds."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=self.folder,
                                       stdout=output, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            code = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu_seconds += seconds
        text = log.read_text(errors="replace")
        if code != 0 or any(marker in text for marker in FAILURE_MARKERS):
            raise RunError(f"ngspice run {name} failed, see {log}")
        return text, seconds


# NETLIST EDITS
def subckt_block(text, cell):
    """(header lines, body lines) of one subcircuit in a netlist's text."""
    lines = text.splitlines()
    start = None
    for index, line in enumerate(lines):
        if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I):
            start = index
            break
    if start is None:
        raise RunError(f"the netlist holds no subcircuit {cell}")
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    header = lines[start:end]
    stop = end
    while stop < len(lines) and not re.match(r"\.ends\b", lines[stop], re.I):
        stop += 1
    if stop == len(lines):
        raise RunError(f"subcircuit {cell} has no .ends")
    return header, lines[end:stop]


def joined(body):
    """Body lines with their continuation lines joined."""
    result = []
    for line in body:
        if line.startswith("+") and result:
            result[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            result.append(line.strip())
    return result


def ports_of(header):
    words = " ".join(line.lstrip("+") for line in header).split()
    return [word for word in words[2:] if "=" not in word]


def instances(body):
    """{name (lower case): (nodes, model, parameter text)} of the X devices of a body."""
    found = {}
    for line in joined(body):
        if not line[0] in "xX":
            continue
        words = line.split()
        for index, word in enumerate(words[1:], 1):
            if "=" in word or word.lower().startswith("sky130_fd_pr__"):
                break
        else:
            continue
        if "=" in words[index]:
            continue
        found[words[0].lower()] = (words[1:index], words[index], " ".join(words[index + 1:]))
    return found


def derived_cell(text, cell, new_name, extra_ports=(), edit=None):
    """A copy of a subcircuit under a new name, with inner nets brought out as ports.

    edit, when given, maps the list of joined body lines to a new list.
    """
    header, body = subckt_block(text, cell)
    lines = joined(body)
    nets = set()
    for line in lines:
        nets.update(word.lower() for word in line.split()[1:])
    for port in extra_ports:
        if port.lower() not in nets:
            raise RunError(f"{cell} has no net {port} to bring out")
    if edit is not None:
        lines = edit(lines)
    ports = ports_of(header) + list(extra_ports)
    out = []
    for first in range(0, len(ports), 12):
        out.append(("+ " if first else f".subckt {new_name} ") + " ".join(ports[first:first + 12]))
    return "\n".join(out + lines + [f".ends {new_name}"]) + "\n"
