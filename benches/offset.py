#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset.py   Decision offset of one mismatch sample at 1.2 V
# ----------------------------------------------------------------------------

import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import flip_point as fp  # noqa: E402
from make_decks import fixture_instance  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" \
    / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

REFERENCE = 1.200           # V, neighbours and first run

# ----------------------------------------------------------------------------
# Timing (ns)
# ----------------------------------------------------------------------------
# Each race starts from the precharge operating point, not from a supply ramp.
# One ramp run a sample records every node with ctrl low, and the race decks
# give those voltages as .nodeset. The operating point then keeps the latches
# in their precharge state and solves the pixel lines exactly, so the lines
# are settled through 20 kohm whatever their time constant, and a race needs
# neither the ramp nor the microsecond of settling behind it.

RAMP = 10.0                 # supplies of the precharge run
PRECHARGE = 40.0            # end of the precharge run, ctrl low throughout
PRECHARGE_MAX_STEP = 0.5    # a 5 ns cap stopped a slow sample's ramp with "timestep too small"
RELEASE = 0.5               # ctrl rise after the operating point
EDGE = 0.1
EVALUATE = 20.0             # ctrl high
READ_BEFORE_FALL = 1.0
READ = RELEASE + EDGE + EVALUATE - READ_BEFORE_FALL
STOP = READ + 0.05
PRINT_STEP = 0.05
MAX_STEP = 0.2              # race step cap

CENTRE = "xfix.xtile.xcentre"
MUTEX_INPUTS = {
    "first": f"{CENTRE}.first",
    "centre_first": f"{CENTRE}.centre_first",
    "last": f"{CENTRE}.last",
    "centre_last": f"{CENTRE}.centre_last",
}
FLAGS = ["flag_max", "flag_min"]
SOURCE_NODES = {"0", "supply", "load_supply", "driver_supply", "ctrl_source", "test_source"} \
    | {f"pixel_source{k}" for k in range(9)} | {f"force_source{k}" for k in range(9)}

# log lines that void a run
FATAL = ("timestep too small", "singular matrix", "iteration limit reached",
         "transient op failed", "no convergence")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def includes(header, netlist):
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        f".include {ROOT}/benches/fixture.spice",
        f".include {ROOT}/benches/loads_race.spice",
        f".include {ROOT}/build/pex/line_load.spice",
        f".include {ROOT}/cells/tile.spice",
        f".include {ROOT}/cells/centre.spice",
    ]


def precharge_deck(header, netlist):
    """Supply ramp with ctrl low; only the last nanosecond is kept."""
    lines = ["* offset bench, precharge state"] + includes(header, netlist) + [
        "",
        f"v_supply  supply        0 pwl(0 0 {RAMP:g}n {{vdd}})",
        f"v_load    load_supply   0 pwl(0 0 {RAMP:g}n {{vdd}})",
        f"v_driver  driver_supply 0 pwl(0 0 {RAMP:g}n {{vdd}})",
        "v_ctrl    ctrl_source   0 0",
        "v_test    test_source   0 0",
    ]
    lines += [f"v_pixel{k}  pixel_source{k} 0 {REFERENCE}" for k in range(9)]
    lines += fixture_instance()
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        f"tran {PRINT_STEP:g}n {PRECHARGE:g}n {PRECHARGE - 1:g}n {PRECHARGE_MAX_STEP:g}n",
        "write precharge.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def race_deck(header, netlist):
    """The circuit of every race, with the centre at the reference.

    The races themselves are commands of one ngspice session (race_commands),
    so the kit's models and the netlist are read once a sample.
    """
    lines = ["* offset bench, races from the precharge operating point"] + includes(header, netlist) + [
        ".include precharge.nodeset",
        "",
        "v_supply  supply        0 {vdd}",
        "v_load    load_supply   0 {vdd}",
        "v_driver  driver_supply 0 {vdd}",
        f"v_ctrl    ctrl_source   0 pwl(0 0 {RELEASE:g}n 0 {RELEASE + EDGE:g}n {{vdd}})",
        "v_test    test_source   0 0",
    ]
    lines += [f"v_pixel{k}  pixel_source{k} 0 {REFERENCE}" for k in range(9)]
    lines += fixture_instance()
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({net})" for net in MUTEX_INPUTS.values()) + " v(flag_max) v(flag_min)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def race_commands(vdd, centre):
    """One release with the centre at its level, flags read 1 ns before ctrl falls."""
    lines = [
        f"alter v_pixel0 dc={centre:.7f}",
        f"tran {PRINT_STEP:g}n {STOP:g}n 0 {MAX_STEP:g}n",
    ]
    for name, net in MUTEX_INPUTS.items():
        lines.append(f"meas tran {name} when v({net})={vdd / 2:g} rise=1 td={RELEASE:g}n")
    for flag in FLAGS:
        lines.append(f"meas tran {flag} find v({flag}) at={READ:g}n")
    return lines


# ----------------------------------------------------------------------------
# Precharge state
# ----------------------------------------------------------------------------

def read_state(text):
    """Node voltages at the last point of an ASCII raw file.

    Device-internal nodes (with '#') and branch currents are left out.
    """
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise fp.FlipError("precharge state: not an ASCII raw file") from None
    variables = [line.split() for line in lines[start + 1:start + 1 + count]]
    if len(variables) != count or any(len(v) < 3 for v in variables):
        raise fp.FlipError("precharge state: variable list is cut short")

    tokens = " ".join(lines[values_at + 1:]).split()
    if not tokens or len(tokens) % (count + 1):
        raise fp.FlipError(f"precharge state: {len(tokens)} values do not fill points of {count}")
    last = tokens[-count:]
    state = {}
    for (_, name, kind), text_value in zip(variables, last):
        if kind != "voltage" or "#" in name or not (name.startswith("v(") and name.endswith(")")):
            continue
        try:
            state[name[2:-1]] = fp.finite(float(text_value), name)
        except ValueError:
            raise fp.FlipError(f"precharge state: cannot read {name} = '{text_value}'") from None
    return state


def nodeset(state, vdd):
    """.nodeset lines for every node the deck does not drive."""
    for flag in FLAGS:
        if flag not in state:
            raise fp.FlipError(f"precharge state has no {flag}")
        if fp.flag_state(state[flag], vdd):
            raise fp.FlipError(f"{flag} is set with ctrl low")
    return [f".nodeset v({node})={value:.9g}" for node, value in sorted(state.items())
            if node not in SOURCE_NODES]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def fatal(label, log):
    for line in log.splitlines():
        text = line.strip().lower()
        if text.startswith("error") or any(words in text for words in FATAL):
            raise fp.FlipError(f"{label}: {line.strip()}")


def ngspice(folder, label, text):
    path = folder / f"{label}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{label}.log").write_text(log)
    if result.returncode != 0:
        raise fp.FlipError(f"{label}: ngspice exited with {result.returncode}")
    fatal(label, log)
    return log


class Session:
    """One ngspice process in pipe mode, fed one command group at a time.

    Each group ends with an echo of a marker, and its output is read up to
    that marker, so a group's measurements are never mixed with the next.
    """

    MARKER = "end_of_command_group"

    def __init__(self, folder, deck, label):
        path = folder / f"{label}.sp"
        path.write_text(deck)
        self.label = label
        self.log = open(folder / f"{label}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        fatal(label, self.run([]))

    def run(self, commands):
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {self.MARKER}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise fp.FlipError(f"{self.label}: ngspice is no longer running") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.MARKER:
                return "".join(lines)
            lines.append(line)
        self.log.flush()
        raise fp.FlipError(f"{self.label}: ngspice ended before its commands did")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, ValueError):
            pass
        for line in self.process.stdout:
            self.log.write(line)
        code = self.process.wait()
        self.log.close()
        if code != 0:
            raise fp.FlipError(f"{self.label}: ngspice exited with {code}")

    def kill(self):
        self.process.kill()
        self.process.wait()
        self.log.close()


class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.count = 0
        self.session = None

    def precharge(self):
        ngspice(self.folder, "precharge", precharge_deck(self.header, self.netlist))
        raw = self.folder / "precharge.raw"
        if not raw.exists():
            raise fp.FlipError("precharge: no raw file written")
        lines = nodeset(read_state(raw.read_text()), self.vdd)
        (self.folder / "precharge.nodeset").write_text("\n".join(lines) + "\n")
        raw.unlink()

    def race(self, centre):
        if self.session is None:
            self.session = Session(self.folder, race_deck(self.header, self.netlist), "races")
        self.count += 1
        label = f"race{self.count}"
        log = self.session.run(race_commands(self.vdd, centre))
        fatal(label, log)
        values = fp.read_measurements(log, list(MUTEX_INPUTS) + FLAGS)
        run = fp.Run(centre=centre,
                     times={name: values[name] for name in MUTEX_INPUTS},
                     levels={flag: values[flag] for flag in FLAGS})
        margins = fp.differences(run)
        print(f"{label}: centre {centre:.4f} V, flag_max {run.levels['flag_max']:.3f} V, "
              f"flag_min {run.levels['flag_min']:.3f} V, centre margins "
              f"{margins[fp.MAXIMUM] * 1e12:+.2f} ps (max) {margins[fp.MINIMUM] * 1e12:+.2f} ps (min)",
              file=sys.stderr)
        return run

    def close(self, abort=False):
        if self.session is not None:
            session, self.session = self.session, None
            if abort:
                session.kill()
            else:
                session.close()


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)

    try:
        bench.precharge()
        flips = fp.measure(bench.race, vdd, REFERENCE)
        bench.close()
    finally:
        bench.close(abort=True)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"offset: {bench.count} races, {cpu.ru_utime + cpu.ru_stime:.1f} CPU-seconds",
              file=sys.stderr)

    for kind in fp.KINDS:
        flip = flips[kind]
        basis = "flags" if flip.by_flags else "time differences"
        print(f"{kind}: flip {flip.voltage:.5f} V from the {basis} at "
              f"{flip.lower:.4f} and {flip.upper:.4f} V", file=sys.stderr)
    print(f"max_mv = {fp.offset_mv(flips[fp.MAXIMUM].voltage, REFERENCE):.3f}")
    print(f"min_mv = {fp.offset_mv(flips[fp.MINIMUM].voltage, REFERENCE):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (fp.FlipError, KeyError, OSError, ValueError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
