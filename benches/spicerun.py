"""ngspice runs for the command benches: one deck a folder, one thread, the corner's header and the blocks."""
import os
import re
import subprocess
import sys
import threading
import time

KIT_OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n" + "".join(
    f"osdi {os.path.join(KIT_OSDI, m)}\n" for m in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))


# SPICE_JOBS caps the ngspice runs that one bench process has going at once (unset: as many as its pools ask)
# The loop bench's chain of runs (preparation, settling, then the ten-cycle run) is the longest of the
# sign-off run, so the other benches' runs yield the cores to it.
NICE = {"loop": 0}
NICE_OTHERS = 10
_jobs = int(os.environ.get("SPICE_JOBS", "0") or 0)
_slots = threading.BoundedSemaphore(_jobs) if _jobs > 0 else None
_record = threading.Lock()
_active = {}


def _log(folder, line):
    with _record, open(os.path.join(folder, "progress.log"), "a") as fh:
        fh.write(f"{time.strftime('%H:%M:%S')} {line}\n")


def _position(d):
    """Simulated time a deck has reached, from the position file that its control loop rewrites."""
    try:
        now, stop = open(os.path.join(d, "position")).read().split()[:2]
        return f" at {float(now) * 1e6:.3f} of {float(stop) * 1e6:.3f} us"
    except (OSError, ValueError):
        return ""


def _heartbeat():
    while True:
        time.sleep(60)
        with _record:
            runs = list(_active.items())
        for folder in {f for f, _, _ in (v for _, v in runs)}:
            busy = [f"{name}{_position(d)} ({(time.monotonic() - t0) / 60:.1f} min)"
                    for name, (f, d, t0) in runs if f == folder]
            _log(folder, "running " + ", ".join(busy))


threading.Thread(target=_heartbeat, daemon=True).start()


def _steps(vals, log):
    if vals and "steps" in vals:
        return int(vals["steps"])
    m = re.findall(r"(?:No\. of Data Rows|Transient timepoints)\s*[:=]\s*(\d+)", log)
    return int(m[-1]) if m else 0


class Corner:
    """The corner that signoff set: its folder, supply, temperature, header and the blocks' netlist."""

    def __init__(self, bench):
        self.bench = bench
        self.root = os.getcwd()
        self.run = os.environ.get("SIGNOFF_DIR") or os.path.join(self.root, "build", bench)
        self.name = os.environ.get("SIGNOFF_CORNER", "typ")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            sys.exit(f"{bench}: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
        os.makedirs(self.run, exist_ok=True)
        self.header = open(header).read()
        self.cells = open(netlist).read() + "\n" + open(os.path.join(self.root, "circuits", "pll.sp")).read()

    def ngspice(self, name, text, extra=None, must_pass=True):
        """Runs one deck in its own folder; returns (folder, {name: value}) from its 'name = value' lines.
        With must_pass False a failed run returns (folder, None) instead of ending the bench."""
        d = os.path.join(self.run, name)
        os.makedirs(d, exist_ok=True)
        files = {".spiceinit": SPICEINIT, "header.spice": self.header, "cells.spice": self.cells,
                 "deck.sp": text}
        files.update(extra or {})
        for f, body in files.items():
            with open(os.path.join(d, f), "w") as fh:
                fh.write(body)
        returncode, wall, cpu = self._spawn(name, d)
        log = open(os.path.join(d, "run.log"), errors="replace").read()
        failed = returncode != 0 or re.search(r"^\s*(Error|error):", log, re.M) or re.search(r"simulation(\(s\))? aborted", log)
        vals = {}
        for m in re.finditer(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.])",
                             log, re.M):
            vals[m.group(1).lower()] = float(m.group(2))
        steps = _steps(vals, log)
        with _record, open(os.path.join(self.run, "runs.csv"), "a") as fh:
            fh.write(f"{name},{wall:.1f},{cpu:.1f},{steps},{int(bool(failed))}\n")
        if failed or wall > 20:
            _log(self.run, f"{name} {'failed' if failed else 'done'}: {steps} steps, {wall / 60:.1f} min, "
                           f"{cpu / 60:.1f} CPU min")
        if failed:
            if not must_pass:
                return d, None
            sys.stderr.write(log[-1500:])
            sys.exit(f"{self.bench}: ngspice failed in {d}")
        return d, vals

    def _spawn(self, name, d):
        """One ngspice run, within SPICE_JOBS; returns its exit code, wall seconds and CPU seconds (user and
        system, from the kernel's record of that child alone)."""
        if _slots:
            _slots.acquire()
        try:
            t0 = time.monotonic()
            with _record:
                _active[name] = (self.run, d, t0)
            nice = NICE.get(self.bench, NICE_OTHERS)
            proc = subprocess.Popen(["nice", "-n", str(nice), "ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=d,
                                    stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
            _, status, usage = os.wait4(proc.pid, 0)
            proc.returncode = os.waitstatus_to_exitcode(status)
            return proc.returncode, time.monotonic() - t0, usage.ru_utime + usage.ru_stime
        finally:
            with _record:
                _active.pop(name, None)
            if _slots:
                _slots.release()

    def operating_point(self, name, decks, check):
        """The first of decks (op-only decks, see op_script) whose operating point passes check; returns
        ({node: volts}, the number of decks that failed before it) or (None, that number) when none did."""
        i = -1
        for i, text in enumerate(decks):
            d, vals = self.ngspice(name if i == 0 else f"{name}_try{i}", text, must_pass=False)
            if vals is None:
                continue
            try:
                state = op_state(os.path.join(d, "op.raw"))
            except (OSError, ValueError):
                continue
            if check(state):
                return state, i
        return None, i + 1

    def note(self, line):
        """A line in the corner's progress.log, beside those of its runs."""
        _log(self.run, line)

    def kit_cells(self):
        """An .include of the kit's standard cells where no listed block brought them, else nothing."""
        if re.search(r"^\s*\.subckt\s+sg13g2_inv_1\s", self.cells, re.M | re.I):
            return ""
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                           "spice", "sg13g2_stdcell.spice")
        if not os.path.isfile(kit):
            sys.exit(f"{self.bench}: the kit's standard cells are not at {kit}")
        return f".include {kit}\n"

    def drive(self, node, level):
        """A control input through a kit inverter, as pll_ctrl drives it (an ideal source on a latch
        input stalls the time step). level: a number in volts or a source specification."""
        src = f"{self.vdd - level}" if isinstance(level, (int, float)) else level
        return f"v{node} {node}_b vss {src}\nxd{node} {node} {node}_b vdd vss sg13g2_inv_1"

    def hold(self, node, level):
        """A control input that stays at one level for the whole run, through 1.5 kOhm: a kit inv_1's
        output holds it through 1.0 kOhm low and 1.7 kOhm high at typ, and nothing switches on it."""
        return f"v{node} {node}_s vss {level}\nr{node} {node}_s {node} 1.5k"

    def bits(self, name, code, width, held=False):
        """Static control bits name0..name{width-1}, each through a kit inverter, or with held through the
        resistor of hold()."""
        put = self.hold if held else self.drive
        return "\n".join(put(f"{name}{i}", self.vdd if (code >> i) & 1 else 0) for i in range(width))

    def seen(self, vals):
        """Prints the temperature and supply that the simulator reported (kind models checks neither)."""
        for k in ("sim_temp_c", "sim_vdd_v"):
            if k not in vals:
                sys.exit(f"{self.bench}: the deck did not report {k}")
        print(f"corner_temp_c = {vals['sim_temp_c']:.1f}")
        print(f"corner_vdd_v = {vals['sim_vdd_v']:.4f}")


# The whole pfdcp's operating point fails in gmin and source stepping at some held values and not at
# others 10 uV away, and the transient op that ngspice then falls back on drops .ic. From a .nodeset of
# every node at the same state's own operating point it converges at once, so a run first finds that
# point in short op-only runs and its transients start from nodesets there.


def op_script(alters):
    """Control lines of an op-only run: the alters that set the state, a transient of one 1 ps step (its
    first point is the operating point, with .ic) and every node written to op.raw."""
    return list(alters) + ["tran 1e-12 1e-12 0 1e-12", "write op.raw"]


def op_state(raw):
    """{node: volts} at an op-only run's operating point, every node of the netlist as simulated, less
    the models' inner nodes (names with '#')."""
    import pllwave
    w = pllwave.read_raw(raw)
    return {k[2:-1]: float(v[0]) for k, v in w.items() if k.startswith("v(") and "#" not in k}


def nodesets(state, deck, skip=()):
    """.nodeset lines for a state's nodes, less those that the deck's own voltage sources (behavioural ones
    too) drive and skip. Only nodes that the simulated netlist had are named, so a netlist with other
    inner nodes (an extracted layout) gets nodesets for those it has."""
    driven = set()
    for line in deck.splitlines():
        words = line.split()
        if len(words) >= 3 and (words[0][0] in "vV" or words[0][0] in "bB" and "v=" in line.lower()):
            driven.update(w.lower() for w in words[1:3])
    skip = {n.lower() for n in skip} | driven | {"0"}
    return "\n".join(f".nodeset v({n})={v:.6g}" for n, v in state.items() if n.lower() not in skip)


def checked_tran(tran, node, value, tol):
    """Control lines: tran, then quit with an error when it gave no time point (its operating point
    failed) or node started more than tol from value (the transient op, which drops .ic): the run stops
    at its first failed operating point instead of running on."""
    return [tran, "let npts_checked = length(time)", 'set npts_checked = "0$&npts_checked"',
            "if $npts_checked < 2", "quit 1", "end",
            f"let off_checked = abs(v({node})[0] - {value:.6f})", f"if off_checked > {tol:g}", "quit 1", "end"]
