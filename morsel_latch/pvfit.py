"""The erf fit of p(v): the probability of a 1 against the input offset (doc/noise.rst).

    p(v) = 0.5 (1 + erf((v - u) / (sqrt(2) sigma)))

is fitted to counts of ones at several offsets by maximum likelihood, each offset a binomial draw, and
the standard errors of u and sigma come from the inverse of the Fisher information at the fit.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.special import ndtr

# a probability is kept this far from 0 and 1, so that the log-likelihood stays finite
EDGE = 1e-12


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    u: float
    sigma: float
    u_error: float
    sigma_error: float
    points: int


def probability(v, u, sigma):
    return ndtr((np.asarray(v, float) - u) / sigma)


def _check(offsets, ones, trials):
    offsets, ones, trials = (np.asarray(values, float) for values in (offsets, ones, trials))
    if not (offsets.shape == ones.shape == trials.shape) or offsets.ndim != 1:
        raise FitError("offsets, ones and trials must be three columns of one length")
    if len(offsets) < 3:
        raise FitError(f"{len(offsets)} offsets are too few for two parameters; at least 3 are needed")
    for name, values in (("offset", offsets), ("count of ones", ones), ("count of trials", trials)):
        if not np.all(np.isfinite(values)):
            raise FitError(f"an {name} is nan or inf" if name == "offset" else f"a {name} is nan or inf")
    if np.any(trials <= 0) or np.any(ones < 0) or np.any(ones > trials):
        raise FitError("each offset needs trials > 0 and 0 <= ones <= trials")
    if len(np.unique(offsets)) != len(offsets):
        raise FitError("two points share an offset")
    inside = (ones > 0) & (ones < trials)
    if not np.any(inside):
        raise FitError("every offset gave all ones or all zeros, so the transition is not resolved")
    return offsets, ones, trials


def fit_pv(offsets, ones, trials):
    """u and sigma (in the unit of the offsets) with their standard errors."""
    offsets, ones, trials = _check(offsets, ones, trials)
    p = ones / trials
    # start from the points inside the transition: u where p crosses 1/2, sigma from its spread
    order = np.argsort(offsets)
    u0 = float(np.interp(0.5, np.clip(p[order], 0, 1) + np.arange(len(order)) * 1e-9, offsets[order]))
    sigma0 = max(float(np.ptp(offsets)) / 4, 1e-12)

    def negative_log_likelihood(parameters):
        u, log_sigma = parameters
        q = np.clip(probability(offsets, u, math.exp(log_sigma)), EDGE, 1 - EDGE)
        return -float(np.sum(ones * np.log(q) + (trials - ones) * np.log(1 - q)))

    result = minimize(negative_log_likelihood, [u0, math.log(sigma0)], method="Nelder-Mead",
                      options={"xatol": 1e-10, "fatol": 1e-12, "maxiter": 20000})
    if not result.success:
        raise FitError(f"the fit did not converge: {result.message}")
    u, sigma = float(result.x[0]), math.exp(float(result.x[1]))
    u_error, sigma_error = _errors(offsets, trials, u, sigma)
    if not (math.isfinite(u_error) and math.isfinite(sigma_error)):
        raise FitError("the points do not constrain both u and sigma")
    return Fit(u, sigma, u_error, sigma_error, len(offsets))


def _errors(offsets, trials, u, sigma):
    """Standard errors from the Fisher information of binomial counts."""
    z = (offsets - u) / sigma
    q = np.clip(ndtr(z), EDGE, 1 - EDGE)
    density = np.exp(-z ** 2 / 2) / math.sqrt(2 * math.pi)
    weight = trials * density ** 2 / (q * (1 - q))
    # derivatives of q by u and by sigma
    du = -1 / sigma
    dsigma = -z / sigma
    information = np.array([[np.sum(weight) * du ** 2, np.sum(weight * dsigma) * du],
                            [np.sum(weight * dsigma) * du, np.sum(weight * dsigma ** 2)]])
    try:
        covariance = np.linalg.inv(information)
    except np.linalg.LinAlgError:
        return math.inf, math.inf
    if np.any(np.diag(covariance) <= 0):
        return math.inf, math.inf
    return math.sqrt(covariance[0, 0]), math.sqrt(covariance[1, 1])


def read_counts(path):
    """Offset, ones and trials per line, as the pv bench writes them."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no counts file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 3:
            raise FitError(f"{path}:{number}: three values are needed, offset ones trials")
        try:
            rows.append((float(words[0]), float(words[1]), float(words[2])))
        except ValueError:
            raise FitError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    if not rows:
        raise FitError(f"{path}: no counts")
    return [list(column) for column in zip(*rows)]
