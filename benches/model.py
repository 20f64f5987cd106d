"""Threshold model against the transistors, at the code that the transistors' own 27 C trim chose."""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from die import ROOT, Die, SimulationError, _subcircuits

sys.path.insert(0, str(ROOT))
from vigil import kit, measure, model, spread, trim  # noqa: E402

OPTIONS = ".option method=gear abstol=1e-15 chgtol=1e-17 reltol=1e-4\n"

# Grids of the block sweeps, (start, stop, step) in V
DETECTOR_VBAT = (1.6, 2.4, 0.1)
DETECTOR_DROP = (0.2, 0.7, 0.025)
DETECTOR_V_DET = (0.3, 1.2, 0.02)
HEAD_VBAT = (1.6, 2.5, 0.02)
HEAD_DROP = (0.1, 0.8, 0.005)
FINGER_V_TA = (1.2, 2.1, 0.01)
# The cells lose their headroom within 0.1 V of TB near the falling trip, which steps of 0.1 V cut off
FINGER_V_TB = (0.2, 1.2, 0.02)
# The cells' switch gates sit at VBAT, about a head drop above TA at the trip
FINGER_GATE_DRIVE = 0.4

# Ramp through the trip, as in the threshold bench
RATE = 1.0


def grid(start, stop, step):
    return np.round(np.arange(round((stop - start) / step) + 1) * step + start, 9)


class Bench:
    def __init__(self, die):
        self.die = die
        self.folder = die.folder / "blocks"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.count = 0
        blocks = _subcircuits(die.netlist.read_text())
        ports, devices = blocks["detector"]
        # Nodes of the pull-up resistor, where res_xhigh_po's false state would show
        self.resistor_nets = sorted({net for _, nets, name in devices if "__res_xhigh_po" in name
                                     for net in nets[:2]} - set(ports))

    def deck(self, temp, body, control):
        header = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", self.die.header)
        return f"* VIGIL model block\n{header}\n.include \"{self.die.netlist}\"\n{OPTIONS}{body}\n.control\n{control}\n.endc\n.end\n"

    def run(self, name, text):
        (self.folder / f"{name}.sp").write_text(text)
        status, log, bad = kit.ngspice(self.folder, f"{name}.sp", f"{name}.log")
        self.count += 1
        if status != 0 or bad:
            raise SimulationError(f"ngspice failed in {self.folder / name}.sp: {bad[:2] or status}")
        return log

    def table(self, name, columns):
        """The columns of a wrdata file, one array each."""
        path = self.folder / name
        if not path.is_file():
            raise SimulationError(f"{path} was not written")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 2 * columns:
            raise SimulationError(f"{path} has {data.shape[1]} columns, not {2 * columns}")
        return [data[:, 2 * number + 1] for number in range(columns)]

    def on_rails(self, name, values, vbat):
        for net, value in zip(self.resistor_nets, values):
            if np.any(value < -measure.JUNCTION_DROP) or np.any(value > vbat + measure.JUNCTION_DROP):
                raise SimulationError(f"non-physical operating point in {self.folder / name}: node {net} "
                                      f"reaches {value.min():.3g} to {value.max():.3g} V")

    # Block sweeps

    def detector(self, temp):
        """Pull-down and head-less-sense current, with TA, DET and TRIP held.
        TA is held a drop below VBAT on the head's grid.
        TB is left open, so the cascode carries nothing and the held DET sees only the pull-down.
        TRIP is held low with the leg on (rising) and high without it (falling), as on each ramp
        before its trip: with TRIP left to the held DET, it enabled the pinch above the sense
        switching point on the rising side, which the transistors never see there."""
        vbat, drop, v_det = grid(*DETECTOR_VBAT), grid(*DETECTOR_DROP), grid(*DETECTOR_V_DET)
        watched = " ".join(f"v(xdet.{net})" for net in self.resistor_nets)
        body = """xdet vbat 0 trip ta tb ha hb detector
xhys vbat 0 hys ha hb hysteresis
vbat vbat 0 2.0
vhys hys 0 2.0
vtrip trip 0 0
vdrop vbat ta 0.4
vha ha 0 0.7 ac 1"""
        control = ["set appendwrite"]
        for state, hys, trip in (("rising", "$vb", "0"), ("falling", "0", "$vb")):
            control += [f"foreach vb {' '.join(f'{v:g}' for v in vbat)}",
                        "alter vbat dc = $vb", f"alter vhys dc = {hys}", f"alter vtrip dc = {trip}",
                        f"dc vha {DETECTOR_V_DET[0]} {DETECTOR_V_DET[1]} {DETECTOR_V_DET[2]} "
                        f"vdrop {DETECTOR_DROP[0]} {DETECTOR_DROP[1]} {DETECTOR_DROP[2]}",
                        f"wrdata detector_{state}_{temp}.txt i(vha) i(vdrop) {watched}", "end"]
        # DET's capacitance at the middle of the window, from its admittance at 1 MHz, above the pinch loop
        control += ["alter vbat dc = 2.0", "alter vhys dc = 2.0", "alter vtrip dc = 0", "alter vdrop dc = 0.4",
                    "alter vha dc = 0.7",
                    "ac lin 1 1e6 1e6", "let admittance = -i(vha)", "print imag(admittance)"]
        for state in ("rising", "falling"):
            (self.folder / f"detector_{state}_{temp}.txt").unlink(missing_ok=True)
        log = self.run(f"detector_{temp}", self.deck(temp, body, "\n".join(control)))
        match = re.search(r"^imag\(admittance\)\s*=\s*(\S+)", log, re.M)
        if not match:
            raise SimulationError(f"no admittance of DET in {self.folder}/detector_{temp}.log")
        capacitance = float(match[1]) / (2 * math.pi * 1e6)

        shape = (vbat.size, drop.size, v_det.size)
        tables = {}
        for state in ("rising", "falling"):
            columns = self.table(f"detector_{state}_{temp}.txt", 2 + len(self.resistor_nets))
            for column in columns:
                if column.size != np.prod(shape):
                    raise SimulationError(f"detector_{state}_{temp}.txt has {column.size} points, not {np.prod(shape)}")
            self.on_rails(f"detector_{state}_{temp}.txt", columns[2:], DETECTOR_VBAT[1])
            source_ha, source_drop = (column.reshape(shape) for column in columns[:2])
            # What reaches the held TA returns to VBAT through vdrop, against its sign
            tables[state] = {"vbat": vbat.tolist(), "drop": drop.tolist(), "v_det": v_det.tolist(),
                             "pulldown": (-source_ha).tolist(), "available": (-source_drop).tolist()}
        return tables, capacitance

    def head(self, temp):
        """Resistor and native diode, VBAT to TA, with DET held at TA's voltage so that the sense
        inverter is off. A source of its own feeds DET, so the pull-down does not load TA."""
        vbat, drop = grid(*HEAD_VBAT), grid(*HEAD_DROP)
        watched = " ".join(f"v(xdet.{net})" for net in self.resistor_nets)
        body = """xdet vbat 0 trip ta tb ha hb detector
eha ha 0 ta 0 1
vbat vbat 0 2.0
vdrop vbat ta 0.4"""
        control = (f"dc vdrop {HEAD_DROP[0]} {HEAD_DROP[1]} {HEAD_DROP[2]} "
                   f"vbat {HEAD_VBAT[0]} {HEAD_VBAT[1]} {HEAD_VBAT[2]}\n"
                   f"wrdata head_{temp}.txt i(vdrop) {watched}")
        self.run(f"head_{temp}", self.deck(temp, body, control))
        columns = self.table(f"head_{temp}.txt", 1 + len(self.resistor_nets))
        self.on_rails(f"head_{temp}.txt", columns[1:], HEAD_VBAT[1])
        # The head's current returns to VBAT through vdrop, against its sign
        current = -columns[0].reshape(vbat.size, drop.size)
        return {"vbat": vbat.tolist(), "drop": drop.tolist(), "current": current.tolist()}

    def finger(self, temp):
        """One enabled and one disabled unit cell from TA to TB, from the trim array at codes 0 and 1.

        A disabled cell still takes about 1 pA per volt of TB, so code 0 alone, divided by its seven
        cells, read up to 7 % low at ss and 0 C, where the cells carry 60 pA. Code 1 adds one cell
        that changes from disabled to enabled, and the two codes give both currents.
        """
        v_ta, v_tb = grid(*FINGER_V_TA), grid(*FINGER_V_TB)
        body = f"""xarray vbat 0 trim0 0 0 0 0 ta tb trim_array
btrim0 trim0 0 v = v(vbat) * v(enable)
venable enable 0 0
vta ta 0 1.6
vtb tb 0 0.7
evbat vbat drive ta 0 1
vdrive drive 0 {FINGER_GATE_DRIVE}"""
        sweep = (f"dc vtb {FINGER_V_TB[0]} {FINGER_V_TB[1]} {FINGER_V_TB[2]} "
                 f"vta {FINGER_V_TA[0]} {FINGER_V_TA[1]} {FINGER_V_TA[2]}")
        control = (f"{sweep}\nwrdata finger_{temp}_0.txt i(vtb)\n"
                   f"alter venable dc = 1\n{sweep}\nwrdata finger_{temp}_1.txt i(vtb)")
        self.run(f"finger_{temp}", self.deck(temp, body, control))
        (code0,) = self.table(f"finger_{temp}_0.txt", 1)
        (code1,) = self.table(f"finger_{temp}_1.txt", 1)
        enabled, idle = cell_currents(*(current.reshape(v_ta.size, v_tb.size) for current in (code0, code1)))
        return {"v_ta": v_ta.tolist(), "v_tb": v_tb.tolist(), "current": enabled.tolist(), "idle": idle.tolist()}

    def slopes(self, temp):
        """gm/I of the floor and leg natives at zero gate-source voltage, each alone at its size."""
        sizes = device_sizes()
        body = "\n".join([
            f"xfloor dfloor gfloor 0 0 sky130_fd_pr__nfet_05v0_nvt w={sizes['floor'][0]} l={sizes['floor'][1]}",
            f"xleg dleg gleg 0 0 sky130_fd_pr__nfet_05v0_nvt w={sizes['leg'][0]} l={sizes['leg'][1]}",
            "vdfloor dfloor 0 0.7", "vdleg dleg 0 0.7", "vgfloor gfloor 0 0", "egleg gleg 0 gfloor 0 1"])
        control = f"dc vgfloor -0.01 0.01 0.01\nwrdata slopes_{temp}.txt i(vdfloor) i(vdleg)"
        self.run(f"slopes_{temp}", self.deck(temp, body, control))
        floor, leg = self.table(f"slopes_{temp}.txt", 2)
        return {name: float(math.log(values[2] / values[0]) / 0.02) for name, values in
                (("floor", floor), ("leg", leg))}

    def chain(self, temp):
        """Delay from TRIP to RST's release through the filter and the driver, at VBAT = 2 V."""
        body = """xfilter trip filt 0 glitch_filter
xdriver vbat 0 filt rst hys output_driver
cload rst 0 1p
vbat vbat 0 2.0
rsource source trip 10k
vtrip source 0 pwl(0 0 100u 0 101u 2.0)"""
        control = ("tran 0.1u 300u 0 0.2u\n"
                   "meas tran tripped when v(trip)=1.0 rise=1\n"
                   "meas tran released when v(rst)=1.0 fall=1\n"
                   "print released-tripped")
        log = self.run(f"chain_{temp}", self.deck(temp, body, control))
        match = re.search(r"^released-tripped\s*=\s*(\S+)", log, re.M)
        if not match:
            raise SimulationError(f"RST was not released in {self.folder}/chain_{temp}.log")
        return float(match[1])

    def noise(self, temp, code, vbat):
        """Output noise at DET and its input referral to VBAT, at the model's trip point, RST asserted."""
        bits = " ".join(("vbat" if code >> bit & 1 else "0") for bit in range(5))
        label = f"{temp:g}"
        body = f"""xdet vbat 0 trip ta tb ha hb detector
xarray vbat 0 {bits} ta tb trim_array
xhys vbat 0 vbat ha hb hysteresis
vbat vbat 0 {vbat:.6f} ac 1"""
        control = ("noise v(ha) vbat dec 10 1 1e6\n"
                   "setplot noise1\n"
                   f"wrdata noise_{label}.txt inoise_spectrum")
        self.run(f"noise_{label}", self.deck(temp, body, control))
        path = self.folder / f"noise_{label}.txt"
        if not path.is_file():
            raise SimulationError(f"{path} was not written")
        data = np.loadtxt(path, ndmin=2)
        return {"temp": temp, "frequency": data[:, 0].tolist(), "density": data[:, 1].tolist()}


def cell_currents(code0, code1):
    """One enabled and one disabled cell's current from the array's at codes 0 and 1. Code 0 has
    the base cells enabled and the rest disabled, and code 1 one more cell enabled."""
    code0, code1 = np.asarray(code0, dtype=float), np.asarray(code1, dtype=float)
    if code0.shape != code1.shape:
        raise SimulationError(f"the sweeps at codes 0 and 1 have shapes {code0.shape} and {code1.shape}")
    idle_count = model.CELLS - model.BASE
    enabled = (code0 + idle_count * (code1 - code0)) / model.CELLS
    return enabled, enabled - (code1 - code0)


def agreements(model_rise, model_fall, rise, fall):
    """|model - transistors| of the rising trip and of the hysteresis, in mV."""
    return 1000 * abs(model_rise - rise), 1000 * abs((model_rise - model_fall) - (rise - fall))


def device_sizes():
    """W and L in um of the devices whose mismatch the model draws, from the netlists. A device
    drawn as fingers (Xdiode0, Xdiode1, ...) gives the sum of their widths."""
    texts = {name: (ROOT / "ip" / f"{name}.spice").read_text() for name in ("detector", "trim_array", "hysteresis")}
    wanted = {"head": ("detector", "xhead"), "floor": ("detector", "xfloor"), "sense": ("detector", "xsensep"),
              "leg": ("hysteresis", "xleg"), "cell": ("trim_array", "xdiode")}
    sizes = {}
    for role, (block, instance) in wanted.items():
        fingers = re.findall(rf"(?im)^{instance}\d*\s.*?\s(sky130_fd_pr__\w+)\s.*?\bw=([\d.]+)\s+l=([\d.]+)",
                             texts[block])
        if not fingers:
            raise SystemExit(f"device {instance} not found in ip/{block}.spice")
        if len({(device, length) for device, _, length in fingers}) != 1:
            raise SystemExit(f"the fingers of {instance} in ip/{block}.spice differ in device or length")
        device, _, length = fingers[0]
        sizes[role] = (round(sum(float(width) for _, width, _ in fingers), 6), float(length), device)
    return sizes


def kit_mismatch():
    """One sigma of threshold for each drawn device group, from the kit's matching constants."""
    path = Path(kit.library()).parent / "continuous" / "models_global.spice"
    text = path.read_text()
    constants = {}
    for device, key in (("pfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"),
                        ("nfet_05v0_nvt", "sky130_fd_pr__nfet_01v8_nat")):
        match = re.search(rf"sw_mm_vth0_{key}\s*=\s*([\d.eE+-]+)", text)
        if not match:
            raise SystemExit(f"no matching constant for {key} in {path}")
        constants[device] = float(match[1])
    sigmas = {}
    for role, (width, length, device) in device_sizes().items():
        constant = constants[device.replace("sky130_fd_pr__", "")]
        sigmas[role] = constant / math.sqrt(width * length)
    # Each cell is a diode over a pull device of the same size, and both set its current
    sigmas["cell"] *= math.sqrt(2)
    return sigmas


def main():
    die = Die()
    bench = Bench(die)
    corner = os.environ.get("SIGNOFF_CORNER", "standalone")

    # Block simulations at 0, 27 and 70 C
    parameters = {"format": model.FORMAT, "version": model.VERSION,
                  "corner": {"name": corner, "vdd": die.vdd, "temp": die.temp},
                  "mismatch": kit_mismatch(), "temperatures": {}}
    for temp in model.TEMPERATURES:
        detector, capacitance = bench.detector(temp)
        parameters["temperatures"][str(temp)] = {
            "detector": detector, "capacitance": capacitance, "head": bench.head(temp),
            "finger": bench.finger(temp), "slope": bench.slopes(temp), "chain_delay": bench.chain(temp)}
    vigil = model.Model(parameters)

    # Noise at the model's own trip point, at the corner's temperature and the trimmed code
    code = die.trimmed_code()
    parameters["noise"] = bench.noise(die.temp, code, vigil.static_trip(code, die.temp))
    path = die.folder / "parameters.json"
    model.write(parameters, path)
    vigil = model.read(path)

    # Transistors at the trimmed code, at the corner's temperature
    measured, measured_fall = die.thresholds("measure", code=code)
    if measured_fall is None:
        raise SimulationError("RST did not assert on the falling ramp, so the falling trip and "
                              "hyst_agreement cannot be given")
    predicted = vigil.trip(code, die.temp, RATE)
    falling = vigil.trip(code, die.temp, RATE, state="falling")
    print(f"model_vrise = {predicted:.5f}")
    print(f"vrise = {measured:.5f}")
    agreement, hyst_agreement = agreements(predicted, falling, measured, measured_fall)
    print(f"agreement = {agreement:.2f}")
    print(f"model_vfall = {falling:.5f}")
    print(f"vfall = {measured_fall:.5f}")
    print(f"model_hyst = {1000 * (predicted - falling):.2f}")
    print(f"hyst = {1000 * (measured - measured_fall):.2f}")
    print(f"hyst_agreement = {hyst_agreement:.2f}")

    # The model's own figures for the record
    trips = [vigil.trip(code, temp, RATE) for temp in model.TEMPERATURES]
    print(f"model_drift = {1000 * (max(trips) - min(trips)):.2f}")
    nominal = model.units(code)
    sigma, terms = vigil.sigma(code, 27)
    print(f"model_sigma = {1000 * sigma:.2f}")
    for name, term in terms.items():
        print(f"model_sigma_{name} = {1000 * abs(term):.2f}")
    # The lag grows in proportion to the ramp rate
    delay = vigil.lag(code, die.temp, 1.0)
    print(f"model_lag_uv = {1e6 * delay:.3f}")
    print(f"model_lag_ms_ramp_mv = {1e6 * delay:.3f}")
    try:
        events, noise = vigil.chatter(predicted - falling, RATE)
        print(f"noise_estimate_uv = {1e6 * noise:.2f}")
        print(f"chatter_estimate = {events:.3g}")
        print(f"note: threshold noise and chatter are estimates from .noise at the model's trip point, "
              f"integrated from 1 Hz to the filter's bandwidth; ngspice's devices are silent in transient")
    except model.ModelError as error:
        print(f"note: no noise estimate: {error}")

    # Yield of model dies after the production trim
    begin = time.process_time()
    population = spread.trimmed(vigil, spread.draw(vigil), trim.read_table())
    for line in spread.figures(population.verdict(), population):
        print(line)
    print(f"yield_cpu_s = {time.process_time() - begin:.1f}")
    print(f"note: yield over {spread.DIES} model dies of seed {spread.SEED}, the same draw at every corner: "
          f"served by the trim, then the rising trip in {spread.THRESHOLD[0]:.2f} to {spread.THRESHOLD[1]:.2f} V "
          f"and the hysteresis in {1000 * spread.HYSTERESIS[0]:.0f} to {1000 * spread.HYSTERESIS[1]:.0f} mV "
          f"at 0, 27 and 70 C")
    print(f"block_runs = {bench.count}")
    print(f"note: model and transistors at code {code} ({nominal} cells), {die.temp:g} C")
    die.report_time()


if __name__ == "__main__":
    main()
