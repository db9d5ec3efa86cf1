#!/usr/bin/env python3
# ==============================================================================
# scipy_de.py  --  breqo differential evolution against scipy's
# ==============================================================================

import os
import subprocess
import sys

import numpy as np

try:
    from scipy.optimize import differential_evolution
except ImportError as error:
    print(f"scipy_de: scipy is not installed ({error}), so the comparison cannot run")
    sys.exit(2)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEEDS = [1, 2, 3, 4, 5]
POPULATION = 15
SPREAD = 0.1

# ------------------------------------------------------------------------------
# Problems with known minima
# ------------------------------------------------------------------------------

# The grid problem mirrors one biquad correction: three unit counts, bounds of
# +-15 % around the first cut and the budget of 200 evaluations. scipy has no
# cache, so it gets 13 generations (195 evaluations) and the Tcl side the same
# 195 distinct points. A grid run passes within one unit of the minimum, where
# the simplex takes over. The continuous problem is a shifted ellipsoid with
# axis weights 1, 10 and 100 and must land within 1e-3. scipy uses F for both
# terms of randtobest1 and redraws a value that leaves the bounds anywhere in
# the interval, so only the outcomes are compared, not the paths.
PROBLEMS = [
    {
        "name": "grid_sphere",
        "integer": True,
        "first": [52.0, 128.0, 52.0],
        "minimum": [55.0, 120.0, 49.0],
        "generations": 13,
        "tolerance": 1.0,
    },
    {
        "name": "shifted_ellipsoid",
        "integer": False,
        "first": [1.5, 2.0, 2.5],
        "minimum": [1.545, 1.92, 2.625],
        "generations": 100,
        "tolerance": 1e-3,
    },
]


def bounds_of(problem):
    return [(0.85 * x, 1.15 * x) for x in problem["first"]]


def objective(problem, x):
    x = np.asarray(x, dtype=float)
    c = np.asarray(problem["minimum"], dtype=float)
    if problem["name"] == "grid_sphere":
        return float(np.sum((x - c) ** 2))
    return float(np.sum(np.array([1.0, 10.0, 100.0]) * (x - c) ** 2))


def distance(problem, point):
    return float(np.max(np.abs(np.asarray(point) - np.asarray(problem["minimum"]))))


# ------------------------------------------------------------------------------
# scipy side
# ------------------------------------------------------------------------------

def run_scipy(problem, seed):
    first = np.asarray(problem["first"])
    generator = np.random.default_rng(seed)
    init = first * (1.0 + SPREAD * generator.uniform(-1.0, 1.0, (POPULATION, first.size)))
    init[0] = first
    if problem["integer"]:
        init = np.round(init)
    bounds = bounds_of(problem)
    init = np.clip(init, [b[0] for b in bounds], [b[1] for b in bounds])

    def stop_at_zero(intermediate_result):
        return intermediate_result.fun <= 0.0

    result = differential_evolution(
        lambda x: objective(problem, x),
        bounds,
        strategy="randtobest1bin",
        maxiter=problem["generations"] - 1,
        popsize=POPULATION // first.size,
        tol=0.0,
        atol=0.0,
        mutation=0.5,
        recombination=0.9,
        rng=seed,
        polish=False,
        init=init,
        updating="deferred",
        integrality=[problem["integer"]] * first.size,
        callback=stop_at_zero,
    )
    return list(result.x), float(result.fun), int(result.nfev)


# ------------------------------------------------------------------------------
# Tcl side
# ------------------------------------------------------------------------------

TCL_DRIVER = r"""
lappend auto_path [lindex $argv 0]
package require breqo
lassign [lrange $argv 1 end] name integer first centre budget seed

proc grid_sphere {centre point} {
    set sum 0.0
    foreach x $point c $centre {
        set sum [expr {$sum + ($x - $c) ** 2}]
    }
    return $sum
}

proc shifted_ellipsoid {centre point} {
    set sum 0.0
    foreach x $point c $centre weight {1.0 10.0 100.0} {
        set sum [expr {$sum + $weight * ($x - $c) ** 2}]
    }
    return $sum
}

set lower [lmap x $first {expr {0.85 * $x}}]
set upper [lmap x $first {expr {1.15 * $x}}]
set evaluator [::breqo::search::new [list $name $centre] -lower $lower -upper $upper \
                   -integer $integer -maxeval $budget]
set result [::breqo::de::minimize $evaluator $first -seed $seed]
puts [list [dict get $result point] [dict get $result value] [dict get $result evaluations]]
"""


def run_tcl(problem, seed):
    budget = problem["generations"] * POPULATION
    command = [
        "tclsh", "/dev/stdin", os.path.join(ROOT, "tcl"), problem["name"],
        "1" if problem["integer"] else "0",
        " ".join(repr(x) for x in problem["first"]),
        " ".join(repr(x) for x in problem["minimum"]),
        str(budget), str(seed),
    ]
    output = subprocess.run(command, input=TCL_DRIVER, capture_output=True, text=True, check=False)
    if output.returncode != 0:
        raise RuntimeError(f"Tcl DE failed: {output.stderr.strip()}")
    line = output.stdout.strip().splitlines()[-1]
    point_text, value, evaluations = line.rsplit(" ", 2)
    point = [float(x) for x in point_text.strip("{}").split()]
    return point, float(value), int(evaluations)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def main():
    failures = 0
    print(f"{'problem':20s} {'seed':>4s} {'side':6s} {'evals':>6s} {'objective':>12s} {'max |x-x*|':>11s}  result")
    for problem in PROBLEMS:
        for seed in SEEDS:
            for side, runner in (("scipy", run_scipy), ("tcl", run_tcl)):
                point, value, evaluations = runner(problem, seed)
                error = distance(problem, point)
                good = error <= problem["tolerance"] + 1e-12
                failures += not good
                print(f"{problem['name']:20s} {seed:4d} {side:6s} {evaluations:6d} "
                      f"{value:12.4g} {error:11.3g}  {'ok' if good else 'MISSED'}")
    print(f"scipy_de: {failures} runs missed the known minimum")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
