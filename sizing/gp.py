import numpy as np
from scipy.optimize import minimize

# fixed solver settings, so a run is repeatable
SLSQP_OPTIONS = {"maxiter": 400, "ftol": 1e-12}
SLACK_WEIGHT = 1e3
SLACK_TOLERANCE = 1e-4


class Infeasible(RuntimeError):
    def __init__(self, constraint, violation, message):
        super().__init__(message)
        self.constraint = constraint
        self.violation = violation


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

    def solve(self, start, lower=None, upper=None, scale=1.0):
        """SLSQP with one slack a constraint, so a pass inside a trust region always has a point.

        Returns the log variables and the slack left on each named constraint.
        """
        size = len(self.variables.names)
        lower = np.array(self.variables.lower if lower is None else lower)
        upper = np.array(self.variables.upper if upper is None else upper)
        objective_logc, objective_exponents = self.objective.matrix(size)
        rows = [(name,) + expression.matrix(size) for name, expression in self.inequalities]
        equalities = [(name, monomial.logc, _pad(monomial.exponents, size)) for name, monomial in self.equalities]
        count = len(rows) + 2 * len(equalities)

        def split(z):
            return z[:size], z[size:]

        def objective(z):
            y, slack = split(z)
            terms = np.exp(objective_logc + objective_exponents @ y)
            return terms.sum() / scale + SLACK_WEIGHT * slack.sum()

        def objective_gradient(z):
            y, _ = split(z)
            terms = np.exp(objective_logc + objective_exponents @ y)
            return np.concatenate([terms @ objective_exponents / scale, np.full(count, SLACK_WEIGHT)])

        def constraints(z):
            y, slack = split(z)
            values = []
            for _, logc, exponents in rows:
                exponent = logc + exponents @ y
                peak = exponent.max()
                values.append(peak + np.log(np.exp(exponent - peak).sum()))
            for _, logc, exponents in equalities:
                residual = logc + exponents @ y
                values += [residual, -residual]
            return slack - np.array(values)

        def constraints_jacobian(z):
            y, _ = split(z)
            jacobian = np.zeros((count, size + count))
            row = 0
            for _, logc, exponents in rows:
                exponent = logc + exponents @ y
                weights = np.exp(exponent - exponent.max())
                jacobian[row, :size] = -(weights / weights.sum()) @ exponents
                row += 1
            for _, _, exponents in equalities:
                jacobian[row, :size] = -exponents
                jacobian[row + 1, :size] = exponents
                row += 2
            jacobian[:, size:] = np.eye(count)
            return jacobian

        y0 = np.clip(np.asarray(start, dtype=float), lower, upper)
        z0 = np.concatenate([y0, np.zeros(count)])
        slack0 = -constraints(z0)
        z0[size:] = np.maximum(slack0, 0.0) + 1e-3

        bounds = list(zip(lower, upper)) + [(0.0, None)] * count
        result = minimize(
            objective,
            z0,
            jac=objective_gradient,
            method="SLSQP",
            bounds=bounds,
            constraints=[{"type": "ineq", "fun": constraints, "jac": constraints_jacobian}],
            options=SLSQP_OPTIONS,
        )
        y, _ = split(result.x)
        y = np.clip(y, lower, upper)

        # report what is really left over, not the slack variables
        inequalities, equalities_left = self.evaluate(y)
        violations = {name: max(value, 0.0) for name, value in inequalities.items()}
        violations.update({name: abs(value) for name, value in equalities_left.items()})
        return y, violations, result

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
