from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize

# fixed solver settings, so a run is repeatable
SLSQP_OPTIONS = {"maxiter": 500, "ftol": 1e-11}
# constraint tolerances in log units (1e-6 is a relative error of 1 ppm)
FEASIBLE = 1e-6
SLACK_TOLERANCE = 1e-4
# weight of the log objective against the sum of violations in the elastic solve: it only
# breaks ties among the points of least violation
ELASTIC_WEIGHT = 1e-2
# SLSQP's status 8 is a line search that found no descent, which rounding decides near an
# optimum; its point is kept and judged like any other (the trust region's ratio test, and
# the objective solve's feasibility check), so no pass turns on it
ACCEPTED = (0, 8)


class Infeasible(RuntimeError):
    def __init__(self, constraint, violation, message):
        super().__init__(message)
        self.constraint = constraint
        self.violation = violation


class SolverFailed(RuntimeError):
    pass


@dataclass
class Solution:
    y: np.ndarray
    violations: dict
    worst: float
    status: int
    message: str
    iterations: int

    @property
    def feasible(self):
        return self.worst <= FEASIBLE


class Variables:
    """Design variables, held as y = log(x / unit)."""

    def __init__(self):
        self.names = []
        self.units = []
        self.lower = []
        self.upper = []

    def add(self, name, unit, lower, upper):
        self.names.append(name)
        self.units.append(unit)
        self.lower.append(np.log(lower / unit))
        self.upper.append(np.log(upper / unit))
        return self.monomial(name)

    def index(self, name):
        return self.names.index(name)

    def monomial(self, name):
        exponents = np.zeros(len(self.names))
        exponents[self.index(name)] = 1.0
        return Monomial(np.log(self.units[self.index(name)]), exponents)

    def to_log(self, values):
        return np.array([np.log(values[name] / unit) for name, unit in zip(self.names, self.units)])

    def to_values(self, logs):
        return {name: float(unit * np.exp(value)) for name, unit, value in zip(self.names, self.units, logs)}


def _pad(exponents, size):
    if len(exponents) < size:
        return np.concatenate([exponents, np.zeros(size - len(exponents))])
    return exponents


class Monomial:
    """exp(logc + exponents . y)"""

    def __init__(self, logc, exponents):
        self.logc = float(logc)
        self.exponents = np.asarray(exponents, dtype=float)

    @classmethod
    def constant(cls, value):
        return cls(np.log(value), np.zeros(0))

    def _join(self, other):
        if not isinstance(other, Monomial):
            other = Monomial.constant(other)
        size = max(len(self.exponents), len(other.exponents))
        return other, _pad(self.exponents, size), _pad(other.exponents, size)

    def __mul__(self, other):
        if isinstance(other, Posynomial):
            return other * self
        other, mine, theirs = self._join(other)
        return Monomial(self.logc + other.logc, mine + theirs)

    __rmul__ = __mul__

    def __truediv__(self, other):
        other, mine, theirs = self._join(other)
        return Monomial(self.logc - other.logc, mine - theirs)

    def __rtruediv__(self, other):
        return Monomial.constant(other) / self

    def __pow__(self, power):
        return Monomial(self.logc * power, self.exponents * power)

    def __add__(self, other):
        return Posynomial([self]) + other

    __radd__ = __add__

    def log_value(self, y):
        return self.logc + _pad(self.exponents, len(y)) @ y

    def value(self, y):
        return float(np.exp(self.log_value(y)))


class Posynomial:
    def __init__(self, terms):
        self.terms = list(terms)

    def __add__(self, other):
        if isinstance(other, Posynomial):
            return Posynomial(self.terms + other.terms)
        if not isinstance(other, Monomial):
            other = Monomial.constant(other)
        return Posynomial(self.terms + [other])

    __radd__ = __add__

    def __mul__(self, other):
        if isinstance(other, Posynomial):
            return Posynomial([mine * theirs for mine in self.terms for theirs in other.terms])
        return Posynomial([term * other for term in self.terms])

    __rmul__ = __mul__

    def __truediv__(self, other):
        if isinstance(other, Posynomial):
            raise TypeError("a posynomial can only be divided by a monomial")
        return Posynomial([term / other for term in self.terms])

    def matrix(self, size):
        logc = np.array([term.logc for term in self.terms])
        exponents = np.array([_pad(term.exponents, size) for term in self.terms])
        return logc, exponents

    def value(self, y):
        return float(sum(term.value(y) for term in self.terms))

    def condensed(self, y):
        """Monomial that touches the posynomial at y and lies under it elsewhere."""
        values = np.array([term.value(y) for term in self.terms])
        weights = values / values.sum()
        result = Monomial.constant(1.0)
        for term, weight in zip(self.terms, weights):
            result = result * (term / weight) ** weight
        return result


def as_posynomial(expression):
    if isinstance(expression, Posynomial):
        return expression
    if isinstance(expression, Monomial):
        return Posynomial([expression])
    return Posynomial([Monomial.constant(expression)])


class Problem:
    """Minimize a posynomial subject to posynomial <= 1 and monomial == 1, in log variables."""

    def __init__(self, variables):
        self.variables = variables
        self.objective = None
        self.inequalities = []
        self.equalities = []

    def minimize(self, objective):
        self.objective = as_posynomial(objective)

    def at_most_one(self, name, expression):
        self.inequalities.append((name, as_posynomial(expression)))

    def equal_one(self, name, monomial):
        self.equalities.append((name, monomial))

    def evaluate(self, y):
        inequalities = {name: np.log(expression.value(y)) for name, expression in self.inequalities}
        equalities = {name: monomial.log_value(y) for name, monomial in self.equalities}
        return inequalities, equalities

    def _compiled(self):
        size = len(self.variables.names)
        objective = self.objective.matrix(size)
        rows = [expression.matrix(size) for _, expression in self.inequalities]
        equalities = np.array([_pad(monomial.exponents, size) for _, monomial in self.equalities]).reshape(-1, size)
        offsets = np.array([monomial.logc for _, monomial in self.equalities])
        return objective, rows, equalities, offsets

    def violations(self, y):
        inequalities, equalities = self.evaluate(y)
        return np.array([max(value, 0.0) for value in inequalities.values()] + [abs(value) for value in equalities.values()])

    def evaluate_worst(self, y):
        return float(max(self.violations(y), default=0.0))

    def merit(self, y, weight, allowance=0.0):
        """log objective plus weight times the violations, each beyond an allowance."""
        excess = np.maximum(self.violations(y) - allowance, 0.0)
        return float(np.log(self.objective.value(y)) + weight * excess.sum())

    def solve(self, start, lower=None, upper=None):
        """Least log objective in the box [lower, upper], from a start that may be infeasible.

        Every posynomial enters as the log-sum-exp of its terms, the variables are scaled to
        the box and the gradients are exact. A start that violates a constraint first goes
        through the elastic form: the least sum of violations, a slack for each constraint,
        with the objective as a small tie-break so that the point is unique. If the box holds
        no feasible point that point is the answer, with its violations. Otherwise the
        objective is minimised with every constraint held exactly. A solver status other than
        success raises SolverFailed.
        """
        size = len(self.variables.names)
        lower = np.array(self.variables.lower if lower is None else lower, dtype=float)
        upper = np.array(self.variables.upper if upper is None else upper, dtype=float)
        centre = (lower + upper) / 2
        half = np.maximum((upper - lower) / 2, 1e-12)
        (objective_logc, objective_exponents), rows, equalities, offsets = self._compiled()
        counts = len(rows), len(offsets)
        total = counts[0] + counts[1]

        def unscaled(x):
            return centre + half * x

        def log_sum_exp(logc, exponents, y):
            exponent = logc + exponents @ y
            peak = exponent.max()
            weights = np.exp(exponent - peak)
            total = weights.sum()
            return peak + np.log(total), (weights / total) @ exponents

        def constraint_values(x):
            y = unscaled(x)
            values = np.empty(counts[0])
            gradients = np.empty((counts[0], size))
            for index, (logc, exponents) in enumerate(rows):
                values[index], gradients[index] = log_sum_exp(logc, exponents, y)
            return values, gradients * half, offsets + equalities @ y, equalities * half

        def worst_violation(x):
            values, _, residuals, _ = constraint_values(x)
            return max(np.maximum(values, 0.0).max(initial=0.0), np.abs(residuals).max(initial=0.0))

        x0 = np.clip((np.asarray(start, dtype=float) - centre) / half, -1.0, 1.0)
        reference, _ = log_sum_exp(objective_logc, objective_exponents, unscaled(x0))

        def objective(x):
            value, gradient = log_sum_exp(objective_logc, objective_exponents, unscaled(x))
            return value - reference, gradient * half

        iterations = 0
        x1 = x0
        if worst_violation(x0) > FEASIBLE / 10:
            x1, status, message, count = self._elastic(x0, size, counts, constraint_values, objective)
            iterations += count
            if worst_violation(x1) > FEASIBLE / 10:
                return self._solution(unscaled(x1), status, message, iterations)

        # least log objective, every constraint held
        constraints = [
            {
                "type": "ineq",
                "fun": lambda x: -constraint_values(x)[0],
                "jac": lambda x: -constraint_values(x)[1],
            }
        ]
        if counts[1]:
            constraints.append(
                {
                    "type": "eq",
                    "fun": lambda x: constraint_values(x)[2],
                    "jac": lambda x: constraint_values(x)[3],
                }
            )
        # a stalled line search is restarted once from where it stopped
        second = None
        for _ in range(2):
            second = minimize(
                objective,
                x1 if second is None else np.clip(second.x, -1.0, 1.0),
                jac=True,
                method="SLSQP",
                bounds=[(-1.0, 1.0)] * size,
                constraints=constraints,
                options=SLSQP_OPTIONS,
            )
            iterations += second.nit
            if second.status != 8:
                break
        if second.status not in ACCEPTED:
            raise SolverFailed(f"objective solve ended with SLSQP status {second.status} ({second.message})")
        solution = self._solution(unscaled(np.clip(second.x, -1.0, 1.0)), second.status, second.message, iterations)
        if solution.worst > FEASIBLE:
            name = max(solution.violations, key=solution.violations.get)
            raise SolverFailed(f"objective solve left '{name}' violated by {solution.worst:.3g}")
        return solution

    def _elastic(self, x0, size, counts, constraint_values, objective):
        """Least sum of violations, z = (x, slacks), the log objective weighted by ELASTIC_WEIGHT."""
        total = counts[0] + counts[1]

        def constraints(z):
            x, slack = z[:size], z[size:]
            values, _, residuals, _ = constraint_values(x)
            inequality, equality = slack[: counts[0]], slack[counts[0] :]
            return np.concatenate([inequality - values, equality - residuals, equality + residuals])

        def jacobian(z):
            _, gradients, _, slopes = constraint_values(z[:size])
            identity = np.eye(total)
            return np.vstack(
                [
                    np.hstack([-gradients, identity[: counts[0]]]),
                    np.hstack([-slopes, identity[counts[0] :]]),
                    np.hstack([slopes, identity[counts[0] :]]),
                ]
            )

        def merit(z):
            value, gradient = objective(z[:size])
            return z[size:].sum() + ELASTIC_WEIGHT * value, np.concatenate([ELASTIC_WEIGHT * gradient, np.ones(total)])

        values, _, residuals, _ = constraint_values(x0)
        slack0 = np.concatenate([np.maximum(values, 0.0), np.abs(residuals)])
        result = minimize(
            merit,
            np.concatenate([x0, slack0 + 1e-3]),
            jac=True,
            method="SLSQP",
            bounds=[(-1.0, 1.0)] * size + [(0.0, None)] * total,
            constraints=[{"type": "ineq", "fun": constraints, "jac": jacobian}],
            options=SLSQP_OPTIONS,
        )
        if result.status not in ACCEPTED:
            raise SolverFailed(f"feasibility solve ended with SLSQP status {result.status} ({result.message})")
        return np.clip(result.x[:size], -1.0, 1.0), int(result.status), str(result.message), int(result.nit)

    def _solution(self, y, status, message, iterations):
        inequalities, equalities = self.evaluate(y)
        violations = {name: max(value, 0.0) for name, value in inequalities.items()}
        violations.update({name: abs(value) for name, value in equalities.items()})
        worst = max(violations.values()) if violations else 0.0
        return Solution(y, violations, worst, int(status), str(message), int(iterations))

    def check_feasible(self, violations, tolerance=SLACK_TOLERANCE):
        name = max(violations, key=violations.get)
        worst = violations[name]
        if worst > tolerance:
            raise Infeasible(
                name,
                worst,
                f"specification is infeasible: constraint '{name}' binds, "
                f"violated by {100 * (np.exp(worst) - 1):.3g}% at the best point",
            )
