"""Monomial and posynomial fits of sampled figures"""

from dataclasses import dataclass

import numpy as np

TERMS = 5
SPREAD = 0.2
TARGET = 0.9
TRIALS = 500
TRIAL_SEED = 1


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Posynomial:
    """Sum over terms of coefficient times the product of each variable to its exponent."""

    names: tuple
    coefficients: np.ndarray
    exponents: np.ndarray

    def __call__(self, values):
        logs = np.log(np.atleast_2d(np.asarray(values, dtype=float)))
        return np.exp(logs @ self.exponents.T) @ self.coefficients

    @property
    def terms(self):
        return len(self.coefficients)

    def term_text(self, k):
        factors = [f"{self.coefficients[k]:.4g}"]
        factors += [f"{name}^{power:.4g}" for name, power in zip(self.names, self.exponents[k]) if power]
        return " ".join(factors)

    def text(self):
        return " + ".join(self.term_text(k) for k in range(self.terms))


@dataclass(frozen=True)
class FigureFit:
    figure: str
    reciprocal: bool
    samples: int
    monomial: Posynomial
    monomial_rmse: float
    posynomial: Posynomial
    posynomial_rmse: float
    trial: int
    trials: int
    limit: int

    @property
    def fitted(self):
        return f"1/{self.figure}" if self.reciprocal else self.figure


def rmse(fitted, measured):
    """Root mean square of the relative error, in the measured quantity's own units."""
    return float(np.sqrt(np.mean(((fitted - measured) / measured) ** 2)))


def check_samples(names, values, figure, measured, failed=0):
    """Refuse variables that are not finite and positive, and figures that are missing, not finite or not positive."""
    values = np.asarray(values, dtype=float)
    measured = np.asarray(measured, dtype=float)
    for j, name in enumerate(names):
        bad = int(np.sum(~(np.isfinite(values[:, j]) & (values[:, j] > 0))))
        if bad:
            raise FitError(f"variable {name}: {bad} of {len(values)} samples are not finite and positive")
    bad = int(np.sum(~(np.isfinite(measured) & (measured > 0))))
    if bad:
        runs = f", {failed} of them from failed runs" if failed else ""
        raise FitError(f"{figure}: {bad} of {len(measured)} samples are missing, not finite, or zero or "
                       f"negative{runs}; the fit takes logarithms of every sample")
    return values, measured


def fit_monomial(names, values, measured):
    """Least squares on the logarithms: log c + alpha . log x against log f."""
    names = tuple(names)
    count, width = values.shape
    if count < width + 1:
        raise FitError(f"{count} samples cannot fix the {width + 1} parameters of a monomial in {width} variables")
    design = np.column_stack([np.ones(count), np.log(values)])
    solution, _, rank, _ = np.linalg.lstsq(design, np.log(measured), rcond=None)
    if rank < width + 1:
        raise FitError(f"the samples do not vary {', '.join(names)} independently, so a monomial is not fixed")
    monomial = Posynomial(names, np.array([np.exp(solution[0])]), solution[1:][np.newaxis, :])
    return monomial, rmse(monomial(values), measured)


def best_trial(scores, start, target):
    """Least score below start over (trial, score) pairs, stopping at the first at or under target."""
    best, least, count = 0, start, 0
    for trial, score in scores:
        count += 1
        if score < least:
            best, least = trial, score
        if score <= target:
            break
    return best, least, count


def fit_posynomial(monomial, values, measured, terms=TERMS, trials=TRIALS, seed=TRIAL_SEED, draws=None):
    """Exponent perturbation of the monomial into terms of coefficient c/K; the monomial when no trial beats it.

    Returns the posynomial, its RMSE, the trial kept (0 for the monomial) and the trials run.
    """
    if terms < 1 or trials < 0:
        raise FitError(f"{terms} terms and {trials} trials do not make a posynomial search")
    coefficient, alpha = monomial.coefficients[0], monomial.exponents[0]
    start = rmse(monomial(values), measured)
    generator = np.random.default_rng(seed)
    if draws is None:
        draws = (generator.standard_normal((terms, len(alpha))) for _ in range(trials))
    candidates = {}

    def scores():
        for trial, draw in enumerate(draws, start=1):
            exponents = alpha + SPREAD * alpha * np.asarray(draw)
            candidate = Posynomial(monomial.names, np.full(terms, coefficient / terms), exponents)
            candidates[trial] = candidate
            yield trial, rmse(candidate(values), measured)

    trial, least, count = best_trial(scores(), start, TARGET * start)
    if not trial:
        return monomial, start, 0, count
    return candidates[trial], least, trial, count


def fit_figure(figure, names, values, measured, lower_limit=False, trials=TRIALS, seed=TRIAL_SEED, failed=0):
    """Both fits of one figure; a figure with a lower limit is fitted as its reciprocal."""
    values, measured = check_samples(names, values, figure, measured, failed)
    fitted = 1 / measured if lower_limit else measured
    monomial, monomial_rmse = fit_monomial(names, values, fitted)
    posynomial, posynomial_rmse, trial, count = fit_posynomial(monomial, values, fitted, trials=trials, seed=seed)
    return FigureFit(figure, lower_limit, len(measured), monomial, monomial_rmse, posynomial, posynomial_rmse,
                     trial, count, trials)


def fit_sampled(table, figure, trials=TRIALS, seed=TRIAL_SEED):
    """Fit one figure of a sample table against its design variables, over every row."""
    names = table.attrs["variables"]
    measured = table[figure].to_numpy(dtype=float)
    bad = ~(np.isfinite(measured) & (measured > 0))
    failed = int(np.sum(bad & (table["status"] == "failed").to_numpy()))
    return fit_figure(figure, names, table[names].to_numpy(dtype=float), measured,
                      figure in table.attrs["lower limits"], trials, seed, failed)


def fit_table(table, trials=TRIALS, seed=TRIAL_SEED):
    return [fit_sampled(table, figure, trials, seed) for figure in table.attrs["figures"]]


def report(fit):
    """Lines that print one figure's fits."""
    lines = [f"{fit.figure}: {fit.samples} samples, fitted as {fit.fitted}"]
    lines.append(f"  monomial    RMSE {100 * fit.monomial_rmse:.3g}%   {fit.fitted} = {fit.monomial.text()}")
    if not fit.trial:
        lines.append(f"  posynomial  RMSE {100 * fit.posynomial_rmse:.3g}%   no trial of {fit.trials} improved on "
                     "the monomial, which stands")
        return lines
    lines.append(f"  posynomial  RMSE {100 * fit.posynomial_rmse:.3g}%   {fit.fitted} = sum of {fit.posynomial.terms} "
                 f"terms, trial {fit.trial} after {fit.trials} of at most {fit.limit} trials:")
    lines += [f"    {fit.posynomial.term_text(k)}" for k in range(fit.posynomial.terms)]
    return lines
