# Independent fit of the Subrix regressions

# Usage
#
# build/venv/bin/python tests/independent_fit.py CASE reads a case that
# tests/cases/independent_fit/write_case.tcl wrote, checks its own comparison
# on short cases, fits the first cycle's regressions with numpy and lmfit,
# runs tests/independent_fit.tcl on the same case and compares every figure.
# It exits with 1 when a figure differs by more than LIMIT, a branch length
# differs, or a check cannot run.

import math
import os
import re
import subprocess
import sys
import tempfile

import numpy
from lmfit import Minimizer, Parameters
from lmfit.models import LinearModel

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TCL_SCRIPT = os.path.join(ROOT, "tests", "independent_fit.tcl")
PROGRESS = "independent_fit: "

# Case layout
HEADER = ["vsc_v", "freq_hz", "re_b_s", "im_b_s"]
NUMBER = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")

# Bench of flows/extract.tcl
BENCH_BIASES = [0.0, -0.25, -0.5, -0.75, -1.0, -1.25, -1.5, -1.75, -2.0, -2.25, -2.5]
BENCH_START = 1e8
BENCH_STOP = 1e11
BENCH_PER_DECADE = 20

# Grid tolerance
#
# ngspice writes the top frequency as 99999999999.9995 Hz, so a case
# frequency is matched to the decade grid within this relative distance.
GRID_TOLERANCE = 1e-9

# Lumped-branch rule of the user guide
BRANCH_FRACTION = 2e-3
BRANCH_LEAST = 6

# Junction search range of the user guide
VDS_LOW = 0.01
VDS_HIGH = 20.0
VDS_STARTS = 13

# Agreement limit
LIMIT = 0.01

# Figures compared exactly
EXACT = re.compile(r"^branch_")

# Solver tolerances
#
# The stop rules sit at round-off, so that a fit ends on the least-squares
# solution itself rather than within lmfit's default 1.5e-8 of it.
TOLERANCES = {"xtol": 1e-15, "ftol": 1e-15, "gtol": 1e-15}


# Case file refused
class CaseError(Exception):
    pass


# Fit without a result
class FitError(Exception):
    pass


# Comparison that cannot be made
class CheckError(Exception):
    pass


# Print a progress line
def say(text):
    print(PROGRESS + text, flush=True)


# Name a bias as both halves do
def label(bias):
    return format(bias, "g")


# List the bench's frequencies
def bench_frequencies():
    steps = round(BENCH_PER_DECADE * math.log10(BENCH_STOP / BENCH_START))
    return [BENCH_START * 10.0 ** (index / BENCH_PER_DECADE) for index in range(steps + 1)]


# Read a case file
#
# Gives the biases in file order, the frequencies, basis B of each bias
# label as a complex array and the point count.
def read_case(path):
    if not os.path.isfile(path):
        raise CaseError(f"case file {path} does not exist")
    with open(path, encoding="utf-8") as stream:
        lines = stream.read().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if len(lines) < 3:
        raise CaseError(f"{path} holds {len(lines)} lines, too few for a title, a header and data")

    # Check the title and the header
    if not lines[0].startswith("#") or "generated" not in lines[0]:
        raise CaseError(f"{path} line 1 is not the title of a generated case")
    if lines[1].split(",") != HEADER:
        raise CaseError(f"{path} line 2 is '{lines[1]}', not the header {','.join(HEADER)}")

    # Group the rows by bias
    biases = []
    frequencies = {}
    points = {}
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(HEADER):
            raise CaseError(f"{path} line {number} has {len(fields)} fields, expected {len(HEADER)}")
        for column, field in zip(HEADER, fields):
            if not NUMBER.match(field):
                raise CaseError(f"{path} line {number} column {column} is not a number ('{field}')")
        bias, frequency, real, imaginary = (float(field) for field in fields)
        if not all(math.isfinite(value) for value in (bias, frequency, real, imaginary)):
            raise CaseError(f"{path} line {number} holds a number out of range")
        if bias not in biases:
            biases.append(bias)
            frequencies[bias] = []
            points[bias] = []
        elif bias != biases[-1]:
            raise CaseError(f"{path} line {number} returns to bias {bias:g} V after {biases[-1]:g} V")
        frequencies[bias].append(frequency)
        points[bias].append(complex(real, imaginary))

    # Hold the biases to the bench
    if biases != BENCH_BIASES:
        raise CaseError(f"{path} holds the biases {' '.join(label(b) for b in biases)} V,"
                        f" not the bench's {' '.join(label(b) for b in BENCH_BIASES)} V")

    # Hold every bias to the bench's frequencies
    grid = bench_frequencies()
    for bias in biases:
        found = frequencies[bias]
        if len(found) != len(grid):
            raise CaseError(f"{path} has {len(found)} frequencies at Vsc = {bias:g} V,"
                            f" the bench sweeps {len(grid)}")
        for index, (frequency, expected) in enumerate(zip(found, grid)):
            if abs(frequency / expected - 1.0) > GRID_TOLERANCE:
                raise CaseError(f"{path} has {frequency:.15g} Hz at Vsc = {bias:g} V where the"
                                f" bench's point {index} is {expected:.15g} Hz")
        if found != frequencies[biases[0]]:
            raise CaseError(f"{path} writes the frequencies at Vsc = {bias:g} V differently"
                            f" from {biases[0]:g} V")
    return {
        "biases": biases,
        "frequencies": numpy.array(frequencies[biases[0]]),
        "basis": {label(bias): numpy.array(points[bias]) for bias in biases},
        "points": len(biases) * len(grid),
    }


# Fit a straight line with lmfit
#
# Both axes are scaled to a largest magnitude of one first, so that the solver
# works on unknowns near one rather than near 1e-15 F and 1e-11 s. Gives the
# intercept, the slope and the residuals.
def fit_line(x, y):
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    x_scale = numpy.max(numpy.abs(x))
    y_scale = numpy.max(numpy.abs(y))
    if x_scale == 0 or y_scale == 0 or numpy.ptp(x) == 0:
        raise FitError(f"a line through {len(x)} points has no spread")
    scaled_x = x / x_scale
    scaled_y = y / y_scale

    # Start from the chord of the end points
    model = LinearModel()
    slope = (scaled_y[-1] - scaled_y[0]) / (scaled_x[-1] - scaled_x[0])
    parameters = model.make_params(slope=slope, intercept=scaled_y[0] - slope * scaled_x[0])
    result = model.fit(scaled_y, parameters, x=scaled_x, calc_covar=False, fit_kws=TOLERANCES)
    if not result.success:
        raise FitError(f"the line fit did not succeed: {result.message}")

    # Undo the scaling
    intercept = result.params["intercept"].value * y_scale
    slope = result.params["slope"].value * y_scale / x_scale
    return intercept, slope, y - (intercept + slope * x)


# Fit one bias line over its first points
def bias_line(frequencies, basis, count):
    omega = 2.0 * math.pi * frequencies[:count]
    ctot, slope, residuals = fit_line(basis[:count].real, basis[:count].imag / omega)
    return {"ctot": ctot, "tau_js": -slope, "worst": numpy.max(numpy.abs(residuals)) / abs(ctot)}


# Choose the lumped branch of one bias
#
# The branch is the longest run of points from the lowest frequency whose
# line has a positive Ctot and residuals within BRANCH_FRACTION of Ctot.
def lumped_branch(frequencies, basis):
    for count in range(len(frequencies), BRANCH_LEAST - 1, -1):
        line = bias_line(frequencies, basis, count)
        if line["ctot"] > 0 and line["worst"] <= BRANCH_FRACTION:
            line["branch"] = count
            return line
    raise FitError(f"no lumped branch of {BRANCH_LEAST} points or more stays within"
                   f" {100 * BRANCH_FRACTION:g} % of Ctot")


# Fit the junction law on log C residuals
#
# Each of several starts of vds across the search range runs its own fit,
# and the lowest sum of squares wins, because one start can stop in a local
# minimum. cjs is fitted in fF so that all three unknowns are near one.
def junction_law(voltages, capacitances):
    voltages = numpy.asarray(voltages, dtype=float)
    logs = numpy.log(numpy.asarray(capacitances, dtype=float))
    femto = 1e-15

    # Give the residuals of log C
    def residual(parameters):
        values = parameters.valuesdict()
        return (math.log(values["cjs"] * femto)
                - values["zs"] * numpy.log(1.0 - voltages / values["vds"]) - logs)

    # Fit from every start
    best = None
    for start in numpy.geomspace(2 * VDS_LOW, VDS_HIGH / 2, VDS_STARTS):
        parameters = Parameters()
        parameters.add("cjs", value=math.exp(logs[numpy.argmax(voltages)]) / femto, min=0.0)
        parameters.add("vds", value=start, min=VDS_LOW, max=VDS_HIGH)
        parameters.add("zs", value=0.3)
        result = Minimizer(residual, parameters, calc_covar=False).minimize(
            method="leastsq", **TOLERANCES)
        if result.success and (best is None or result.chisqr < best.chisqr):
            best = result
    if best is None:
        raise FitError("no start of the junction law converged")
    values = best.params.valuesdict()
    return {"cjs": values["cjs"] * femto, "vds": values["vds"], "zs": values["zs"],
            "rms": math.sqrt(best.chisqr / len(voltages))}


# Fit the first cycle's regressions
#
# Gives every figure by the name that the Tcl half prints.
def fit_case(case):
    fitted = case["biases"][0::2]
    frequencies = case["frequencies"][0::2]
    say(f"fitting Vsc {' '.join(label(b) for b in fitted)} V at {len(frequencies)} frequencies"
        f" from {frequencies[0]:g} Hz")
    figures = {"branch_fraction": BRANCH_FRACTION, "branch_least": BRANCH_LEAST}

    # Fit each bias over its lumped branch
    totals = []
    taus = []
    for bias in fitted:
        name = label(bias)
        line = lumped_branch(frequencies, case["basis"][name][0::2])
        say(f"Vsc {name} V: lumped branch of {line['branch']} points,"
            f" worst residual {100 * line['worst']:.3g} % of Ctot")
        figures[f"branch_{name}"] = line["branch"]
        figures[f"ctot_{name}"] = line["ctot"]
        figures[f"tau_js_{name}"] = line["tau_js"]
        totals.append(line["ctot"])
        taus.append(line["tau_js"])

    # Regress Ctot against tau_js
    cz, slope, _ = fit_line(taus, totals)
    if slope == 0:
        raise FitError("the Ctot-tau_js line is flat, so Rsux is unbounded")
    figures["rsux"] = 1.0 / slope
    figures["cz"] = cz

    # Fit the junction law to Ctot
    law = junction_law(fitted, totals)
    say(f"junction law rms {law['rms']:.3g} in log C")
    figures["cjs"] = law["cjs"]
    figures["vds"] = law["vds"]
    figures["zs"] = law["zs"]
    return figures


# Run the Tcl half on a case
#
# Gives the exit status, the output and the error output.
def run_tcl(case_path):
    try:
        completed = subprocess.run(["tclsh", TCL_SCRIPT, case_path], capture_output=True,
                                   text=True, check=False)
    except FileNotFoundError as error:
        raise CheckError(f"tclsh cannot be started: {error}") from error
    return completed.returncode, completed.stdout, completed.stderr


# Read the Tcl half's figures
#
# A line is either a progress line or a figure. Any other line, a figure
# given twice, and a figure missing from expected or not in it is refused.
# Gives the figures by name and the progress lines.
def parse_tcl(text, expected):
    figures = {}
    progress = []
    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()
    for number, line in enumerate(lines, start=1):
        if line.startswith(PROGRESS):
            progress.append(line[len(PROGRESS):])
            continue
        match = re.match(r"^(\S+) = (\S+)$", line)
        if not match or not NUMBER.match(match.group(2)):
            raise CheckError(f"Tcl output line {number} cannot be parsed: '{line}'")
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise CheckError(f"Tcl output line {number} gives {name} a second time")
        if name not in expected:
            raise CheckError(f"Tcl output line {number} gives {name}, which the Python fit has not")
        figures[name] = value
    missing = [name for name in expected if name not in figures]
    if missing:
        raise CheckError(f"the Tcl output lacks {', '.join(missing)}")
    return figures, progress


# Measure a relative difference
#
# The smaller magnitude is the reference, so the figure does not depend on
# which value comes first and a 1.01 % gap never reads as 0.9999 %.
def relative_difference(first, second):
    if first == second:
        return 0.0
    smaller = min(abs(first), abs(second))
    if smaller == 0:
        return math.inf
    return abs(first - second) / smaller


# Compare the figures of both halves
#
# Gives one row a Python figure, in its order. An exact figure has no
# difference and passes only when both values are equal.
def compare(tcl, python):
    rows = []
    for name, value in python.items():
        if name not in tcl:
            raise CheckError(f"the Tcl figures lack {name}")
        row = {"name": name, "tcl": tcl[name], "python": value}
        if EXACT.match(name):
            row["difference"] = None
            row["passed"] = tcl[name] == value
        else:
            row["difference"] = relative_difference(tcl[name], value)
            row["passed"] = row["difference"] <= LIMIT
        rows.append(row)
    return rows


# Pick the largest relative difference
#
# The first of equal differences wins.
def worst_row(rows):
    worst = None
    for row in rows:
        if row["difference"] is None:
            continue
        if worst is None or row["difference"] > worst["difference"]:
            worst = row
    if worst is None:
        raise CheckError("no figure was compared by its relative difference")
    return worst


# Print the comparison table
def print_table(rows):
    print(f"{'figure':<16} {'Tcl':>24} {'Python':>24} {'difference':>12}  verdict")
    for row in rows:
        difference = "exact" if row["difference"] is None else f"{100 * row['difference']:.3g} %"
        verdict = "pass" if row["passed"] else "FAIL"
        print(f"{row['name']:<16} {row['tcl']:>24.15g} {row['python']:>24.15g}"
              f" {difference:>12}  {verdict}")
    sys.stdout.flush()


# Write garbled copies of a case
#
# The unchanged copy comes first, as a control that must read. Gives each
# name with its path, and the missing file has a path and no file.
def garbled_cases(source, folder):
    with open(source, encoding="utf-8") as stream:
        lines = stream.read().split("\n")[:-1]
    title, header, rows = lines[0], lines[1], lines[2:]
    count = len(rows) // len(BENCH_BIASES)

    # Drop the last field of a line
    def shortened(line):
        return ",".join(line.split(",")[:-1])

    # Replace one field of a line
    def replaced(line, index, value):
        fields = line.split(",")
        fields[index] = value
        return ",".join(fields)

    # Shift one frequency of the third bias
    shifted = list(rows)
    moved = 2 * count + 5
    shifted[moved] = replaced(rows[moved], 1, f"{float(rows[moved].split(',')[1]) * 1.001:.15g}")

    # Round the top frequency of the third bias
    rounded = list(rows)
    top = 3 * count - 1
    rounded[top] = replaced(rows[top], 1, f"{float(rows[top].split(',')[1]):.6g}")

    variants = {
        "control": [title, header] + rows,
        "missing file": None,
        "empty file": [],
        "no title": [header] + rows,
        "missing column": [title, shortened(header)] + [shortened(row) for row in rows],
        "short row": [title, header] + rows[:7] + [shortened(rows[7])] + rows[8:],
        "non-number": [title, header] + rows[:9] + [replaced(rows[9], 2, "abc")] + rows[10:],
        "not finite": [title, header] + rows[:9] + [replaced(rows[9], 3, "nan")] + rows[10:],
        "last row dropped": [title, header] + rows[:-1],
        "one frequency dropped": [title, header]
        + [row for index, row in enumerate(rows) if index % count != count - 1],
        "last bias dropped": [title, header] + rows[:-count],
        "different frequency set": [title, header] + shifted,
        "frequency written differently": [title, header] + rounded,
        "bias split": [title, header] + rows[:count - 1] + rows[count:2 * count]
        + rows[count - 1:count] + rows[2 * count:],
    }
    paths = {}
    for name, variant in variants.items():
        path = os.path.join(folder, name.replace(" ", "_") + ".csv")
        if variant is not None:
            with open(path, "w", encoding="utf-8") as stream:
                stream.write("".join(line + "\n" for line in variant))
        paths[name] = path
    return paths


# Build one bias with a known lumped branch
#
# The first count points lie on the line Ctot - tau_js x plus a deviation
# that the line cannot absorb, with its largest magnitude at share times
# Ctot. The points after them leave the line by 10 % of Ctot.
def synthetic_bias(count, share, total=10):
    frequencies = 1e8 * 10.0 ** (numpy.arange(total) / 10.0)
    conductance = 1e-6 * (frequencies / 1e8) ** 2
    ctot = 9.5e-15
    capacitance = ctot - 2e-11 * conductance
    pattern = (-1.0) ** numpy.arange(count)
    design = numpy.column_stack([numpy.ones(count), conductance[:count]])
    deviation = pattern - design @ numpy.linalg.lstsq(design, pattern, rcond=None)[0]
    capacitance[:count] += deviation / numpy.max(numpy.abs(deviation)) * share * ctot
    capacitance[count:] += 0.1 * ctot
    return frequencies, conductance + 1j * capacitance * 2.0 * math.pi * frequencies


# Give a branch length, or None when no branch is found
def branch_length(frequencies, basis):
    try:
        return lumped_branch(frequencies, basis)["branch"]
    except FitError:
        return None


# Check the comparison, the parser, the fit and the reader
#
# Gives the names of the checks that misbehaved.
def self_check(case_path):
    failures = []

    # Record one check
    def check(name, condition):
        say(f"self-check {name}: {'ok' if condition else 'MISBEHAVED'}")
        if not condition:
            failures.append(name)

    # Tell whether every figure passes
    def passes(tcl, python):
        return all(row["passed"] for row in compare(tcl, python))

    # Tell whether a call is refused
    def refused(call, error):
        try:
            call()
        except error:
            return True
        return False

    # Compare values just inside and just past the limit, in both orders
    for base in (1.0, 9.4893e-15, -6.5689e-15, 1361.9):
        inside = base * 1.0099
        outside = base * 1.0101
        check(f"{base:g} against {inside:.6g} (0.99 %) passes", passes({"x": base}, {"x": inside}))
        check(f"{inside:.6g} against {base:g} (0.99 %) passes", passes({"x": inside}, {"x": base}))
        check(f"{base:g} against {outside:.6g} (1.01 %) fails", not passes({"x": base}, {"x": outside}))
        check(f"{outside:.6g} against {base:g} (1.01 %) fails", not passes({"x": outside}, {"x": base}))
    check("opposite signs fail", not passes({"x": 1e-15}, {"x": -1e-15}))
    check("zero against a value fails", not passes({"x": 0.0}, {"x": 1e-30}))

    # Compare branch lengths exactly, in both orders
    check("branch 20 against 19 fails", not passes({"branch_0": 20}, {"branch_0": 19}))
    check("branch 19 against 20 fails", not passes({"branch_0": 19}, {"branch_0": 20}))
    check("branch 20 against 20 passes", passes({"branch_0": 20}, {"branch_0": 20}))

    # Pick the worst difference whichever comes first
    first = {"a": 1.0, "b": 1.0}
    second = {"a": 1.005, "b": 1.002}
    for tcl, python in ((first, second), (second, first)):
        for order in (("a", "b"), ("b", "a")):
            rows = compare({name: tcl[name] for name in order}, {name: python[name] for name in order})
            check(f"worst of a 0.5 % and b 0.2 % listed {' then '.join(order)} is a",
                  worst_row(rows)["name"] == "a")

    # Refuse Tcl output that cannot be parsed
    good = "independent_fit: reading\nx = 1.5\ny = -2e-15\n"
    check("good Tcl output parses", parse_tcl(good, ["x", "y"])[0] == {"x": 1.5, "y": -2e-15})
    for name, text in (("an unparsed line", good + "warning: something\n"),
                       ("a missing figure", "x = 1.5\n"),
                       ("a figure twice", good + "x = 1.5\n"),
                       ("an unknown figure", good + "z = 1\n"),
                       ("a value that is no number", "x = 1.5\ny = abc\n"),
                       ("a blank line", "x = 1.5\n\ny = 1\n"),
                       ("no output", "")):
        check(f"Tcl output with {name} is refused",
              refused(lambda: parse_tcl(text, ["x", "y"]), CheckError))

    # Fit an exact line and an exact junction law
    intercept, slope, _ = fit_line([1e-6, 2e-5, 3e-4], [9.5e-15 - 2e-11 * x for x in (1e-6, 2e-5, 3e-4)])
    check("an exact line gives its intercept and slope",
          abs(intercept / 9.5e-15 - 1) < 1e-9 and abs(slope / -2e-11 - 1) < 1e-9)
    voltages = [0.0, -0.5, -1.0, -1.5, -2.0, -2.5]
    law = junction_law(voltages, [9.49e-15 / (1 - v / 0.46) ** 0.23 for v in voltages])
    check("an exact junction law gives cjs, vds and zs",
          abs(law["cjs"] / 9.49e-15 - 1) < 1e-6 and abs(law["vds"] / 0.46 - 1) < 1e-6
          and abs(law["zs"] / 0.23 - 1) < 1e-6)

    # Choose lumped branches just inside and just past the fraction
    inside = branch_length(*synthetic_bias(8, 0.995 * BRANCH_FRACTION))
    check(f"a branch of 8 at 0.995 of the fraction keeps 8 points (got {inside})", inside == 8)
    outside = branch_length(*synthetic_bias(8, 1.005 * BRANCH_FRACTION))
    check(f"a branch of 8 at 1.005 of the fraction does not keep 8 points (got {outside})",
          outside != 8)

    # Refuse a branch shorter than the least count or with no positive Ctot
    least = branch_length(*synthetic_bias(BRANCH_LEAST, 0.5 * BRANCH_FRACTION))
    check(f"a branch of exactly {BRANCH_LEAST} points is kept (got {least})", least == BRANCH_LEAST)
    shorter = branch_length(*synthetic_bias(BRANCH_LEAST - 1, 0.5 * BRANCH_FRACTION))
    check(f"a branch of {BRANCH_LEAST - 1} points is refused (got {shorter})", shorter is None)
    frequencies, basis = synthetic_bias(10, 0.0)
    negative = branch_length(frequencies, basis.real - 1j * basis.imag)
    check(f"a line with a negative Ctot is refused (got {negative})", negative is None)

    # Refuse garbled case files on both halves
    #
    # The Tcl half reads any self-consistent frequency grid, so a frequency
    # dropped at every bias is refused by the Python reader alone.
    python_only = {"one frequency dropped"}
    with tempfile.TemporaryDirectory() as folder:
        for name, path in garbled_cases(case_path, folder).items():
            python_refused = refused(lambda: read_case(path), CaseError)
            tcl_status = run_tcl(path)[0]
            if name == "control":
                check("the unchanged copy of the case reads", not python_refused)
                check("the Tcl half reads the unchanged copy", tcl_status == 0)
                continue
            check(f"a case with {name} is refused", python_refused)
            if name not in python_only:
                check(f"the Tcl half refuses a case with {name}", tcl_status != 0)
    return failures


# Run the check
def main(arguments):
    if len(arguments) != 1:
        print("usage: python tests/independent_fit.py CASE", file=sys.stderr)
        return 2
    case_path = arguments[0]

    # Read the case
    try:
        case = read_case(case_path)
    except CaseError as error:
        say(f"FAIL: {error}")
        return 1
    say(f"read {case_path}, {len(case['biases'])} biases and {len(case['frequencies'])}"
        f" frequencies, {case['points']} points")

    # Check the comparison on short cases
    say("checking the comparison on short cases")
    try:
        failures = self_check(case_path)
    except (CaseError, CheckError, FitError, OSError) as error:
        say(f"FAIL: the self-check could not run: {error}")
        return 1
    if failures:
        say(f"FAIL: {len(failures)} self-checks misbehaved: {'; '.join(failures)}")
        return 1
    say("every self-check behaved")

    # Fit the case in Python
    try:
        python = fit_case(case)
    except FitError as error:
        say(f"FAIL: {error}")
        return 1

    # Run the Tcl half and read its figures
    say(f"running tclsh {os.path.relpath(TCL_SCRIPT, ROOT)} {case_path}")
    try:
        status, output, errors = run_tcl(case_path)
        sys.stdout.write(errors)
        if status != 0:
            raise CheckError(f"the Tcl half exited with status {status}")
        if errors:
            raise CheckError("the Tcl half wrote to its error output")
        tcl, progress = parse_tcl(output, list(python))
        for line in progress:
            say(f"tcl: {line}")
        rows = compare(tcl, python)
        worst = worst_row(rows)
    except CheckError as error:
        say(f"FAIL: {error}")
        return 1

    # Report every figure and end with the worst
    print_table(rows)
    failed = [row["name"] for row in rows if not row["passed"]]
    if failed:
        say(f"{len(failed)} of {len(rows)} figures disagree: {', '.join(failed)}")
    else:
        say(f"all {len(rows)} figures agree")
    say(f"{'FAIL' if failed else 'PASS'}, worst difference {100 * worst['difference']:.3g} %"
        f" on {worst['name']} (Tcl {worst['tcl']:.15g}, Python {worst['python']:.15g}),"
        f" limit {100 * LIMIT:g} %")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
