#!/usr/bin/env python3
"""Model bench: block runs at this corner give the model its parameters, and the model runs in Icarus."""

import math
import os
import pathlib
import re
import sys
import tempfile
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import calcomp_post  # noqa: E402
import fixed_code  # noqa: E402
import model_run  # noqa: E402
import wrdata  # noqa: E402

BITS = 5
CODES = 2 ** BITS
FREQUENCY = 1e6
VREF = 0.8
AMPLIFY_S = 45e-9
CLOCK_S = 100e-9
BOLTZMANN = 1.380649e-23

# trim codes of the fixed-code stage runs; code 16 is the untrimmed stage
AGREEMENT_CODES = (0, 16, 31)
UNTRIMMED_CODE = 16
SINE_SEED = 1

# Cf2 and the comparator's input units are taken from the netlists themselves, so that the ratios
# follow any change there
SIGNAL_PATH = ROOT / "ip" / "signal_path.sp"
CALCOMP = ROOT / "ip" / "calcomp.sp"
CF2_LINE = re.compile(r"^xcf2([pn])\S*\s+\S+\s+\S+\s+(sky130_fd_pr__cap_mim_m3_1\s+[^$\n]*[^$\s])", re.M)
COMPARATOR_LINE = re.compile(r"^xc(ma|mb|x)p\s+\S+\s+\S+\s+(sky130_fd_pr__cap_mim_m3_1\s+[^$\n]*[^$\s])", re.M)

DECK = """coupling network at every trim code, amplify phase, in conversion and in calibration
.include {header}
.include {netlist}
.options rshunt=1e12

vsup vdd 0 {{vdd}}
vvcm vcm 0 0.9

* amplify phase, array reset open
vp1 p1 0 0
vp1b p1b 0 {{vdd}}
vp2 p2 0 {{vdd}}
vp2b p2b 0 0
vcal cal 0 0
vcalb calb 0 {{vdd}}
vrst rst 0 0
vrstb rstb 0 {{vdd}}
{bit_sources}

* 1 V differential on the main outputs, virtual grounds held by 0 V sources
vmp mp 0 dc 0.9 ac 0.5
vmn mn 0 dc 0.9 ac 0.5 180
vgp gp 0 0.9
vgn gn 0 0.9
xdut mp mn gp gn vcm p1 p1b p2 p2b rst rstb cal calb {bit_ports} vdd 0 trim_coupling

* Cf2 of both sides, driven the same way
vfp fp 0 dc 0.9 ac 0.5
vfn fn 0 dc 0.9 ac 0.5 180
vhp hp 0 0.9
vhn hn 0 0.9
{cf2}

* one input unit of the calibration comparator, for its sampled noise
vua ua 0 dc 0.9 ac 1
vub ub 0 0.9
{comparator_unit}

.control
ac lin 1 {frequency} {frequency}
let unit = imag(i(vub))/(2*pi*{frequency})
echo "comparator_unit $&unit"
{runs}
.endc
.end
"""

RUN = """{alters}
ac lin 1 {frequency} {frequency}
let coupling = (imag(i(vgp)) - imag(i(vgn)))/(2*pi*{frequency})
let feedback = (imag(i(vhp)) - imag(i(vhn)))/(2*pi*{frequency})
echo "{tag} {code} $&coupling $&feedback"
"""

# Both differential loops of the loop bench, from the same network and probes, at low frequency and
# at crossover. The first point sits far below the main loop's dominant pole.
LOOP_CONTROL = """.control
set noaskquit
save drvmp drvmn outmp outmn vzp#branch vzn#branch drvap drvan outap outan vtp#branch vtn#branch

* main loop, voltage then current injection (ac1, ac2)
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 180
ac dec 10 100 5g
let tv = -(v(drvmp)-v(drvmn))/(v(outmp)-v(outmn))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 180
ac dec 10 100 5g
let di = i(vzp) - i(vzn)
let ti = di/(2 - di)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let ugf_main = -1
meas ac ugf_main when tdb=0
let loop_main = mag(t[0])
echo "loop_gain_main = $&loop_main"
echo "ugf_main_hz = $&ugf_main"
alter @izp[acmag] = 0
alter @izn[acmag] = 0

* auxiliary loop, voltage then current injection (ac3, ac4)
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
ac dec 10 100 5g
let vx = v(outap) - v(outan)
let vy = v(drvap) - v(drvan)
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 0.5
alter @itn[acmag] = 0.5
ac dec 10 100 5g
let iy = i(vtp) - i(vtn)
let tv = -ac3.vy / ac3.vx
let ti = iy / (1 - iy)
let tdm = (tv*ti - 1) / (tv + ti + 2)
let tdm_db = db(tdm)
let ugf_aux = -1
meas ac ugf_aux when tdm_db = 0
let loop_aux = mag(tdm[0])
echo "loop_gain_aux = $&loop_aux"
echo "ugf_aux_hz = $&ugf_aux"
rusage time
.endc
"""

LINE = re.compile(r"(coupling|coupling_cal)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/ip/(\w+)\.sp\s*$", re.I)


class MeasurementError(Exception):
    pass


def cf2_units(text):
    """Device and size of every Cf2 unit on each side, from the signal path's netlist."""
    units = {"p": [], "n": []}
    for side, device in CF2_LINE.findall(text):
        units[side].append(device)
    if not units["p"] or sorted(units["p"]) != sorted(units["n"]):
        raise MeasurementError(f"Cf2 units do not match between the sides: {units}")
    return units


def comparator_unit(text):
    """The device line of the comparator's input units, which must all be alike."""
    found = dict(COMPARATOR_LINE.findall(text))
    if sorted(found) != ["ma", "mb", "x"] or len(set(found.values())) != 1:
        raise MeasurementError(f"the comparator's input units CMa, CMb and CX are not alike: {found}")
    return found["ma"]


def deck(header, netlist, vdd, units, unit):
    bit_sources = []
    for bit in range(BITS):
        bit_sources.append(f"vt{bit} t{bit} 0 0")
        bit_sources.append(f"vt{bit}b t{bit}b 0 {{vdd}}")
    bit_ports = " ".join(f"t{bit}" for bit in range(BITS)) + " " + " ".join(f"t{bit}b" for bit in range(BITS))
    cf2 = []
    for side in ("p", "n"):
        for index, device in enumerate(units[side]):
            cf2.append(f"xcf2{side}{index} f{side} h{side} {device}")
    runs = []
    for cal, tag in ((0, "coupling"), (1, "coupling_cal")):
        runs.append(f"alter vcal dc = {vdd if cal else 0}\nalter vcalb dc = {0 if cal else vdd}")
        for code in range(CODES):
            alters = []
            for bit in range(BITS):
                high = (code >> bit) & 1
                alters.append(f"alter vt{bit} dc = {vdd if high else 0}")
                alters.append(f"alter vt{bit}b dc = {0 if high else vdd}")
            runs.append(RUN.format(alters="\n".join(alters), frequency=f"{FREQUENCY:g}", code=code, tag=tag))
    return DECK.format(header=header, netlist=netlist, bit_sources="\n".join(bit_sources),
                       bit_ports=bit_ports, cf2="\n".join(cf2), comparator_unit=f"xcu ua ub {unit}",
                       frequency=f"{FREQUENCY:g}", runs="\n".join(runs))


def coupling_ratios(text, tag="coupling"):
    """c = Cc / Cf2 at every code, from the 'TAG CODE CC CF2' lines of the run."""
    ratios = {}
    for line in text.splitlines():
        if not line.lstrip().startswith(tag + " "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasurementError(f"garbled line '{line.strip()}'")
        try:
            code, coupling, feedback = int(match.group(2)), float(match.group(3)), float(match.group(4))
        except ValueError as error:
            raise MeasurementError(f"garbled line '{line.strip()}'") from error
        if code in ratios:
            raise MeasurementError(f"{tag} code {code} twice")
        if not (feedback > 0 and math.isfinite(coupling)):
            raise MeasurementError(f"{tag} code {code}: coupling {coupling}, Cf2 {feedback}")
        ratios[code] = coupling / feedback
    missing = [code for code in range(CODES) if code not in ratios]
    if missing:
        raise MeasurementError(f"no {tag} for codes {missing}")
    return [ratios[code] for code in range(CODES)]


def trim_figures(ratios):
    """Gain change between adjacent codes and over the whole trim, in % of the span.

    The residue carries (1 - c) times the main output, which is the residue itself to first order, so a
    change of c moves the gain by the same fraction.
    """
    if len(ratios) != CODES:
        raise MeasurementError(f"{len(ratios)} codes, {CODES} needed")
    steps = [100 * (ratios[code + 1] - ratios[code]) for code in range(CODES - 1)]
    return {
        "trim_step_min_pct": min(steps),
        "trim_step_max_pct": max(steps),
        "trim_range_pct": 100 * (ratios[-1] - ratios[0]),
    }


def figures_of(text, names):
    """The 'name = number' lines of a run for the names asked, each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise MeasurementError(f"'{match.group(1)}' printed twice")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"garbled line '{line.strip()}'") from error
        if not math.isfinite(value):
            raise MeasurementError(f"'{match.group(1)}' is {value}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no line for {', '.join(missing)}")
    return found


def comparator_noise(unit_farad, temperature_c, units=3):
    """Sampled kT/C of the comparator's summing nodes, referred to the residue span.

    Each summing node holds about three input units, and one unit carries the span, so the differential
    noise of both nodes counts Csum / Cunit times at the residue.
    """
    if not unit_farad > 0:
        raise MeasurementError(f"comparator input unit of {unit_farad} F")
    total = units * unit_farad
    kelvin = temperature_c + 273.15
    return math.sqrt(2 * BOLTZMANN * kelvin * total) / unit_farad


def read_spectrum(path):
    """Frequency and noise density columns that ngspice's wrdata wrote."""
    try:
        frequency, values = wrdata.read_table(path, 1)
    except wrdata.FormatError as error:
        raise MeasurementError(str(error)) from error
    return frequency.tolist(), values[:, 0].tolist()


def sampled_difference_rms(frequency, density, interval):
    """Rms of the difference of one noise at two instants interval apart, from its density (V/rtHz).

    Storing in cycle A and comparing in cycle B weighs the power density by 2 (1 - cos 2 pi f T).
    """
    if len(frequency) < 2 or len(frequency) != len(density):
        raise MeasurementError(f"{len(frequency)} frequencies and {len(density)} densities")
    if any(not math.isfinite(value) or value < 0 for value in density):
        raise MeasurementError("a noise density that is negative or not finite")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])) or frequency[0] < 0:
        raise MeasurementError("frequencies must rise from zero or above")
    weighed = [value ** 2 * 2 * (1 - math.cos(2 * math.pi * f * interval)) for f, value in zip(frequency, density)]
    total = sum(0.5 * (weighed[index] + weighed[index + 1]) * (frequency[index + 1] - frequency[index])
                for index in range(len(frequency) - 1))
    return math.sqrt(total)


def preamplifier_noise(spectrum, gains, temperature_c, interval=CLOCK_S):
    """The preamplifier's own noise per decision, referred to the residue span.

    Its output noise at the latch input is stored in cycle A and met again in cycle B, and the first
    storage capacitor keeps its switch's kT/C, which only the first stage's gain divides.
    """
    for name in ("span_gain", "attenuation", "first_gain", "store_ff"):
        if not gains.get(name, 0) > 0:
            raise MeasurementError(f"{name} of {gains.get(name)}")
    amplifier = sampled_difference_rms(*spectrum, interval) / gains["span_gain"]
    kelvin = temperature_c + 273.15
    stored = math.sqrt(2 * BOLTZMANN * kelvin / (gains["store_ff"] * 1e-15))
    stored /= gains["first_gain"] * gains["attenuation"]
    return math.sqrt(amplifier ** 2 + stored ** 2)


def command_deck(source, header, netlist, leaf_cells, control=None):
    """A committed bench deck made standalone: the corner's header and netlist in place of the leaf cells.

    With control, the deck's own control block is replaced.
    """
    lines = source.splitlines()
    if not lines:
        raise MeasurementError("empty deck")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and match.group(1) in leaf_cells:
            continue
        body.append(line.replace("$ROOT", str(ROOT)))
    text = "\n".join(body)
    if control is not None:
        start, stop = text.find(".control"), text.find(".endc")
        if start < 0 or stop < start:
            raise MeasurementError("the deck has no control block to replace")
        text = text[:start] + control.strip() + text[stop + len(".endc"):]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", text]) + "\n"


def leaf_cells(config=ROOT / "signoff" / "residue.toml"):
    with open(config, "rb") as handle:
        return set(tomllib.load(handle)["library"]["cells"])


def ngspice(folder, name, text):
    """Run one deck in folder and return its output, failing on an exit code or an error line."""
    try:
        return fixed_code.ngspice(folder, name, text)
    except fixed_code.MeasurementError as error:
        raise MeasurementError(f"the {name} run failed: {error}") from error


def run_coupling(folder, header, netlist, vdd):
    units = cf2_units(SIGNAL_PATH.read_text())
    unit = comparator_unit(CALCOMP.read_text())
    output = ngspice(folder, "coupling", deck(header, netlist, vdd, units, unit))
    match = re.search(r"^comparator_unit\s+(\S+)\s*$", output, re.M)
    if not match:
        raise MeasurementError("no comparator_unit line in the coupling run")
    return coupling_ratios(output), coupling_ratios(output, "coupling_cal"), float(match.group(1))


def run_bench_deck(folder, name, source, header, netlist, cells, names, control=None):
    text = command_deck((ROOT / "benches" / source).read_text(), header, netlist, cells, control)
    return figures_of(ngspice(folder, name, text), names)


def run_comparator(folder, header, netlist, cells):
    """Offset of the calibration comparator as the signal path drives it, from its own bench."""
    waveforms = pathlib.Path(folder) / "calcomp.txt"
    waveforms.unlink(missing_ok=True)
    ngspice(folder, "calcomp", command_deck((ROOT / "benches" / "calcomp.sp").read_text(), header, netlist, cells))
    try:
        return calcomp_post.figures(waveforms)
    except calcomp_post.MeasurementError as error:
        raise MeasurementError(f"the calcomp run: {error}") from error


def write_parameters(path, values, coupling, coupling_cal):
    lines = [f"{name} {value:.10g}" for name, value in values.items()]
    lines.append("coupling " + " ".join(f"{value:.10g}" for value in coupling))
    lines.append("coupling_cal " + " ".join(f"{value:.10g}" for value in coupling_cal))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} must be set by the sign-off run")
    return {name: os.environ[name] for name in names}


def run(folder, trim_only=False):
    env = environment()
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd, temperature = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    logic_high = float(os.environ.get("SIGNOFF_VDD_LOGIC") or vdd)
    cells = leaf_cells()
    result = {}

    # coupling network and trim steps
    coupling, coupling_cal, unit = run_coupling(folder, header, netlist, vdd)
    result.update(trim_figures(coupling))
    if trim_only:
        return result

    # loops, noise estimate and comparator offset, from the committed benches' networks
    loops = run_bench_deck(folder, "loops", "loops.sp", header, netlist, cells,
                           ["loop_gain_main", "ugf_main_hz", "loop_gain_aux", "ugf_aux_hz"], LOOP_CONTROL)
    noise = run_bench_deck(folder, "noise", "noise.sp", header, netlist, cells, ["input_uv"])
    calcomp = run_comparator(folder, header, netlist, cells)
    spectrum_path = pathlib.Path(folder) / "comparator_noise.txt"
    spectrum_path.unlink(missing_ok=True)
    calcomp_noise = run_bench_deck(folder, "calcomp_noise", "calcomp_noise.sp", header, netlist, cells,
                                   ["span_gain", "attenuation", "first_gain", "store_ff"])
    spectrum = read_spectrum(spectrum_path)
    subadc = run_bench_deck(folder, "subadc_threshold", "subadc_threshold.sp", header, netlist, cells,
                            ["threshold_search_ok", "subadc_low_mv", "subadc_high_mv"])
    if subadc["threshold_search_ok"] != 1:
        raise MeasurementError("a sub-ADC threshold lies outside its search range, or a first decision was wrong")

    # comparator noise: summing nodes' kT/C with their measured attenuation, and the preamplifier's own
    comparator_ktc = comparator_noise(unit, temperature, units=1 / calcomp_noise["attenuation"])
    comparator_preamp = preamplifier_noise(spectrum, calcomp_noise, temperature)

    # the whole stage at fixed codes: transistor gain errors, adder factor and hold step
    stage = fixed_code.run(folder, header, netlist, AGREEMENT_CODES, vdd, logic_high, env["SIGNOFF_CORNER"])
    transistor = stage["gain_error_pct"]

    parameters = {
        "vref": VREF,
        "ratio_main": 1.0,
        "ratio_aux": 1.0,
        "loop_gain_main": loops["loop_gain_main"],
        "loop_gain_aux": loops["loop_gain_aux"],
        "ugf_main_hz": loops["ugf_main_hz"],
        "ugf_aux_hz": loops["ugf_aux_hz"],
        "amplify_s": AMPLIFY_S,
        "adder_k": stage["adder_k"],
        "hold_step_v": stage["hold_step_mv"] * 1e-3,
        "subadc_low": subadc["subadc_low_mv"] * 1e-3,
        "subadc_high": subadc["subadc_high_mv"] * 1e-3,
        # the comparator bench gives the span excess at which the decision turns, the model the shift
        "comparator_offset_v": -calcomp["offset_signed_mv"] * 1e-3,
        "comparator_noise_v": math.hypot(comparator_ktc, comparator_preamp),
        "input_noise_v": noise["input_uv"] * 1e-6,
    }
    parameter_path = os.path.join(folder, "parameters.txt")
    write_parameters(parameter_path, parameters, coupling, coupling_cal)

    # the model at the same codes, its own calibration, and the pipeline
    predicted = model_run.gain_errors(parameter_path, AGREEMENT_CODES, folder)
    result["untrimmed_gain_error_pct"] = transistor[UNTRIMMED_CODE]
    result["predicted_gain_error_pct"] = predicted[UNTRIMMED_CODE]
    for code in AGREEMENT_CODES:
        result[f"transistor_gain_error_code{code}_pct"] = transistor[code]
        result[f"model_gain_error_code{code}_pct"] = predicted[code]
    if env["SIGNOFF_CORNER"] == "tt":
        result["agreement_pp"] = max(abs(predicted[code] - transistor[code]) for code in AGREEMENT_CODES)

    # one noisy calibration, seed 1, then the spectrum at the code it latched
    seed, code, gain_error, clocks = model_run.calibrate(parameter_path, 1, folder, noise=True)[0]
    result["model_cal_code"] = code
    result["model_cal_gain_error_pct"] = gain_error
    codes = model_run.sine(parameter_path, folder, 4096, SINE_SEED, code)
    result["sndr_db"] = model_run.sndr(codes)["sndr_db"]

    result["adder_k"] = stage["adder_k"]
    result["hold_step_mv"] = stage["hold_step_mv"]
    result["adder_residue_uv"] = stage["adder_residue_uv"]
    result["loop_gain_main_db"] = 20 * math.log10(loops["loop_gain_main"])
    result["loop_gain_aux_db"] = 20 * math.log10(loops["loop_gain_aux"])
    result["input_noise_uv"] = noise["input_uv"]
    result["comparator_offset_mv"] = calcomp["offset_signed_mv"]
    result["comparator_noise_mv"] = parameters["comparator_noise_v"] * 1e3
    result["comparator_ktc_mv"] = comparator_ktc * 1e3
    result["comparator_preamp_mv"] = comparator_preamp * 1e3
    result["subadc_low_mv"] = subadc["subadc_low_mv"]
    result["subadc_high_mv"] = subadc["subadc_high_mv"]
    return result


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments not in ([], ["--trim-only"]):
        print(f"usage: model.py [--trim-only], not {' '.join(arguments)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="model_")
    try:
        figures = run(folder, trim_only=bool(arguments))
    except Exception as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
