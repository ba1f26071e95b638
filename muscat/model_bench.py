# =============================================================================
# model_bench.py     Loop model from block decks, against the chain
# =============================================================================

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from muscat import measure, model
from muscat.waves import MeasureError, crossings, read_wrdata, sample

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
SPICE_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9}

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Noise below this frequency changes the threshold by less than its rms
# over a packet, so it is counted as offset, not as decision noise.
NOISE_FLOOR_HZ = 1e5

# Latch noise estimate: kT/C of the StrongARM's two integrating nodes, about
# 10 fF each, at the latch input with no gain of its own.
LATCH_NODE_F = 10e-15

DEFAULT_BACKGROUND = "8u"

# SWING code of the chain run; the model runs every code
CHAIN_CODE = 3

LEVEL_NAMES = ("tia_bg_v", "trip_v", "vstep_off_v", "i_vbn_a", "i_vrefn_a", "i_vrefp_a",
               "vstep_code0_v", "vstep_code1_v", "vstep_code2_v", "vstep_code3_v",
               "z_tia_ohm", "z_vstep_ohm", "z_vtrip_ohm")

# Rising clock edges of core.sp (edge k at 5.5 + 40k ns) that bound each part
ACQUIRE_RAMP_NS = (310.0, 1606.0)
DATA_RAMP_NS = (2910.0, 4206.0)
PRESET_EDGE = 7
PUMP_EDGES = {"fine_up": (42, 45), "coarse_up": (47, 49), "fine_down": (52, 55),
              "coarse_down": (57, 59)}
STEP_EDGES = (64, 68)
DROOP_EDGES = (68, 72)

# Rising clock edges of settle.sp: the first decision of SETTLE, its length
# and the cycles recorded
SETTLE_EDGE = 5
PRESET_CYCLES = 8
SETTLE_CYCLES = 26


# -----------------------------------------------------------------------------
# Environment
# -----------------------------------------------------------------------------

def spice_number(text):
    """A SPICE value such as 8u or 1.5meg."""
    match = SPICE_VALUE.match(text.strip())
    if not match or match.group(2).lower() not in SCALE:
        raise MeasureError(f"not a SPICE value: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    setting = {name: os.environ[name] for name in names}

    # A row without a background (sensitivity) runs the model alone at the
    # highest background, which carries the most shot noise.
    setting["chain"] = bool(os.environ.get("SIGNOFF_IBG"))
    setting["SIGNOFF_IBG"] = os.environ.get("SIGNOFF_IBG") or DEFAULT_BACKGROUND
    try:
        setting["vdd"] = float(setting["SIGNOFF_VDD"])
        setting["temp"] = float(setting["SIGNOFF_TEMP"])
    except ValueError:
        raise MeasureError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    setting["ibg"] = spice_number(setting["SIGNOFF_IBG"])
    if not 0 < setting["ibg"] < 20e-6:
        raise MeasureError(f"SIGNOFF_IBG out of range: {setting['SIGNOFF_IBG']}")
    return setting


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def set_params(text, values):
    """Deck text with each named .param given a new value; each must exist."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(?i)((?<=\s){re.escape(name)}\s*=(?!=)\s*)(\{{[^}}]*\}}|\S+)")
        hits = 0
        for index, line in enumerate(lines):
            if line.lower().startswith(".param") and pattern.search(line):
                lines[index] = pattern.sub(lambda match: match.group(1) + value, line, count=1)
                hits += 1
        if hits != 1:
            raise MeasureError(f".param {name} found {hits} times")
    return "\n".join(lines) + "\n"


INCLUDE = re.compile(r"(?im)^\.include\s+[\"']?([^\s\"']+)[\"']?\s*$")


def inline_includes(text, depth=0):
    """The project's own includes written out in place, as signoff does.

    Their paths are relative to the project's root, which ngspice would
    take relative to the run folder. Absolute paths (kit, header, cells)
    stay includes.
    """
    if depth > 8:
        raise MeasureError("includes nested too deep")

    def expand(match):
        path = match.group(1)
        if path.startswith("/"):
            return match.group(0)
        try:
            included = (ROOT / path).read_text()
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error.strerror}") from None
        return inline_includes(included, depth + 1).rstrip("\n")

    return INCLUDE.sub(expand, text)


def assemble(deck_text, setting, values):
    """The deck with the corner's header and cells after its title line."""
    title, _, body = deck_text.partition("\n")
    body = set_params(inline_includes(body), values)
    return "\n".join([title, f".include {setting['SIGNOFF_HEADER']}",
                      f".include {setting['SIGNOFF_NETLIST']}", body])


def write_spiceinit(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def run_ngspice(folder, name, text, done):
    """Runs one deck in folder; its log must end the control block with done."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{name}.sp: {seconds:.1f} s of CPU", file=sys.stderr)
    if status != 0:
        raise MeasureError(f"ngspice exited {status} on {name}.sp, see {log}")
    return check_log(log.read_text(errors="replace"), name, done)


def check_log(output, name, done):
    """The log of a run that printed no error and reached its last line."""
    errors = [line for line in output.splitlines() if re.match(r"^\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise MeasureError(f"{name}.sp: {errors[0].strip()}")
    if done not in output:
        raise MeasureError(f"{name}.sp did not finish its control block")
    return output


def log_figures(output, names):
    """The named 'name = number' lines of a log, each exactly once."""
    found = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise MeasureError(f"{name} printed twice")
        if not NUMBER.match(text) or not math.isfinite(float(text)):
            raise MeasureError(f"{name} is not a number: {text!r}")
        found[name] = float(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"figures missing: {', '.join(missing)}")
    return found


def read_columns(path, names):
    """Columns of a wrdata file whose header holds exactly the given names."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3 or lines[0] != list(names):
        raise MeasureError(f"{path}: header or data missing")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a field is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: rows of unequal length or values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


# -----------------------------------------------------------------------------
# Levels, steps and noise
# -----------------------------------------------------------------------------

def noise_spectrum(path):
    columns = read_columns(path, ("frequency", "onoise", "inoise"))
    if np.any(columns["inoise"] <= 0) or np.any(np.diff(columns["frequency"]) <= 0):
        raise MeasureError(f"{path}: spectrum without a transfer or a rising frequency")
    return columns


def band_power(spectrum, density):
    """Integral of a power density over the noise band, V^2."""
    frequency = spectrum["frequency"]
    inside = frequency >= NOISE_FLOOR_HZ
    return float(np.trapezoid(density[inside], frequency[inside]))


def noise_figures(folder, setting):
    """rms noise in mV: tia alone, hold, the preamplifier's input (tia minus
    hold), the preamplifier's own and the latch's estimate referred to it,
    and the sum at the decision.

    Shot noise 2qI enters through each spectrum's own transfer from the
    photocurrent (onoise/inoise). The preamplifier's output is referred
    back through its gain from tia minus hold at the lowest frequency.
    """
    tia = noise_spectrum(folder / "model_noise_tia.dat")
    hold = noise_spectrum(folder / "model_noise_hold.dat")
    difference = noise_spectrum(folder / "model_noise_input.dat")
    preamp = noise_spectrum(folder / "model_noise_preamp.dat")
    ibg = setting["ibg"]

    def transfer(spectrum):
        return spectrum["onoise"] / spectrum["inoise"]

    gain = transfer(preamp)[0] / transfer(difference)[0]
    if not 1 < gain < 100:
        raise MeasureError(f"preamplifier gain {gain:.3g} out of range")

    shot_tia = band_power(tia, 2 * CHARGE * ibg * transfer(tia) ** 2)
    shot_unit = band_power(preamp, 2 * CHARGE * transfer(preamp) ** 2) / gain**2
    latch = 2 * BOLTZMANN * (setting["temp"] + 273.15) / LATCH_NODE_F / gain**2
    decision = band_power(preamp, preamp["onoise"] ** 2) / gain**2 + shot_unit * ibg

    # The preamplifier's own part: its output less the noise of its input,
    # tia minus hold, carried through its gain at each frequency.
    carried = (difference["onoise"] * transfer(preamp) / transfer(difference)) ** 2
    own = band_power(preamp, preamp["onoise"] ** 2 - carried) / gain**2
    if own <= 0:
        raise MeasureError("the preamplifier's own noise does not come out positive")

    return {
        "noise_preamp_mv": 1e3 * math.sqrt(own),
        "noise_tia_mv": 1e3 * math.sqrt(band_power(tia, tia["onoise"] ** 2) + shot_tia),
        "noise_hold_mv": 1e3 * math.sqrt(band_power(hold, hold["onoise"] ** 2)),
        "noise_input_mv": 1e3 * math.sqrt(band_power(difference, difference["onoise"] ** 2)
                                          + band_power(difference, 2 * CHARGE * ibg
                                                       * transfer(difference) ** 2)),
        "noise_latch_mv": 1e3 * math.sqrt(latch),
        "noise_mv": 1e3 * math.sqrt(decision + latch),
        "preamp_gain": gain,
        "shot_mv2_per_ua": shot_unit,
    }


def run_levels(folder, setting):
    text = assemble((DECKS / "levels.sp").read_text(), setting, {"ibg": repr(setting["ibg"])})
    figures = log_figures(run_ngspice(folder, "levels", text, "levels bench: done"), LEVEL_NAMES)
    sweep = read_columns(folder / "model_tia.dat", ("i-sweep", "tia"))
    figures["eye"] = model.Eye(1e6 * sweep["i-sweep"], 1e3 * sweep["tia"], 1e6 * setting["ibg"])
    figures["step_mv"] = {code: 1e3 * (figures[f"vstep_code{code}_v"] - figures["vstep_off_v"])
                          for code in model.CODE_CURRENT_UA}
    figures.update(noise_figures(folder, setting))
    return figures


def eye_figures(eye, modulation_ua):
    """Swing and transimpedance at both backgrounds of the specification."""
    figures = {}
    for background in (1.0, 8.0):
        at = model.Eye(eye.current_ua, eye.tia_mv, background)
        figures[f"swing_{background:g}u_mv"] = at.swing_mv(modulation_ua)
        slope = np.gradient(eye.tia_mv, eye.current_ua)
        figures[f"zt_{background:g}u_kohm"] = float(np.interp(background, eye.current_ua, slope))
    return figures


# -----------------------------------------------------------------------------
# Core: offsets, pump steps, injection, step ratio and droop
# -----------------------------------------------------------------------------

def edge_ns(index):
    return model.RISE_NS + model.PERIOD_NS * index


def core_parameters(waves, vdd):
    """Loop parameters in mV from the core deck's record.

    hold and tia are read 0.5 ns before rising edges, where the latch
    decides, and dec after the falling edge that follows.
    """
    time = waves["time"]
    hold, tia, dec, vstep = (waves[name] for name in ("hold", "tia", "dec", "vstep"))
    clk = waves["clk"]

    def level(values, index):
        return 1e3 * sample(time, values, (edge_ns(index) - 0.5) * 1e-9)

    def decision(index):
        return sample(time, dec, (edge_ns(index) + 25.0) * 1e-9) > vdd / 2

    # Each offset is taken from hold before tia leaves the background for its
    # ramp, because hold follows tia by about 1 % through the preamplifier's
    # gate and the open preset switch, as it does in the chain.
    def offset(window, before):
        start, end = (value * 1e-9 for value in window)
        threshold = measure.ramp_threshold(time, clk, tia, dec, vdd, start, end)
        return 1e3 * threshold - level(hold, before)

    offset_acquire = offset(ACQUIRE_RAMP_NS, PRESET_EDGE)
    parameters = {"offset_mv": offset_acquire,
                  "offset_data_mv": offset(DATA_RAMP_NS, DROOP_EDGES[1]),
                  "preset_core_mv": level(hold, PRESET_EDGE) - level(tia, PRESET_EDGE)}

    for kind, (first, last) in PUMP_EDGES.items():
        up = kind.endswith("_up")
        wrong = [index for index in range(first, last + 1) if decision(index) != up]
        if wrong:
            raise MeasureError(f"the {kind} pump went the wrong way at edges {wrong}")
        move = (level(hold, last) - level(hold, first)) / (last - first)
        parameters[f"{kind}_mv"] = move if up else -move
        if parameters[f"{kind}_mv"] <= 0:
            raise MeasureError(f"the {kind} step is not positive")

    # pump stop after the last cycle of each fine sequence
    last_up, last_down = PUMP_EDGES["fine_up"][1], PUMP_EDGES["fine_down"][1]
    parameters["freeze_up_mv"] = (level(hold, last_up + 1) - level(hold, last_up)
                                  - parameters["fine_up_mv"])
    parameters["freeze_down_mv"] = (level(hold, last_down + 1) - level(hold, last_down)
                                    + parameters["fine_down_mv"])

    before, after = STEP_EDGES
    vstep_move = level(vstep, after) - level(vstep, before)
    if abs(vstep_move) < 1.0:
        raise MeasureError(f"vstep moved by only {vstep_move:.3g} mV")
    parameters["step_ratio"] = (level(hold, after) - level(hold, before)) / vstep_move

    first, last = DROOP_EDGES
    parameters["droop_mv_per_us"] = ((level(hold, last) - level(hold, first))
                                     / ((last - first) * model.PERIOD_NS / 1000))
    return parameters


def run_core(folder, setting, levels):
    values = {
        "tia_bg": f"{levels['tia_bg_v']:.6f}",
        "trip": f"{levels['trip_v']:.6f}",
        "vstep0": f"{levels['vstep_off_v']:.6f}",
        "step": f"{1e-3 * levels['step_mv'][CHAIN_CODE]:.6f}",
        "rtia": f"{levels['z_tia_ohm']:.1f}",
        "rstep": f"{levels['z_vstep_ohm']:.1f}",
        "rtrip": f"{levels['z_vtrip_ohm']:.1f}",
        "ivbn": f"{levels['i_vbn_a']:.5g}",
        "ivrefn": f"{abs(levels['i_vrefn_a']):.5g}",
        "ivrefp": f"{abs(levels['i_vrefp_a']):.5g}",
    }
    text = assemble((DECKS / "core.sp").read_text(), setting, values)
    run_ngspice(folder, "core", text, "core bench: done")
    return core_parameters(read_wrdata(folder / "model_core.dat"), setting["vdd"])


# -----------------------------------------------------------------------------
# Settling of tia in the chain
# -----------------------------------------------------------------------------

def settle_figures(waves, tia_bg_v, vdd):
    """tia at each decision from SETTLE on as the loop sees it (mV), and
    hold minus tia at the first decision after the preset opens.

    The floating hold still follows vtrip and vstep as they settle with tia,
    so its move after the preset opens, up to the end of the record, is
    taken off tia: the loop then acts on a hold that no longer moves.
    Decisions are read 0.5 ns before the rising edges of clk_core.
    """
    time = waves["time"]
    tia, hold = waves["tia"], waves["hold"]
    edges = crossings(time, waves["clk"], vdd / 2, "rise")
    index = np.rint((edges - model.RISE_NS * 1e-9) / (model.PERIOD_NS * 1e-9)).astype(int)
    wanted = np.arange(SETTLE_EDGE, SETTLE_EDGE + SETTLE_CYCLES)
    found = {number: edge for number, edge in zip(index, edges)}
    missing = [int(number) for number in wanted if number not in found]
    if missing:
        raise MeasureError(f"no clock edge {missing[0]} in the settle record")
    at = np.array([found[number] for number in wanted]) - 0.5e-9
    tia_mv = 1e3 * (sample(time, tia, at) - tia_bg_v)
    hold_mv = 1e3 * sample(time, hold, at)
    plate_mv = hold_mv - hold_mv[-1]
    plate_mv[:PRESET_CYCLES] = plate_mv[PRESET_CYCLES]
    preset = hold_mv[PRESET_CYCLES] - 1e3 * sample(time, tia, at[PRESET_CYCLES])
    return list(tia_mv - plate_mv), preset


def run_settle(folder, setting, levels):
    text = assemble((DECKS / "settle.sp").read_text(), setting, {"ibg": repr(setting["ibg"])})
    run_ngspice(folder, "settle", text, "settle bench: done")
    return settle_figures(read_wrdata(folder / "model_settle.dat"), levels["tia_bg_v"],
                          setting["vdd"])


# -----------------------------------------------------------------------------
# Chain
# -----------------------------------------------------------------------------

def acquire_deck(setting):
    """The acquire bench with the chain's sequencer from this folder."""
    text = (ROOT / "benches" / "acquire.sp").read_text()
    text = assemble(text, setting, {"ibg": repr(setting["ibg"]), "code": str(CHAIN_CODE)})
    if "$ROOT" not in text:
        raise MeasureError("the acquire deck names no sequencer under $ROOT")
    return text.replace("$ROOT", str(ROOT))


def run_chain(folder, setting):
    run_ngspice(folder, "acquire", acquire_deck(setting), "search: done")
    return measure.acquire_figures(read_wrdata(folder / "acquire.dat"),
                                   measure.read_search(folder / "search.dat"), setting["vdd"])


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def loop_params(core, levels, preset_mv, noise=False):
    return model.Params(
        offset_mv=core["offset_mv"], offset_data_mv=core["offset_data_mv"],
        preset_mv=preset_mv,
        coarse_up_mv=core["coarse_up_mv"], coarse_down_mv=core["coarse_down_mv"],
        fine_up_mv=core["fine_up_mv"], fine_down_mv=core["fine_down_mv"],
        freeze_up_mv=core["freeze_up_mv"], freeze_down_mv=core["freeze_down_mv"],
        step_ratio=core["step_ratio"], droop_mv_per_us=core["droop_mv_per_us"],
        noise_mv=levels["noise_mv"] if noise else 0.0,
    )


def sensitivity(params, levels, tia_mv, curve=None):
    """Modulation for a bit-error ratio of 1e-9 on code 00.

    The threshold is the noiseless model's. The noise at the lit level adds
    the shot noise of the modulation to that at the background. With a path
    in curve, the bit-error ratio against modulation is written there too.
    """
    eye = levels["eye"]
    step = levels["step_mv"][0]
    threshold = model.predict(params, eye, step, model.CODE_CURRENT_UA[0], tia_mv).threshold_mv
    sigma = levels["noise_mv"]
    shot = levels["shot_mv2_per_ua"]
    highest = eye.current_ua[-1] - eye.background_ua
    sigma_one = lambda current: math.sqrt(sigma**2 + shot * current)
    if curve is not None:
        modulation = np.linspace(0.5, min(2.5, highest), 81)
        ratio = [float(model.bit_error_ratio(threshold, eye.swing_mv(current), sigma,
                                             sigma_one(current))) for current in modulation]
        np.savetxt(curve, np.column_stack([modulation, ratio]), fmt="%.6e",
                   header="modulation_ua ber", comments="")
    return model.sensitivity_ua(threshold, eye.swing_mv, sigma, sigma_one, highest)


def figures(folder, setting):
    levels = run_levels(folder, setting)
    core = run_core(folder, setting, levels)
    tia_mv, preset_mv = run_settle(folder, setting, levels)
    chain = run_chain(folder, setting) if setting["chain"] else None

    params = loop_params(core, levels, preset_mv)
    modulation = model.CODE_CURRENT_UA[CHAIN_CODE]
    step = levels["step_mv"][CHAIN_CODE]
    prediction = model.predict(params, levels["eye"], step, modulation, tia_mv)
    noisy = loop_params(core, levels, preset_mv, noise=True)

    result = {"thr_err_model_mv": prediction.thr_err_mv}
    if chain:
        result["thr_err_chain_mv"] = chain["thr_err_mv"]
        result["thr_delta_mv"] = prediction.thr_err_mv - chain["thr_err_mv"]
    result.update({
        "thr_random_mv": model.random_part_mv(noisy, levels["eye"], step, modulation, tia_mv),
        "ready_model_us": prediction.ready_us,
        "sens_ua": sensitivity(params, levels, tia_mv, curve=folder / "ber_code0.dat"),
        "swing_mv": levels["eye"].swing_mv(modulation),
        "step_mv": step,
        "step_code0_mv": levels["step_mv"][0],
    })
    result.update(eye_figures(levels["eye"], modulation))
    result.update(core)
    result["preset_mv"] = preset_mv
    result["tia_settle_mv"] = tia_mv[PRESET_CYCLES]
    result["hold_frozen_mv"] = prediction.hold_mv
    for name, value in prediction.terms.items():
        result[f"term_{name}_mv"] = value
    result["retries_model"] = prediction.extensions + prediction.retries
    if chain:
        result["ready_chain_us"] = chain["ready_us"]
        result["preset_chain_mv"] = chain["preset_mv"]
        result["retries_chain"] = chain["retries"]
    for code in model.CODE_CURRENT_UA:
        result[f"thr_err_code{code}_mv"] = model.predict(
            params, levels["eye"], levels["step_mv"][code], model.CODE_CURRENT_UA[code],
            tia_mv).thr_err_mv
    for name in ("noise_tia_mv", "noise_hold_mv", "noise_input_mv", "noise_preamp_mv",
                 "noise_latch_mv", "noise_mv", "preamp_gain"):
        result[name] = levels[name]
    return result


def main():
    try:
        setting = environment()
        folder = Path(setting["SIGNOFF_DIR"])
        write_spiceinit(folder)
        result = figures(folder, setting)
    except (MeasureError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if setting["chain"]:
        print("note: thr_err_model_mv, thr_random_mv and sens_ua come from the model; "
              "thr_err_chain_mv from one acquire run of the chain")
    else:
        print(f"note: no background given, so the model alone ran at {DEFAULT_BACKGROUND} "
              "of background and the chain was not simulated")
    print("note: noise is estimated from .noise (ngspice has no periodic noise analysis), "
          f"integrated above {NOISE_FLOOR_HZ / 1e3:g} kHz; the latch's noise is an estimate "
          "(kT/C of two 10 fF nodes), not a simulation")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
