import collections
import math
import operator
import os
import subprocess

FOLDER = os.path.dirname(os.path.abspath(__file__))
SOURCES = (os.path.join(FOLDER, "alcora_vco_tb.sv"), os.path.join(FOLDER, "alcora_vco.sv"))
TOP = "alcora_vco_tb"
TIMEOUT_S = 600

PARAMETERS = (
    "L_diff",
    "Q_tank",
    "C_fixed",
    "C_unit",
    "C_var_half",
    "V_var_mid",
    "V_var_width",
    "VDD_fit",
    "V_push_0",
    "V_push_1",
    "V_push_2",
    "V_push_3",
    "C_push_0",
    "C_push_1",
    "C_push_2",
    "C_push_3",
    "Amp_fit",
    "Amp_per_code",
    "Amp_per_volt",
    "G_loop",
    "T_enable",
    "V_seed",
    "VDD_min",
    "VBUF_min",
)

INPUTS = ("band", "vtune", "vdd", "vbuf")
OUTPUTS = ("freq_hz", "freq_clk_hz", "amp_v", "t_start_s", "t_start_clk_s")

# testbench and model of each design, its parameters and the outputs that follow the echoed inputs
Design = collections.namedtuple("Design", "sources top parameters outputs")
SINGLE = Design(SOURCES, TOP, PARAMETERS, OUTPUTS)

PAIR = Design(
    (os.path.join(FOLDER, "alcora_qvco_tb.sv"), os.path.join(FOLDER, "alcora_qvco.sv")),
    "alcora_qvco_tb",
    ("L_diff", "C_fixed", "C_unit", "C_var_half", "V_var_mid", "V_var_width", "F_offset",
     "Phase_error", "Amp_fit", "Amp_per_code", "T_start", "VDD_min", "VBUF_min"),
    ("freq_hz", "freq_clk_hz", "phase_clk_deg", "amp_v", "t_start_s", "t_start_clk_s"),
)


class ModelError(Exception):
    pass


def run(simulator, parameters, points, folder, design=SINGLE):
    command = build(simulator, parameters, folder, design)
    return execute(command, points, folder, design)


# compile

def build(simulator, parameters, folder, design=SINGLE):
    """Compile the testbench with parameters fixed and return the command that runs it."""
    values = overrides(parameters, design.parameters)
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    top = design.top

    if simulator == "icarus":
        image = os.path.join(folder, top + ".vvp")
        command = ["iverilog", "-g2012", "-s", top, "-o", image]
        command += [f"-P{top}.{name}={value}" for name, value in values.items()]
        call(command + list(design.sources), folder, "compile.log")
        return ["vvp", "-n", image]

    if simulator == "verilator":
        objects = os.path.join(folder, "obj_dir")
        # unoptimised C++ saves about a third of the build time, and the run takes under a second either way
        command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", top,
                   "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
                   "-Mdir", objects, "-o", "V" + top]
        command += [f"-G{name}={value}" for name, value in values.items()]
        call(command + list(design.sources), folder, "compile.log")
        return [os.path.join(objects, "V" + top)]

    raise ModelError(f"unknown simulator {simulator!r}, expected icarus or verilator")


def overrides(parameters, names=PARAMETERS):
    missing = [name for name in names if name not in parameters]
    unknown = sorted(name for name in parameters if name not in names)
    if missing or unknown:
        raise ModelError(f"parameters missing {missing}, unknown {unknown}")

    values = {}
    for name in names:
        try:
            value = float(parameters[name])
        except (TypeError, ValueError):
            raise ModelError(f"parameter {name} is not a number: {parameters[name]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not finite: {value}")
        # 17 significant digits round-trip every double
        values[name] = f"{value:.16e}"
    return values


# run

def execute(command, points, folder, design=SINGLE):
    """Run a compiled testbench at points and return one dict per point, in order."""
    points = [checked(point) for point in points]
    if not points:
        raise ModelError("no points to simulate")

    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    points_path = os.path.join(folder, "points.txt")
    results_path = os.path.join(folder, "results.txt")
    write_points(points_path, points)
    if os.path.exists(results_path):
        os.remove(results_path)

    launch(command, points_path, results_path, folder)
    return read_results(results_path, points, design.outputs)


def checked(point):
    try:
        band, vtune, vdd, vbuf = point
        band = operator.index(band)
        values = (float(vtune), float(vdd), float(vbuf))
    except (TypeError, ValueError):
        raise ModelError(f"point {point!r} is not (band, vtune, vdd, vbuf)") from None
    if isinstance(band, bool) or not 0 <= band <= 7:
        raise ModelError(f"point {point!r} has a band outside 0 to 7")
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"point {point!r} is not finite")
    return (band,) + values


def write_points(path, points):
    with open(path, "w") as handle:
        for band, vtune, vdd, vbuf in points:
            handle.write(f"{band} {vtune!r} {vdd!r} {vbuf!r}\n")


def launch(command, points_path, results_path, folder):
    arguments = [f"+points={os.path.abspath(points_path)}",
                 f"+results={os.path.abspath(results_path)}"]
    call(list(command) + arguments, folder, "run.log")


def call(command, folder, log_name):
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except FileNotFoundError:
            raise ModelError(f"{command[0]} not found") from None
        except subprocess.TimeoutExpired:
            raise ModelError(f"{command[0]} ran past {TIMEOUT_S} s, see {log_path}") from None
    if done.returncode != 0:
        with open(log_path) as log:
            tail = "".join(log.readlines()[-10:])
        raise ModelError(f"{command[0]} exited with {done.returncode}, see {log_path}\n{tail}")


# results

def read_results(path, points, outputs=OUTPUTS):
    if not os.path.exists(path):
        raise ModelError(f"no results file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != len(points):
        raise ModelError(f"{path} holds {len(lines)} results for {len(points)} points")

    results = []
    for number, (fields, point) in enumerate(zip(lines, points), start=1):
        if len(fields) != len(INPUTS) + len(outputs):
            raise ModelError(f"{path}:{number}: expected {len(INPUTS) + len(outputs)} fields")
        try:
            band = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ModelError(f"{path}:{number}: cannot parse {' '.join(fields)}") from None

        # the echoed inputs guard against a result landing on the wrong point
        echoed = [band] + values[:3]
        if band != point[0] or not all(math.isclose(value, expected, rel_tol=1e-8, abs_tol=1e-12)
                                       for value, expected in zip(echoed[1:], point[1:])):
            raise ModelError(f"{path}:{number}: inputs {echoed} do not match point {point}")

        result = dict(zip(INPUTS, point))
        result.update(zip(outputs, values[3:]))
        results.append(result)
    return results
