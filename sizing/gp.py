from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize

# fixed solver settings, so a run is repeatable
SLSQP_OPTIONS = {"maxiter": 500, "ftol": 1e-11}
# constraint tolerances in log units (1e-6 is a relative error of 1 ppm)
FEASIBLE = 1e-6
SLACK_TOLERANCE = 1e-4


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
        """Two SLSQP solves of the convex form, both checked.

        Every posynomial enters as the log-sum-exp of its terms, the variables are scaled to
        the box [lower, upper] and the gradients are exact. The first solve finds the least
        sum of violations in the box, with a slack for each constraint, so that only the
        constraints that cannot be met are relaxed. The second finds the least objective with
        each constraint held within its own slack. A solver status other than success raises
        SolverFailed.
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

        # phase 1: least sum of violations, z = (x, slacks)
        def phase1_constraints(z):
            x, slack = z[:size], z[size:]
            values, _, residuals, _ = constraint_values(x)
            inequality, equality = slack[: counts[0]], slack[counts[0] :]
            return np.concatenate([inequality - values, equality - residuals, equality + residuals])

        def phase1_jacobian(z):
            _, gradients, _, slopes = constraint_values(z[:size])
            identity = np.eye(total)
            return np.vstack(
                [
                    np.hstack([-gradients, identity[: counts[0]]]),
                    np.hstack([-slopes, identity[counts[0] :]]),
                    np.hstack([slopes, identity[counts[0] :]]),
                ]
            )

        x0 = np.clip((np.asarray(start, dtype=float) - centre) / half, -1.0, 1.0)
        values, _, residuals, _ = constraint_values(x0)
        slack0 = np.concatenate([np.maximum(values, 0.0), np.abs(residuals)])
        iterations = 0
        x1 = x0
        if slack0.max(initial=0.0) > FEASIBLE / 10:
            first = minimize(
                lambda z: z[size:].sum(),
                np.concatenate([x0, slack0 + 1e-3]),
                jac=lambda z: np.concatenate([np.zeros(size), np.ones(total)]),
                method="SLSQP",
                bounds=[(-1.0, 1.0)] * size + [(0.0, None)] * total,
                constraints=[{"type": "ineq", "fun": phase1_constraints, "jac": phase1_jacobian}],
                options=SLSQP_OPTIONS,
            )
            iterations += first.nit
            x1 = np.clip(first.x[:size], -1.0, 1.0)
            values, _, residuals, _ = constraint_values(x1)
            # a line search that stalls on a sum of slacks of zero has still found a feasible point
            reached = max(np.maximum(values, 0.0).max(initial=0.0), np.abs(residuals).max(initial=0.0))
            if first.status != 0 and not (first.status == 8 and reached <= FEASIBLE / 10):
                raise SolverFailed(f"feasibility solve ended with SLSQP status {first.status} ({first.message})")
        needed = np.concatenate([np.maximum(values, 0.0), np.abs(residuals)])
        allowance = np.where(needed > FEASIBLE / 10, needed * (1 + 1e-6) + FEASIBLE / 10, 0.0)
        inequality_allowance, equality_allowance = allowance[: counts[0]], allowance[counts[0] :]
        exact = equality_allowance == 0.0

        # phase 2: least log objective, each constraint within its own slack
        reference, _ = log_sum_exp(objective_logc, objective_exponents, unscaled(x1))

        def objective(x):
            value, gradient = log_sum_exp(objective_logc, objective_exponents, unscaled(x))
            return value - reference, gradient * half

        constraints = [
            {
                "type": "ineq",
                "fun": lambda x: inequality_allowance - constraint_values(x)[0],
                "jac": lambda x: -constraint_values(x)[1],
            }
        ]
        if exact.any():
            constraints.append(
                {
                    "type": "eq",
                    "fun": lambda x: constraint_values(x)[2][exact],
                    "jac": lambda x: constraint_values(x)[3][exact],
                }
            )
        if (~exact).any():
            loose = ~exact

            def band(x):
                residual = constraint_values(x)[2][loose]
                return np.concatenate([equality_allowance[loose] - residual, equality_allowance[loose] + residual])

            def band_jacobian(x):
                slopes = constraint_values(x)[3][loose]
                return np.vstack([-slopes, slopes])

            constraints.append({"type": "ineq", "fun": band, "jac": band_jacobian})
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
        if second.status != 0:
            raise SolverFailed(f"objective solve ended with SLSQP status {second.status} ({second.message})")
        y = unscaled(np.clip(second.x, -1.0, 1.0))

        # report what is really left over
        inequalities, equalities_left = self.evaluate(y)
        violations = {name: max(value, 0.0) for name, value in inequalities.items()}
        violations.update({name: abs(value) for name, value in equalities_left.items()})
        excess = np.array(list(violations.values())) - allowance
        if excess.size and excess.max() > FEASIBLE:
            name = list(violations)[int(np.argmax(excess))]
            raise SolverFailed(f"objective solve left '{name}' {excess.max():.3g} beyond its slack")
        worst = max(violations.values()) if violations else 0.0
        return Solution(y, violations, worst, int(second.status), str(second.message), int(iterations))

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
