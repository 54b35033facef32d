"""Real-number model bench"""

import os
import random
import re
import subprocess
import sys
import time

from nbias import measure, post, rawfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = ("pump", "comparator", "divider", "clamp", "bank")
LEVELS = ("000", "025", "050", "075", "100")
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_SOURCES = ("model/nbias_model_run.sv", "model/nbias_model.sv", "rtl/nbias_sequencer.sv")
CLOCK_HZ = 10e6
CYCLES = 100

# Figures that each deck must print
EXPECTED = {
    "pump": [f"pump_charge_{level}_pc" for level in LEVELS]
    + [f"pump_supply_{level}_pc" for level in LEVELS]
    + [f"clkgen_enabled_{level}_pc" for level in LEVELS]
    + ["pump_handover_rise_ns", "pump_handover_fall_ns", "clkgen_strobe_pc", "pump_idle_na",
       "clkgen_hold_na", "clkgen_strobe_period_cycles", "clkgen_powerdown_na", "pump_powerdown_na"],
    "comparator": ["comparator_offset_mv", "offset_at_limit", "decision_missed", "comparator_rise_ns", "comparator_fall_ns",
                   "comparator_delay_ns", "comparator_ua", "comparator_decision_pc", "comparator_powerdown_na"],
    "divider": ["divider_null_v", "divider_current_ua", "divider_na", "divider_powerdown_na",
                "divider_reference_na"],
    "clamp": ["clamp_released_na", "clamp_powerdown_na", "clamp_half_kohm", "clamp_quarter_kohm",
              "clamp_resistance_kohm"],
    "bank": ["flop_supply_0_pa", "flop_supply_100_pa", "flop_well_0_pa", "flop_well_100_pa",
             "flop_q_zero_0_v", "flop_q_one_0_v", "flop_q_zero_100_v", "flop_q_one_100_v",
             "bank_flops", "flop_well_ff", "bank_capacitance_pf"],
    "model": ["wake_first_us", "wake_mean_us", "wake_min_us", "wake_max_us", "e_wake_nj",
              "e_wake_excess_nj", "e_release_nj", "vout_mean_v", "vout_low_v", "vout_high_v", "ripple_mv",
              "idd_hold_ua", "idd_parked_na", "comparator_duty", "bank_saving_ua", "ready_missed",
              "breakeven_found"],
}

# Parameters that the model reads, in the order of the parameter file
MODEL_PARAMETERS = (
    ["vdd_v"]
    + [f"pump_charge_{level}_pc" for level in LEVELS]
    + [f"pump_supply_{level}_pc" for level in LEVELS]
    + ["pump_idle_na", "pump_handover_rise_ns", "pump_handover_fall_ns", "clkgen_strobe_pc",
       "clkgen_cycle_pc", "clkgen_hold_na", "clkgen_powerdown_na", "comparator_offset_mv", "comparator_delay_ns",
       "comparator_decision_pc", "comparator_powerdown_na", "divider_null_v", "divider_current_ua",
       "clamp_resistance_kohm", "clamp_released_na", "pump_powerdown_na", "divider_na",
       "divider_powerdown_na", "clamp_powerdown_na", "bank_flops", "bank_leakage_0v_na",
       "bank_leakage_1v_na"]
)

FIGURE = re.compile(r"^\s*(?:\w+\.)?(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b(.*)$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
KIT_NAME = re.compile(r"\bsky130_fd_sc_hd__\w+", re.IGNORECASE)


class ModelError(Exception):
    """A simulation or measure of the model bench that failed."""


def progress(message):
    print(f"model: {message}", flush=True)


def parse_figures(text):
    """Figures printed as 'name = number', with ngspice's plot prefix dropped."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value, rest = match.groups()
        if rest.strip() and not rest.strip().startswith("("):
            continue
        figures[name] = float(value)
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{source} printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def read_params(path):
    """Read a parameter file of 'name = value' lines; '*' starts a comment."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    params = {}
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = FIGURE.match(stripped)
        if not match or match.group(3).strip():
            raise ModelError(f"{path} line {number} is not 'name = value': {line!r}")
        params[match.group(1)] = float(match.group(2))
    require(params, MODEL_PARAMETERS, path)
    return params


def write_params(params, path, first_line):
    with open(path, "w") as handle:
        handle.write(f"* {first_line}\n")
        for name in MODEL_PARAMETERS:
            handle.write(f"{name} = {params[name]:.6g}\n")
        for name in sorted(set(params) - set(MODEL_PARAMETERS)):
            handle.write(f"{name} = {params[name]:.6g}\n")


# Deck assembly

def inline(path, seen=()):
    """A project file's text with its project includes inlined and $ROOT filled in."""
    if path in seen:
        raise ModelError(f"{path} includes itself")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    result = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            name = match.group(1)
            candidates = [os.path.join(os.path.dirname(path), name), os.path.join(ROOT, name)]
            found = next((candidate for candidate in candidates if os.path.isfile(candidate)), None)
            if found is None:
                raise ModelError(f"{path}: no included file {name}")
            result.append(f"* {line.strip()}")
            result.extend(inline(found, seen + (path,)))
        else:
            result.append(line.replace("$ROOT", ROOT))
    return result


def kit_cells(names):
    """The kit's netlists of the named standard cells."""
    if not names:
        return ""
    path = os.path.join(os.environ.get("PDK_ROOT", ""), KIT_CELLS)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    cells = []
    for name in sorted(names):
        match = re.search(rf"^\.subckt {name} .*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise ModelError(f"the kit has no cell {name}")
        cells.append(match.group(0))
    return "\n".join(cells) + "\n"


def defined_cells(path):
    with open(path) as handle:
        return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE)}


def assemble(deck, folder, header, netlist):
    """Write a run deck: the deck's title, the corner header, the cells, then the deck."""
    lines = inline(deck)
    body = "\n".join(lines[1:])
    needed = {name.lower() for name in KIT_NAME.findall(body)} - defined_cells(netlist)
    with open(os.path.join(folder, "kit_cells.spice"), "w") as handle:
        handle.write(kit_cells(needed))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
        handle.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    run = os.path.join(folder, "run.sp")
    with open(run, "w") as handle:
        handle.write(f"{lines[0]}\n.include {header}\n.include {netlist}\n.include kit_cells.spice\n{body}\n")
    return run


def log_faults(text):
    """Lines of an ngspice log that report an error, a failure or an interruption."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    faults = []
    for index, line in enumerate(lines):
        if not re.search(r"\berror\b|\bfailed\b|simulation interrupted", line, re.IGNORECASE):
            continue
        # Accept a pause that a stop condition of the deck asked for
        # ngspice reports the pause with the last message it holds, so a convergence retry
        # earlier in the run can stand where "pause requested" would.
        asked = (index >= 2 and line.endswith("simulation interrupted")
                 and lines[index - 1].startswith("doAnalyses:")
                 and lines[index - 2].split(":", 1)[-1].strip().startswith("condition met: stop"))
        if not asked:
            faults.append(line)
    return faults


def simulate(name, deck, work, header, netlist):
    """Run one deck in its own folder and return what it printed."""
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    run = assemble(deck, folder, header, netlist)
    started = time.monotonic()
    progress(f"simulating {name} ({os.path.relpath(deck, ROOT)})")
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", os.path.basename(run)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode}, see {folder}/run.log")
    faults = log_faults(text)
    if faults:
        raise ModelError(f"{name}: {faults[0].strip()} (see {folder}/run.log)")
    progress(f"{name} done in {time.monotonic() - started:.0f} s")
    return text


# Block parameters

def characterise(work, header, netlist):
    figures = {}
    for name in DECKS:
        text = simulate(name, os.path.join(ROOT, "benches/model", f"{name}.sp"), work, header, netlist)
        figures.update(require(parse_figures(text), EXPECTED[name], name))
    return derive(figures)


def derive(figures):
    """Model parameters and derived block figures from the decks' figures."""
    params = dict(figures)
    params["vdd_v"] = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not params["vdd_v"] > 0:
        raise ModelError("SIGNOFF_VDD is not set")

    # Check the decks' own sanity flags
    if figures["offset_at_limit"] != 0:
        raise ModelError(f"comparator offset {figures['comparator_offset_mv']:g} mV lies at the end of its search")
    if figures["decision_missed"] != 0:
        raise ModelError(f"the comparator took {figures['comparator_delay_ns']:g} ns, past the next clock edge")
    if not -1.1 < figures["divider_null_v"] < -0.9:
        raise ModelError(f"divider null {figures['divider_null_v']:g} V is no divider's")
    for level in LEVELS:
        if not figures[f"pump_charge_{level}_pc"] > 0:
            raise ModelError(f"pump charge at level {level} is not positive")
    for level in ("0", "100"):
        zero, one = figures[f"flop_q_zero_{level}_v"], figures[f"flop_q_one_{level}_v"]
        if zero > 0.1 * params["vdd_v"] or one < 0.9 * params["vdd_v"]:
            raise ModelError(f"bank flops hold {zero:g} V and {one:g} V, not their bits")

    # Take the clock generator's charge per enabled cycle above its ungated cycle
    enabled = sum(figures[f"clkgen_enabled_{level}_pc"] for level in LEVELS) / len(LEVELS)
    params["clkgen_cycle_pc"] = enabled - figures["clkgen_strobe_pc"]

    # Derive the pump's output resistance and parasitic fraction near the target
    slope_pf = (figures["pump_charge_075_pc"] - figures["pump_charge_100_pc"]) / 0.25
    params["pump_resistance_kohm"] = 1.0 / (2 * CLOCK_HZ * slope_pf * 1e-12) / 1e3 if slope_pf > 0 else float("inf")
    params["pump_parasitic_fraction"] = 1.0 - figures["pump_charge_100_pc"] / figures["pump_supply_100_pc"]

    # Scale the flop figures to the bank
    flops = figures["bank_flops"]
    params["bank_leakage_0v_na"] = figures["flop_supply_0_pa"] * flops * 1e-3
    params["bank_leakage_1v_na"] = figures["flop_supply_100_pa"] * flops * 1e-3
    params["bank_well_1v_na"] = figures["flop_well_100_pa"] * flops * 1e-3
    return params


# Model and transistor runs

def compile_model(work):
    binary = os.path.join(work, "nbias_model_run.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    progress("compiling the model")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", binary, "-s", "nbias_model_run"] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise ModelError(f"iverilog: {(compiled.stderr or compiled.stdout).strip()}")
    return binary


def run_model(work, params_path, cycles, binary=None, log_name="model.log", quiet=False, load_a=1e-6):
    binary = binary or compile_model(work)
    if not quiet:
        progress(f"running the model over {cycles} sleep-wake cycles with {load_a:.3g} A of load")
    result = subprocess.run(["vvp", "-n", binary, f"+nbias_params={params_path}", f"+cycles={cycles}",
                             f"+iload={load_a:.6g}"],
                            cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(work, log_name), "w") as log:
        log.write(result.stdout)
    if not quiet:
        for line in result.stdout.splitlines():
            if line.startswith("model: "):
                print(line, flush=True)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", result.stdout):
        raise ModelError(f"the model stopped, see {work}/{log_name}")
    figures = parse_figures(result.stdout)
    required = require(figures, EXPECTED["model"], "the model")
    if figures["breakeven_found"] == 1:
        required.update(require(figures, ["t_breakeven_ms"], "the model"))
    return required


def run_transistors(work, header, netlist):
    simulate("wakeup", os.path.join(ROOT, "benches/model/wakeup.sp"), work, header, netlist)
    path = os.path.join(work, "wakeup", "wakeup.raw")
    vectors = rawfile.read(path)
    return post.wake_time(vectors, post.enable_edge(vectors, "rising")) * 1e6


def report(figures, source=""):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}{source}", flush=True)


def bench():
    try:
        work = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"error: model bench: {error.args[0]} is not set; run it through signoff", file=sys.stderr)
        return 2

    try:
        progress(f"characterising the blocks at {corner}")
        params = characterise(work, header, netlist)
        params_path = os.path.join(work, "model.params")
        write_params(params, params_path, f"Block parameters at {corner}, from the model bench's decks in benches/model")
        progress(f"wrote {params_path}")
        read_params(params_path)
        binary = compile_model(work)
        model = run_model(work, params_path, CYCLES, binary)

        # Hold the wells again with the bank's own well current as the load
        bank_load_a = max(params["bank_well_1v_na"], 0.0) * 1e-9
        bank = run_model(work, params_path, 1, binary, "model_bank_load.log", load_a=bank_load_a)

        progress("simulating the wake-up on transistors")
        wake_transistor_us = run_transistors(work, header, netlist)
    except (ModelError, measure.MeasureError, rawfile.RawFileError, OSError) as error:
        print(f"error: model bench: {error}", file=sys.stderr)
        return 1

    wake_model_us = model["wake_first_us"]
    figures = {
        "wake_model_us": wake_model_us,
        "wake_transistor_us": wake_transistor_us,
        "wake_error_pct": abs(wake_model_us - wake_transistor_us) / wake_transistor_us * 100,
    }
    figures.update({name: value for name, value in model.items() if name != "wake_first_us"})
    figures["idd_hold_bank_ua"] = bank["idd_hold_ua"]
    figures["breakeven_bank_found"] = bank["breakeven_found"]
    if "t_breakeven_ms" in bank:
        figures["t_breakeven_bank_ms"] = bank["t_breakeven_ms"]
    if model["breakeven_found"] != 1:
        progress(f"no break-even at {corner} with 1 uA of load: the bank saves {model['bank_saving_ua']:.4g} uA, "
                 f"and the generator draws {model['idd_hold_ua']:.4g} uA holding the wells against "
                 f"{model['idd_parked_na']:.4g} nA parked")
    if bank["breakeven_found"] != 1:
        progress(f"no break-even at {corner} with the bank's own {bank_load_a * 1e9:.3g} nA of well current: "
                 f"the generator draws {bank['idd_hold_ua']:.4g} uA holding the wells")
    figures.update({name: params[name] for name in params if name not in figures})
    report(figures)
    return 0


def cycles(params_path, count, work):
    """Run the model alone over many sleep-wake cycles."""
    read_params(params_path)
    os.makedirs(work, exist_ok=True)
    report(run_model(work, os.path.abspath(params_path), count, log_name="cycles.log"), " (model)")


def spread(params_path, sigma_mv, samples, seed, work):
    """Run the model over a fixed-seed draw of comparator offsets and report the regulation."""
    params = read_params(params_path)
    os.makedirs(work, exist_ok=True)
    binary = compile_model(work)
    draw = random.Random(seed)
    means, lows, highs, wakes = [], [], [], []
    progress(f"{samples} offsets drawn with sigma {sigma_mv:g} mV about {params['comparator_offset_mv']:g} mV, seed {seed}")
    for sample in range(1, samples + 1):
        offset = params["comparator_offset_mv"] + draw.gauss(0.0, sigma_mv)
        sample_params = dict(params, comparator_offset_mv=offset)
        path = os.path.join(work, "sample.params")
        write_params(sample_params, path, f"Spread sample {sample}, comparator offset {offset:.4g} mV")
        figures = run_model(work, path, 1, binary, log_name="sample.log", quiet=True)
        means.append(figures["vout_mean_v"])
        lows.append(figures["vout_low_v"])
        highs.append(figures["vout_high_v"])
        wakes.append(figures["wake_first_us"])
        if sample % 20 == 0 or sample == samples:
            progress(f"sample {sample} of {samples}: offset {offset:+.3f} mV, mean output {figures['vout_mean_v']:.4f} V")
    count = len(means)
    average = sum(means) / count
    sigma = (sum((value - average) ** 2 for value in means) / (count - 1)) ** 0.5
    outside = sum(1 for low, high in zip(lows, highs)
                  if low < post.TARGET_V - post.WAKE_BAND_V or high > post.TARGET_V + post.WAKE_BAND_V)
    report({
        "samples": count,
        "vout_mean_v": average,
        "vout_sigma_mv": sigma * 1e3,
        "vout_mean_lowest_v": min(means),
        "vout_mean_highest_v": max(means),
        "vout_lowest_v": min(lows),
        "vout_highest_v": max(highs),
        "samples_outside_band": outside,
        "wake_longest_us": max(wakes),
    }, " (model)")


USAGE = """usage: python3 -m nbias.model                                  the model bench, run by signoff
       python3 -m nbias.model cycles PARAMS COUNT                   the model alone over COUNT cycles
       python3 -m nbias.model spread PARAMS SIGMA_MV SAMPLES SEED   regulation over drawn offsets"""


def main(arguments):
    if not arguments:
        return bench()
    work = os.path.join(ROOT, "build", "model", arguments[0])
    try:
        if arguments[0] == "cycles" and len(arguments) == 3:
            cycles(arguments[1], int(arguments[2]), work)
        elif arguments[0] == "spread" and len(arguments) == 5:
            spread(arguments[1], float(arguments[2]), int(arguments[3]), int(arguments[4]), work)
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except (ModelError, ValueError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
