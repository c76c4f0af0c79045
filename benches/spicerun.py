"""ngspice runs for the command benches: one deck a folder, one thread, the corner's header and the blocks."""
import os
import re
import subprocess
import sys

KIT_OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n" + "".join(
    f"osdi {os.path.join(KIT_OSDI, m)}\n" for m in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))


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
        r = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=d,
                           stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        log = open(os.path.join(d, "run.log"), errors="replace").read()
        if r.returncode != 0 or re.search(r"^\s*(Error|error):", log, re.M) or "simulation(s) aborted" in log:
            if not must_pass:
                return d, None
            sys.stderr.write(log[-1500:])
            sys.exit(f"{self.bench}: ngspice failed in {d}")
        vals = {}
        for m in re.finditer(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)", log, re.M):
            vals[m.group(1).lower()] = float(m.group(2))
        return d, vals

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

    def bits(self, name, code, width):
        """Static control bits name0..name{width-1}, each through a kit inverter."""
        return "\n".join(self.drive(f"{name}{i}", self.vdd if (code >> i) & 1 else 0) for i in range(width))

    def seen(self, vals):
        """Prints the temperature and supply that the simulator reported (kind models checks neither)."""
        for k in ("sim_temp_c", "sim_vdd_v"):
            if k not in vals:
                sys.exit(f"{self.bench}: the deck did not report {k}")
        print(f"corner_temp_c = {vals['sim_temp_c']:.1f}")
        print(f"corner_vdd_v = {vals['sim_vdd_v']:.4f}")
