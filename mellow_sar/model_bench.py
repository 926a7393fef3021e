"""Block runs that give the converter model its parameters, and the model runs themselves"""

import fcntl
import hashlib
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import histogram, logs, spectrum

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "sar_adc_model"
GROUPS = [8, 7, 6, 5, 4, 3, 2, 1, 0]
OWN_CELLS = ("sar_sampler", "sar_cdac", "sar_dac_switch", "sar_comparator")
SPICE_INIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set num_threads=1"]

# coherent records of the model
RAMP_SAMPLES = 2**20
SINE_SAMPLES = 4096
SINE_CYCLES = 2003

# short sampler run: 16 held samples of a coherent sine after two settling conversions
SAMPLER_CONVERSIONS = 18
SAMPLER_FREQUENCY = "437.5k"

# trip-point searches on the DAC load: every pair towards -full-scale, at VCM, towards +full-scale
TRIP_CONFIGURATIONS = {-1: "minus", 0: "vcm", 1: "plus"}
TRIP_TRIALS = 16
TRIP_BRACKET = 16e-6
TRIP_LEVELS = 5
TRIP_LINEAR = 0.05

# block runs in flight at once
SIMULATIONS_AT_ONCE = 2


class BenchError(RuntimeError):
    """A block run or a model run that failed or left no figure."""


class Runner:
    """Composes decks from the bench's header and cell netlist, and runs them in its own folders."""

    def __init__(self, folder=None, header=None, netlist=None, shared=None):
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR") or "")
        self.shared = Path(shared) if shared else shared_folder(self.folder)
        self.header = header or os.environ.get("SIGNOFF_HEADER")
        self.netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
        if not self.folder.name or not self.header or not self.netlist:
            raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        for path in (self.header, self.netlist):
            if not Path(path).is_file():
                raise BenchError(f"{path} does not exist")

    def compose(self, deck, name, parameters=None):
        """Write deck as NAME/run.sp with the header and cells, and the given .param lines replaced."""
        deck = ROOT / deck
        title, *lines = deck.read_text().splitlines()
        body = []
        replaced = set()
        for line in inline(deck, lines):
            match = re.match(r"^\.param\s+(\w+)=", line)
            if match and parameters and match[1] in parameters:
                line = f".param {match[1]}={parameters[match[1]]}"
                replaced.add(match[1])
            body.append(line)
        missing = set(parameters or {}) - replaced
        if missing:
            raise BenchError(f"{deck.name} has no .param line for {', '.join(sorted(missing))}")
        run = self.folder / name
        run.mkdir(parents=True, exist_ok=True)
        (run / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
        text = [title, f".include {self.header}", f".include {self.netlist}", *body]
        (run / "run.sp").write_text("\n".join(text) + "\n")
        return run

    def simulate(self, deck, name, parameters=None):
        """Run one composed deck and return its log.

        Where another bench of the same sign-off run has already simulated the same composed
        deck on the same header and cells, its log is taken instead of running it again (see
        shared_folder). The first bench to reach a deck runs it while the others wait for it.
        """
        run = self.compose(deck, name, parameters)
        if self.shared is None:
            return self.run_ngspice(run, deck, name)
        self.shared.mkdir(parents=True, exist_ok=True)
        key = self.key(run)
        stored = self.shared / f"{key}.log"
        with open(self.shared / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if stored.is_file():
                source = (self.shared / f"{key}.from").read_text().strip()
                text = stored.read_text()
                (run / "run.log").write_text(text)
                (run / "reused.txt").write_text(f"the same deck, header and cells ran in {source}\n")
                print(f"reusing {name} ({deck}) from {source}", file=sys.stderr, flush=True)
                check_log(text, name)
                return text
            text = self.run_ngspice(run, deck, name)
            (self.shared / f"{key}.from").write_text(f"{run}\n")
            partial = self.shared / f"{key}.partial"
            partial.write_text(text)
            partial.rename(stored)
        return text

    def run_ngspice(self, run, deck, name):
        """Run NAME/run.sp in its folder, keep its log there and return it."""
        print(f"running {name} ({deck})", file=sys.stderr, flush=True)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
        text = result.stdout + result.stderr
        (run / "run.log").write_text(text)
        if result.returncode != 0:
            raise BenchError(f"ngspice failed on {name} (exit {result.returncode}), see {run / 'run.log'}")
        check_log(text, name)
        return text

    def key(self, run):
        """Return a digest of everything that a composed run simulates.

        The header and the cell netlist are read in place of their .include lines, less their
        comment lines (the netlist's first line names the bench), so two benches of one corner
        that compose the same deck give the same key. .spiceinit is part of it.
        """
        digest = hashlib.sha256()
        for line in (run / "run.sp").read_text().splitlines():
            include = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
            if include and include[1] in (str(self.header), str(self.netlist)):
                for inner in Path(include[1]).read_text().splitlines():
                    if not inner.lstrip().startswith("*"):
                        digest.update(inner.encode() + b"\n")
            else:
                digest.update(line.encode() + b"\n")
        digest.update((run / ".spiceinit").read_bytes())
        return digest.hexdigest()


def shared_folder(folder):
    """Return the folder where the benches of one sign-off run keep the block runs that they share.

    signoff runs a command bench in RUN/spec/BENCH/CORNER (or CORNER_sample_N) and empties RUN
    at the start of every run, so RUN/shared_runs holds only this run's logs. adc_dc,
    model_agreement and adc_model each need the same block runs at a corner, and signoff shares
    no runs between benches. Outside that layout nothing is shared.
    """
    if len(folder.parents) < 3 or folder.parents[1].name != "spec":
        return None
    return folder.parents[2] / "shared_runs"


def check_log(text, run):
    """Raise BenchError where ngspice reported an error, a failed measure among them, and exited 0 all the same."""
    failed = [line.strip() for line in text.splitlines() if re.match(r"(?i)\s*error\b", line) or line.rstrip().endswith(" failed!")]
    if failed:
        raise BenchError(f"{run} printed an error: {failed[0]!r}")


def inline(path, lines):
    """Return the lines with every .include of the project put in place, less the cells that the netlist holds."""
    result = []
    for line in lines:
        include = re.match(r"(?i)^\.include\s+(\S+)", line)
        if not include:
            result.append(line.replace("$ROOT", str(ROOT)))
            continue
        target = (path.parent / include[1]).resolve()
        if target.stem in OWN_CELLS:
            continue
        if not target.is_file():
            raise BenchError(f"{path.name} includes {target}, which does not exist")
        result += inline(target, target.read_text().splitlines())
    return result


def printed(text, name, run):
    """Return the value that a deck printed as 'name = value'."""
    values = re.findall(rf"(?m)^\s*{name}\s*=\s*({logs.NUMBER})\s*$", text)
    if len(values) != 1:
        raise BenchError(f"{run} printed {name} {len(values)} times, not once")
    return float(values[0])


# Block runs

def array_capacitance(runner):
    """Return {side: {group: fF}} of both arrays, groups 8..0, 'd' (terminating unit) and 'substrate'."""
    text = runner.simulate("benches/model/array_capacitance.sp", "array_capacitance")
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["capacitance"]:
            if len(words) != 3 or not re.fullmatch(logs.NUMBER, words[2]):
                raise BenchError(f"garbled capacitance record: {line.strip()!r}")
            values[words[1]] = float(words[2])
    capacitance = {}
    for side in "pn":
        names = [f"{side}{group}" for group in GROUPS] + [f"{side}d", f"substrate_{side}"]
        absent = [name for name in names if name not in values]
        if absent:
            raise BenchError(f"array_capacitance gave no value for {', '.join(absent)}")
        capacitance[side] = {group: values[f"{side}{group}"] for group in GROUPS}
        capacitance[side]["d"] = values[f"{side}d"]
        capacitance[side]["substrate"] = values[f"substrate_{side}"]
        if min(capacitance[side][group] for group in GROUPS) <= 0:
            raise BenchError(f"array_capacitance gave a group of side {side} no capacitance")
    return capacitance


def array_total(groups):
    return sum(groups[group] for group in GROUPS) + groups["d"] + groups["substrate"]


def outside_capacitance(runner, capacitance):
    """Return the top-plate capacitance outside the array, in fF, from the differential step of pair 8."""
    text = runner.simulate("benches/model/top_plate_capacitance.sp", "top_plate_capacitance")
    plates = logs.records(text, "plates", 4, 2)
    before, after = plates[3], plates[4]
    top_step = (after[0] - before[0]) - (after[1] - before[1])
    charge = capacitance["p"][8] * (after[2] - before[2]) - capacitance["n"][8] * (after[3] - before[3])
    if top_step <= 0.1:
        raise BenchError(f"pair 8 moved the top plates by only {top_step:.4f} V")
    node = charge / top_step
    array = (array_total(capacitance["p"]) + array_total(capacitance["n"])) / 2
    print(f"top-plate node {node:.2f} fF, array {array:.2f} fF", file=sys.stderr)
    return node - array


def sampler_transfer(runner):
    """Return the held difference as a cubic of the pins' difference, and the fit's rms residual.

    The pins are read 2 ns before the sample edge, ahead of the dip that the hold draws from the
    source, so the fit holds that dip as a loss of gain. The pins' slope is fitted too, so the
    exact instant of opening moves no coefficient.
    """
    text = runner.simulate("benches/sampler_sfdr.sp", "sampler_transfer",
                           {"conversions": SAMPLER_CONVERSIONS, "frequency": SAMPLER_FREQUENCY})
    count = SAMPLER_CONVERSIONS - 2
    pins = logs.records(text, "pin", 2, count)
    held = logs.records(text, "held", 1, count)
    if sorted(pins) != sorted(held):
        raise BenchError("sampler_transfer printed pins and held values of different conversions")
    before = np.array([pins[index][1] for index in sorted(pins)])
    slope = np.array([pins[index][1] - pins[index][0] for index in sorted(pins)])
    record = np.array([held[index][0] for index in sorted(held)])
    basis = np.column_stack([np.ones(count), before, before**2, before**3, slope])
    solution, *_ = np.linalg.lstsq(basis, record, rcond=None)
    residual = float(np.sqrt(np.mean((basis @ solution - record) ** 2)))
    return solution[:4], residual


def comparator_figures(runner, noise=True):
    """Return the comparator's offset (V), noise (V rms or None), delay at 1 mV (ns) and log slope (ns)."""
    delays = {}
    for overdrive in ("1m", "10m"):
        text = runner.simulate("benches/comparator_delay.sp", f"comparator_delay_{overdrive}V", {"overdrive": overdrive})
        delays[overdrive] = printed(text, "delay_buffered_ns", f"comparator_delay_{overdrive}V")
    tau = max((delays["1m"] - delays["10m"]) / math.log(10), 0.0)
    text = runner.simulate("benches/comparator_offset.sp", "comparator_offset")
    offset = printed(text, "offset_signed_mv", "comparator_offset") * 1e-3
    level = None
    if noise:
        text = runner.simulate("benches/comparator_noise.sp", "comparator_noise")
        level = printed(text, "noise_uv", "comparator_noise") * 1e-6
    return offset, level, delays["1m"], tau


def trip_search(text, run):
    """Return the trip point, the bracket around it and the plates' offset from the trial, in V.

    Each record is 'trial k trial plates decision decided read-outs', with the trial and the
    plate difference that the comparator saw in the precharge before its decision in uV, and
    the latch difference at each of the deck's levels in mV. Every trial must have decided,
    every difference that gave 0 must lie below every one that gave 1, and the highest 0 and
    the lowest 1 must lie within TRIP_BRACKET. The trip point is the zero of the latest
    read-out that is linear at both ends of the bracket, held inside the bracket.
    """
    failed = [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if failed:
        raise BenchError(f"{run} printed an error: {failed[0]!r}")
    try:
        trials = logs.records(text, "trial", 4 + TRIP_LEVELS)
    except logs.LogError as error:
        raise BenchError(f"{run}: {error}") from error
    count = printed(text, "trials_run", run)
    if count != len(trials) or count > TRIP_TRIALS:
        raise BenchError(f"{run} ran {count:g} trials and recorded {len(trials)}, at most {TRIP_TRIALS} allowed")

    # decisions
    zeros, ones = [], []
    for index, (trial, plates, one, decided, *_) in trials.items():
        if decided != 1 or one not in (0, 1):
            raise BenchError(f"{run} trial {index} ended without a decision")
        (ones if one else zeros).append(index)
    if not zeros or not ones:
        raise BenchError(f"{run} never decided {0 if not zeros else 1}, so the trip point is outside its range")

    # bracket
    below = max(zeros, key=lambda index: trials[index][1])
    above = min(ones, key=lambda index: trials[index][1])
    low, high = trials[below][1] * 1e-6, trials[above][1] * 1e-6
    if low >= high:
        raise BenchError(f"{run} decided 0 at {low * 1e3:.4f} mV but 1 at {high * 1e3:.4f} mV")
    if high - low > TRIP_BRACKET:
        raise BenchError(f"{run} closed only to {(high - low) * 1e6:.1f} uV in {count:g} trials")

    # interpolate on the latest linear read-out
    reads_low = [value * 1e-3 for value in trials[below][4:]]
    reads_high = [value * 1e-3 for value in trials[above][4:]]
    level = max(level for level in range(TRIP_LEVELS)
                if level == 0 or max(abs(reads_low[level]), abs(reads_high[level])) <= TRIP_LINEAR)
    slope = (reads_high[level] - reads_low[level]) / (high - low)
    if slope >= 0:
        raise BenchError(f"{run}: the latch read-out does not fall across the bracket")
    trip = min(max(high - reads_high[level] / slope, low), high)
    offset = (trials[above][1] - trials[above][0]) * 1e-6
    return trip, high - low, offset


def trip_point(runner, configuration, guess=0.0, offset=0.0):
    """Return the comparator's trip point on its DAC load in one configuration and the plates' offset, in V.

    guess and offset place the first trial, where another configuration's search knows them.
    """
    name = f"trip_point_{TRIP_CONFIGURATIONS[configuration]}"
    parameters = {"configuration": configuration, "guess": f"{guess:.9g}", "offset": f"{offset:.9g}",
                  "trials": TRIP_TRIALS, "linear": TRIP_LINEAR}
    text = runner.simulate("benches/model/trip_point.sp", name, parameters)
    trip, bracket, plates_offset = trip_search(text, name)
    count = printed(text, "trials_run", name)
    print(f"{name}: {trip * 1e3:.4f} mV within {bracket * 1e6:.1f} uV after {count:g} trials",
          file=sys.stderr, flush=True)
    return trip, plates_offset


def trip_points(runner):
    """Return the trip points of every configuration as {configuration: V}.

    The +full-scale search starts from the mirror of the -full-scale one, which the circuit's
    symmetry puts within a few uV of its own trip point.
    """
    trips = {}
    trips[0], _ = trip_point(runner, 0)
    trips[-1], offset = trip_point(runner, -1)
    trips[1], _ = trip_point(runner, 1, guess=-trips[-1], offset=-offset)
    return trips


def trip_shift(trips):
    """Return the model's trip shift, half the move of the trip point from the -full-scale end to the +full-scale end."""
    return (trips[1] - trips[-1]) / 2


def other_blocks(runner, noise):
    """Return the arrays' capacitance, the outside capacitance, the sampler's gains and the comparator's figures."""
    capacitance = array_capacitance(runner)
    outside = outside_capacitance(runner, capacitance)
    gains, residual = sampler_transfer(runner)
    print(f"sampler fit residual {residual * 1e6:.1f} uV rms", file=sys.stderr)
    return capacitance, outside, gains, comparator_figures(runner, noise)


def block_parameters(runner, noise=True, at_once=SIMULATIONS_AT_ONCE):
    """Run every block and return the model's parameters as {name: value} and the trip points as {configuration: V}."""

    # Search the trip points one after another, beside the other blocks
    with ThreadPoolExecutor(max_workers=at_once) as pool:
        blocks = pool.submit(other_blocks, runner, noise)
        searches = pool.submit(trip_points, runner)
        try:
            capacitance, outside, gains, (offset, level, delay, tau) = blocks.result()
            trips = searches.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    parameters = capacitor_parameters(capacitance)
    parameters.update({
        "cap_outside": outside,
        "sampler_gain0": gains[0], "sampler_gain1": gains[1], "sampler_gain2": gains[2], "sampler_gain3": gains[3],
        "comparator_offset": -offset, "comparator_noise": level or 0.0,
        "comparator_delay": delay, "comparator_tau": tau,
        "comparator_trip_shift": trip_shift(trips),
    })
    return parameters, trips


def capacitor_parameters(capacitance):
    """Return the model's capacitor parameters, other blocks ideal."""
    parameters = {}
    for side in "pn":
        for group in GROUPS:
            parameters[f"cap_{side}{group}"] = capacitance[side][group]
        parameters[f"cap_dummy_{side}"] = capacitance[side]["d"]
        parameters[f"cap_substrate_{side}"] = capacitance[side]["substrate"]
    parameters.update({
        "cap_outside": 0.0, "sampler_gain0": 0.0, "sampler_gain1": 1.0, "sampler_gain2": 0.0, "sampler_gain3": 0.0,
        "comparator_offset": 0.0, "comparator_noise": 0.0, "comparator_delay": 0.0, "comparator_tau": 0.0,
        "comparator_trip_shift": 0.0,
    })
    return parameters


def array_sum(parameters, side):
    """Return the groups' sum and the array's whole top-plate capacitance of one side, in fF."""
    groups = sum(parameters[f"cap_{side}{group}"] for group in GROUPS)
    return groups, groups + parameters[f"cap_dummy_{side}"] + parameters[f"cap_substrate_{side}"]


def implied_gain_error_pct(parameters):
    """Return the gain error that the capacitors and the sampler's gain give, in percent."""
    weight = 0.0
    for side in "pn":
        groups, array = array_sum(parameters, side)
        weight += 0.6 * groups / (array + parameters["cap_outside"])
    ideal = 1.2 * 511 / 512
    return (parameters["sampler_gain1"] * ideal / weight - 1) * 100


# Model runs

def run_model(folder, name, parameters, stimulus, noise=False, seed=1):
    """Run the model on one stimulus (a list of plusargs) and return its codes."""
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} does not exist, run make model")
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    codes = run / "codes.txt"
    command = [str(MODEL), f"+codes={codes}", f"+seed={seed}", f"+temperature={temperature()}"]
    command += [f"+{key}={value:.9g}" for key, value in parameters.items()]
    command += stimulus + (["+noise"] if noise else [])
    (run / "command.txt").write_text(" ".join(command) + "\n")
    print(f"running the model: {name}", file=sys.stderr, flush=True)
    result = subprocess.run(command, cwd=run, capture_output=True, text=True)
    (run / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "wrote" not in result.stdout:
        raise BenchError(f"the model failed on {name} (exit {result.returncode}), see {run / 'model.log'}")
    return histogram.read_codes(codes)


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None or not re.fullmatch(logs.NUMBER, value):
        raise BenchError("SIGNOFF_TEMP is not set to a number")
    return float(value)


def report(parameters, trips, gain_name="gain_error_pct"):
    """Print the model's parameters and the trip points behind its trip shift as figures.

    A bench that also fits transistor codes prints the implied gain error under another name.
    """
    print(f"cap_outside_ff = {parameters['cap_outside']:.3f}")
    for side in "pn":
        print(f"top_plate_{side}_ff = {array_sum(parameters, side)[1] + parameters['cap_outside']:.3f}")
    print(f"sampler_gain = {parameters['sampler_gain1']:.6f}")
    print(f"sampler_cubic_per_v2 = {parameters['sampler_gain3']:.6g}")
    print(f"comparator_offset_mv = {parameters['comparator_offset'] * 1e3:.4f}")
    print(f"comparator_noise_uv = {parameters['comparator_noise'] * 1e6:.2f}")
    print(f"comparator_delay_ns = {parameters['comparator_delay']:.4f}")
    print(f"comparator_tau_ns = {parameters['comparator_tau']:.4f}")
    for configuration, name in TRIP_CONFIGURATIONS.items():
        print(f"trip_{name}_mv = {trips[configuration] * 1e3:.4f}")
    print(f"trip_shift_mv = {parameters['comparator_trip_shift'] * 1e3:.4f}")
    print(f"{gain_name} = {implied_gain_error_pct(parameters):.4f}")
    sys.stdout.flush()


# Model against transistors

def code_difference(model_codes, transistor_codes):
    """Return the largest difference of two equal-length code lists, in LSB."""
    model_codes = np.asarray(model_codes, dtype=int)
    transistor_codes = np.asarray(transistor_codes, dtype=int)
    if model_codes.shape != transistor_codes.shape or not model_codes.size:
        raise BenchError(f"{model_codes.size} model codes against {transistor_codes.size} transistor codes")
    return int(np.max(np.abs(model_codes - transistor_codes)))


def agreement(folder, parameters, inputs, transistor_codes, stimulus=()):
    """Convert the transistors' inputs in the model without noise and return the largest code difference."""
    listed = Path(folder) / "inputs.txt"
    listed.write_text("".join(f"{value:.9g}\n" for value in inputs))
    model_codes = run_model(folder, "model", parameters, [f"+inputs={listed}", *stimulus], noise=False)
    if len(model_codes) != len(inputs):
        raise BenchError(f"the model gave {len(model_codes)} codes for {len(inputs)} inputs")
    for value, transistor, model in zip(inputs, transistor_codes, model_codes):
        print(f"input {value * 1e3:9.3f} mV: transistors {transistor:4.0f}, model {model:4d}", file=sys.stderr)
    return code_difference(model_codes, transistor_codes)

