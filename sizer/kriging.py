"""Kriging with constrained expected improvement: the method of Tugui, Benassi, Apostol, Benabes,
"Efficient Optimization Methodology for CT Functions Based on a Modified Bayesian Kriging
Approach" (ICECS 2012), section III.

- Each expensive function (the objective and every constraint) is a Gaussian process: scikit-learn's
  GaussianProcessRegressor with a Gaussian covariance (RBF, one length a variable) whose parameters
  are estimated by maximum likelihood at every step (III.A), and a small fitted nugget for the
  simulator's numerical noise.
- Expected improvement over the best value found so far (III.A, eq. 2):
      EI(x) = s(x) phi(z) + (m - mu(x)) Phi(z),   z = (m - mu(x)) / s(x)
  where mu and s are the process's mean and standard deviation at x and m the least objective of
  the feasible points evaluated so far.
- Constrained EI (III.B, eq. 3): EI(x) times, for each constraint a <= g(x) <= b, the probability
  P(a <= G(x) <= b) under its own process.
- A strong constraint's factor is forced to 0 where its probability is under alpha = 0.05 (III.C);
  a normal constraint's probability simply multiplies in.
Until a feasible point exists there is no m: the acquisition is then the product of the constraints'
probabilities (with the same cut), which leads the search to the feasible region first. Where every
candidate's acquisition is 0 (every strong constraint cut somewhere), the product without the cut
chooses; the log names the rule that chose each point.
"""
import math
import warnings
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize
from scipy.stats import norm
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import RBF, ConstantKernel, WhiteKernel


@dataclass(frozen=True)
class Constraint:
    name: str
    low: float = -math.inf
    high: float = math.inf
    strong: bool = True

    def holds(self, value):
        return self.low <= value <= self.high

    def describe(self):
        band = (f"{self.low:g} to {self.high:g}" if math.isfinite(self.low) and math.isfinite(self.high)
                else f"at least {self.low:g}" if math.isfinite(self.low) else f"at most {self.high:g}")
        return f"{self.name} {band} ({'strong' if self.strong else 'normal'})"


def expected_improvement(mu, s, m):
    """Eq. 2, elementwise; where s is 0 it is the plain improvement (m - mu)+."""
    mu, s = np.asarray(mu, dtype=float), np.asarray(s, dtype=float)
    out = np.maximum(m - mu, 0.0)
    pos = s > 0
    z = (m - mu[pos]) / s[pos]
    out = out.astype(float)
    out[pos] = s[pos] * norm.pdf(z) + (m - mu[pos]) * norm.cdf(z)
    return out


def probability(mu, s, low, high):
    """P(low <= G <= high) for G normal with mean mu and deviation s (s = 0: 1 or 0)."""
    mu, s = np.asarray(mu, dtype=float), np.asarray(s, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        hi = np.where(s > 0, norm.cdf((high - mu) / np.where(s > 0, s, 1)), (mu <= high).astype(float))
        lo = np.where(s > 0, norm.cdf((low - mu) / np.where(s > 0, s, 1)), (mu < low).astype(float))
    if not math.isfinite(high):
        hi = np.ones_like(mu)
    if not math.isfinite(low):
        lo = np.zeros_like(mu)
    return np.clip(hi - lo, 0.0, 1.0)


def acquisition(ei, probs, strong, alpha, cut=True):
    """Eq. 3 with III.C: ei (or None before a feasible point exists) times each constraint's
    probability; a strong constraint's factor is 0 where its probability is under alpha."""
    probs = [np.asarray(p, dtype=float) for p in probs]
    out = np.ones_like(probs[0]) if ei is None else np.asarray(ei, dtype=float).copy()
    for p, is_strong in zip(probs, strong):
        f = p
        if is_strong and cut:
            f = np.where(p < alpha, 0.0, p)
        out = out * f
    return out


LENGTH_BOUNDS = (5e-2, 1e2)   # a length under a twentieth of the cube is no model on 80 points: it
                              # fits any spike and reverts to the mean between points (seen: the
                              # first full run with the measured sigma; DESIGN_NOTES.md)


class Model:
    """One Gaussian process on the unit cube, fitted by maximum likelihood from the default kernel
    and `restarts` more starts drawn at random (seeded). warm: a kernel to start from instead."""

    def __init__(self, X, y, seed=0, restarts=2, warm=None):
        X, y = np.asarray(X, dtype=float), np.asarray(y, dtype=float)
        if X.ndim != 2 or len(X) != len(y) or len(y) < 2:
            raise ValueError(f"need at least two points to fit a process, got X {X.shape}, y {y.shape}")
        if not np.all(np.isfinite(y)):
            raise ValueError("a process's values must be finite")
        d = X.shape[1]
        kernel = warm if warm is not None else (
            ConstantKernel(1.0, (1e-3, 1e3)) * RBF(np.full(d, 0.5), LENGTH_BOUNDS)
            + WhiteKernel(1e-6, (1e-10, 1e-2)))
        self.constant = float(np.ptp(y)) == 0.0
        self.y0 = float(y[0])
        if not self.constant:
            self.gp = GaussianProcessRegressor(kernel, normalize_y=True, n_restarts_optimizer=restarts,
                                               random_state=seed)
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", ConvergenceWarning)
                self.gp.fit(X, y)

    @property
    def kernel(self):
        return None if self.constant else self.gp.kernel_

    def predict(self, X):
        X = np.atleast_2d(np.asarray(X, dtype=float))
        if self.constant:
            return np.full(len(X), self.y0), np.zeros(len(X))
        mu, s = self.gp.predict(X, return_std=True)
        return mu, np.maximum(s, 0.0)

    def describe(self):
        return "constant" if self.constant else str(self.gp.kernel_)


class Acquirer:
    """The constrained EI of one step, on processes fitted to the evaluated points."""

    def __init__(self, data, constraints, best, alpha, seed=0):
        """data: {'objective' and each constraint's name: (X, y)}, the points (unit cube) where
        that figure was measured and its values; constraints: [Constraint]; best: least feasible
        objective so far, or None. Each process is fitted afresh at every step."""
        self.obj = Model(*data["objective"], seed)
        self.cons = [(c, Model(*data[c.name], seed)) for c in constraints]
        self.best = best
        self.alpha = alpha

    def kernels(self):
        out = {"objective": self.obj.kernel}
        out.update({c.name: m.kernel for c, m in self.cons})
        return {k: v for k, v in out.items() if v is not None}

    def parts(self, X):
        X = np.atleast_2d(X)
        mu, s = self.obj.predict(X)
        ei = None if self.best is None else expected_improvement(mu, s, self.best)
        probs = []
        for c, m in self.cons:
            cm, cs = m.predict(X)
            probs.append(probability(cm, cs, c.low, c.high))
        return ei, probs

    def __call__(self, X, cut=True):
        ei, probs = self.parts(X)
        return acquisition(ei, probs, [c.strong for c, _ in self.cons], self.alpha, cut)


LOCAL_SCALES = (0.01, 0.03, 0.1)   # the spreads of the candidates drawn around the best points


def maximise(acq, snap, integer, seen, rng, centres=(), candidates=2048, local=128, polish=4, step=1e-4):
    """The point of the cube that maximises acq. Candidates: a seeded random set over the cube, and
    around each of `centres` (the best feasible points so far) `local` points at each spread of
    LOCAL_SCALES, all snapped onto the variables' grid; where the processes are confident the
    expected improvement is above zero only near the best points, which random points over five
    dimensions seldom reach (seen on the analytic test problem). Then L-BFGS-B (forward differences,
    each gradient one batch) from the best few, on the continuous coordinates, the integer ones
    (mask `integer`) held. A point already evaluated is never returned. Returns (point, value, rule)."""
    integer = np.asarray(integer, dtype=bool)
    dim = len(integer)
    free = np.nonzero(~integer)[0]
    raw = [rng.random((candidates, dim))]
    for c in centres:
        for sc in LOCAL_SCALES:
            raw.append(np.clip(np.asarray(c) + sc * rng.standard_normal((local, dim)), 0.0, 1.0))
    C = np.array([snap(u) for u in np.vstack(raw)])
    for rule, cut in (("constrained EI", True), ("constraint probabilities without the cut", False)):
        a = acq(C, cut=cut)
        order = np.argsort(-a)
        best = [(float(a[i]), tuple(C[i])) for i in order[:200]]
        for i in order[:polish]:
            if a[i] <= 0:
                break
            x0 = C[i].copy()

            def fg(z, x0=x0):
                x = x0.copy()
                x[free] = np.clip(z, 0, 1)
                batch = np.repeat(x[None, :], len(free) + 1, axis=0)
                for k, j in enumerate(free):
                    batch[k + 1, j] = x[j] + step if x[j] + step <= 1 else x[j] - step
                v = -acq(batch, cut=cut)
                grad = (v[1:] - v[0]) / np.where(batch[1:, free].diagonal() > x[free], step, -step)
                return float(v[0]), grad

            r = minimize(fg, x0[free], jac=True, method="L-BFGS-B", bounds=[(0, 1)] * len(free),
                         options={"maxiter": 40})
            x = x0.copy()
            x[free] = np.clip(r.x, 0, 1)
            x = snap(x)
            best.append((float(acq(x[None, :], cut=cut)[0]), tuple(x)))
        best.sort(key=lambda t: -t[0])
        for v, x in best:
            if v > 0 and not any(np.allclose(x, q, atol=1e-9) for q in seen):
                return np.array(x), v, rule
    for x in C:
        if not any(np.allclose(x, q, atol=1e-9) for q in seen):
            return x, 0.0, "random candidate (every acquisition 0)"
    raise RuntimeError("no new candidate point")
