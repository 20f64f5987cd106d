"""One simulated die for the command benches: the corner's models, the macro and its trim pins."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vigil import kit, measure, trim  # noqa: E402

# Settled point below the window, and the 1 V/s ramp through it
WINDOW = dict(vlow=1.5, vhigh=2.35, rate=1.0, hold=5e-3, powerup=1e3)


OVERFLOW = re.compile(r"^Error: \S+, \S+ out of range for \^$")

# The bench's own vectors, under short names
PORTS = {"vbat": "v(vbat)", "rst": "v(rst)", "ivbat": "i(vbat)"}


class SimulationError(RuntimeError):
    pass


def add_sags(points, levels, holds, recovery, rate=1e6):
    """Append sags from the last PWL point's level to each level and back, with edges of rate V/s,
    each held at its bottom and followed by a recovery. Returns each sag's window (its start to the
    end of its recovery) and the time at which it reaches its bottom."""
    start = points[-1][1]
    windows, bottoms = [], []
    for level, hold in zip(levels, holds):
        begin = points[-1][0]
        edge = abs(start - level) / rate
        bottoms.append(begin + edge)
        points += [(bottoms[-1], level), (bottoms[-1] + hold, level), (bottoms[-1] + hold + edge, start)]
        points.append((points[-1][0] + recovery, start))
        windows.append((begin, points[-1][0]))
    return windows, bottoms


def pwl(points):
    return "pwl(" + " ".join(f"{t:.7g} {v:.6g}" for t, v in points) + ")"


def _report(kind, error, trace):
    """A refused or failed run ends the bench with its reason as the last line."""
    if issubclass(kind, (SimulationError, measure.MeasureError)):
        print(f"error: {error}", file=sys.stderr)
    else:
        sys.__excepthook__(kind, error, trace)


def _subcircuits(*texts):
    """{name: (ports, [(instance, nets, model)])} of every .subckt in the texts."""
    found = {}
    for text in texts:
        lines = re.sub(r"\n\+", " ", text).split("\n")
        current = None
        for line in lines:
            words = re.split(r"\s[$;]", line)[0].split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif keyword == ".ends":
                current = None
            elif current and keyword[0] in "xrc":
                nets = [word.lower() for word in words[1:] if "=" not in word]
                found[current][1].append((keyword, nets[:-1], nets[-1]))
    return found


def watched_nets(netlist_text):
    """Vectors that show a false state: the top level's inner nets, every inner net below it on a
    res_xhigh_po body, and the ends of other resistor chains. res_xhigh_po turns negative above
    about 900 V per 100 um, so a joint that only such bodies hold can run away in ngspice without
    an error, and the rest of the circuit then follows it off the rails."""
    blocks = _subcircuits((ROOT / "ip" / "vigil.spice").read_text(), netlist_text)
    if "vigil" not in blocks:
        raise SimulationError("the top level vigil is not in ip/vigil.spice")
    ports, devices = blocks["vigil"]
    nets = {net for _, connected, _ in devices for net in connected} - set(ports) - {"0"}
    vectors = [f"v(xdut.{net})" for net in sorted(nets)]

    # Resistor nets in the blocks below
    pending = [("xdut", "vigil")]
    while pending:
        path, name = pending.pop(0)
        ports, devices = blocks[name]
        touched, ends = set(), []
        for instance, connected, model in devices:
            if model in blocks and instance.startswith("x"):
                pending.append((f"{path}.{instance}", model))
            elif model.endswith("__res_xhigh_po"):
                touched.update(connected[:2])
            elif "__res_" in model:
                ends += connected[:2]
        touched.update(net for net in ends if ends.count(net) == 1)
        if name != "vigil":
            vectors += [f"v({path}.{net})" for net in sorted(touched - set(ports))]
    return vectors


class Die:
    """A die is one corner and one mismatch sample. Every deck it runs has the same devices, so a
    27 C trim run and the measurement that follows are the same die."""

    def __init__(self, header=None, netlist=None, folder=None, temp=None, vdd=None):
        try:
            self.header = header if header is not None else Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"]).resolve()
            self.folder = Path(folder or os.environ["SIGNOFF_DIR"])
            self.temp = float(temp if temp is not None else os.environ["SIGNOFF_TEMP"])
            self.vdd = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set: run this bench through signoff") from None
        sys.excepthook = _report
        self.watched = watched_nets(self.netlist.read_text())
        self.cpu = 0.0
        self.count = 0
        self.overflows = 0
        self.retries = 0

    def deck(self, stimulus, analysis, saves, temp, code):
        header = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", self.header)
        bits = " ".join(f"code{bit}={(code >> bit) & 1}" for bit in range(5))
        return f"""* VIGIL die
{header}
.include "{self.netlist}"
.include "{ROOT / "ip" / "vigil.spice"}"
.param {bits}
xdut vbat 0 trim0 trim1 trim2 trim3 trim4 rst vigil
etrim0 trim0 0 vbat 0 {{code0}}
etrim1 trim1 0 vbat 0 {{code1}}
etrim2 trim2 0 vbat 0 {{code2}}
etrim3 trim3 0 vbat 0 {{code3}}
etrim4 trim4 0 vbat 0 {{code4}}
cload rst 0 1p
rsource supply vbat 1
vbat supply 0 {stimulus}
.option method=gear abstol=1e-15 chgtol=1e-17 reltol=1e-4 trtol=1
.control
save {' '.join(saves)}
{analysis}
wrdata wave.txt {' '.join(saves)}
.endc
.end
"""

    def run(self, name, stimulus, analysis, saves=(), temp=None, code=None):
        """Simulate and return time, vbat, rst, ivbat and the watched and saved vectors by name.

        A run that stops on 'Timestep too small' is run once more with half the step limit. ngspice
        gives up there on a Newton failure at one time point, which a smaller step usually avoids.
        A waveform with a node off the rails or the supply taking current back is refused.
        """
        try:
            return self._run(name, stimulus, analysis, saves, temp, code)
        except SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
            words = analysis.split()
            words[4] = f"{float(words[4][:-1]) / 2:g}{words[4][-1]}"
            print(f"note: {name}: ngspice stopped on a too small timestep; run again with a step limit of {words[4]}")
            self.retries += 1
            return self._run(name + "_retry", stimulus, " ".join(words), saves, temp, code)

    def _run(self, name, stimulus, analysis, saves, temp, code):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        code = trim.nominal(trim.read_table()) if code is None else code
        vectors = list(PORTS.values()) + [vector for vector in dict.fromkeys([*self.watched, *saves])
                                          if vector not in PORTS.values()]
        deck = self.deck(stimulus, analysis, vectors, self.temp if temp is None else temp, code)
        (folder / "deck.sp").write_text(deck)
        (folder / "wave.txt").unlink(missing_ok=True)
        begin = os.times()
        status, log, bad = kit.ngspice(folder, "deck.sp", "ngspice.log")
        end = os.times()
        self.cpu += (end.children_user - begin.children_user) + (end.children_system - begin.children_system)
        self.count += 1
        # res_xhigh_po's body is an expression of its own voltage, and a Newton step that overshoots can
        # overflow it. ngspice then rejects the step and goes on, so such a run counts only if it reached
        # its stop time, and the events are counted in the log.
        overflow = [line for line in bad if OVERFLOW.search(line)]
        if overflow and len(overflow) == len(bad) and self._finished(folder / "wave.txt", analysis):
            self.overflows += len(overflow)
            bad = []
        if status != 0 or bad or not (folder / "wave.txt").exists():
            raise SimulationError(f"ngspice failed in {folder}: {bad[:2] or status}")
        wave = measure.read_wrdata(folder / "wave.txt", list(PORTS) + vectors[len(PORTS):])
        nodes = {vector: wave[vector] for vector in vectors[len(PORTS):] if vector.startswith("v(")}
        try:
            measure.physical(wave["time"], wave["vbat"], wave["ivbat"], {"rst": wave["rst"], **nodes})
        except measure.MeasureError as error:
            raise SimulationError(f"non-physical waveform in {folder}: {error}") from None
        return wave

    @staticmethod
    def _finished(wave, analysis):
        """Whether the saved transient reached the stop time of its tran line."""
        stop = float(analysis.split()[2])
        try:
            last = wave.read_text().rstrip().rsplit("\n", 1)[-1].split()[0]
            return abs(float(last) - stop) <= 1e-6 * stop
        except (OSError, IndexError, ValueError):
            return False

    def thresholds(self, name, temp=None, code=None):
        """Rising and falling trip from a settled point below the window, at 1 V/s up and down."""
        w = WINDOW
        t1 = w["vlow"] / w["powerup"]
        t2 = t1 + w["hold"]
        t3 = t2 + (w["vhigh"] - w["vlow"]) / w["rate"]
        t4 = t3 + (w["vhigh"] - w["vlow"]) / w["rate"]
        stimulus = f"pwl(0 0 {t1:.6g} {w['vlow']} {t2:.6g} {w['vlow']} {t3:.6g} {w['vhigh']} {t4:.6g} {w['vlow']})"
        wave = self.run(name, stimulus, f"tran 100u {t4:.6g} 0 400u", temp=temp, code=code)
        rising = measure.trip_rise(wave["time"], wave["vbat"], wave["rst"])
        try:
            falling = measure.trip_fall(wave["time"], wave["vbat"], wave["rst"])
        except measure.MeasureError as error:
            # The rising trip stands on its own, so a missing assertion is reported, not fatal here.
            # Benches that need the falling trip fail on None.
            print(f"note: {name}: {error}")
            falling = None
        return rising, falling

    def trimmed_code(self):
        """The production trim: one rising trip at 27 C with the nominal code, one code out."""
        table = trim.read_table()
        nominal = trim.nominal(table)
        rising, _ = self.thresholds("trim", temp=27, code=nominal)
        code = trim.choose(rising, table)
        print(f"trim_measured_v = {rising:.5f}")
        print(f"trim_code = {code}")
        return code

    def report_time(self):
        print(f"ngspice_runs = {self.count}")
        print(f"ngspice_cpu_s = {self.cpu:.1f}")
        print(f"newton_overflows = {self.overflows}")
        print(f"solver_retries = {self.retries}")
