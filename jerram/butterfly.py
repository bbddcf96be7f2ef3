"""Hold static noise margin of an SRAM cell from its two half-cell transfer curves.

The butterfly plot draws both half-cell voltage transfer curves (VTCs) of the
cross-coupled pair in one plane: curve A is the response of one storage node to the
other one forced (QB against Q), curve B the reverse (Q against QB), drawn with its
axes swapped. A bistable cell's curves cross three times and enclose two lobes, one
for each stored state. The static noise margin of a lobe is the side of the largest
axis-aligned square that fits inside it; the cell's margin is the smaller lobe's
(Seevinck, List and Lohstroh, "Static-noise margin analysis of MOS SRAM cells",
IEEE Journal of Solid-State Circuits, 1987, section II).

Method (exact for the piecewise-linear curves through the samples):
both curves are non-increasing, so a square that fits in a lobe can grow along its
own diagonal until its lower-left corner lies on one curve and its upper-right corner
on the other. Every such diagonal has slope +1. Rotating the plane by 45 degrees,

    u = (x - y) / sqrt(2)      (constant along a slope +1 line)
    w = (x + y) / sqrt(2)      (distance along it)

turns each curve into a single-valued function w(u) (u rises strictly along a
falling curve). The diagonal of the square at a given u is the gap
D(u) = w_A(u) - w_B(u), and its side is D / sqrt(2). D is evaluated at every sample
of either curve in their common u range, which is where the difference of two
piecewise-linear functions takes its extremes. D > 0 where curve A bounds the lobe
from above and right: the lobe in which A's forced node is low. D < 0 marks the other
lobe. A lobe that does not exist (a cell that lost a state) counts 0.

Inputs are checked before anything is computed, and a ValueError says what is wrong:
too few points, unequal lengths, non-finite values, a forced sweep that is not
strictly monotonic or does not reach both 0 and VDD (a truncated sweep), a response
outside the rails, one that rises along the sweep by more than a small tolerance, or
one that does not fall through VDD/2 (not an inverting transfer curve). Either sweep
direction is accepted, and the two curves may come in either order: the margin is
the same, and the two lobes swap their places in the result.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

SQRT2 = float(np.sqrt(2.0))

#: Fewest samples a half-cell transfer curve may have.
MIN_POINTS = 21
#: A forced sweep must start within this fraction of VDD from 0 and end as close to VDD.
SPAN_TOL = 0.01
#: A response may rise along the sweep (solver noise) by at most this fraction of VDD;
#: it may lie outside the rails by at most RAIL_TOL of VDD.
RISE_TOL = 0.005
RAIL_TOL = 0.05


@dataclass(frozen=True)
class Square:
    """The largest square in one lobe: lower-left corner (x, y) and side, in volts.

    x is curve A's forced node, y its response node."""

    x: float
    y: float
    side: float


@dataclass(frozen=True)
class Butterfly:
    """Result of hold_snm, in volts.

    lobe_a_low: the lobe where curve A's forced node is low (for A = QB against Q,
    the state Q = 0). lobe_a_high: the other lobe. snm: the smaller of the two."""

    lobe_a_low: Square
    lobe_a_high: Square

    @property
    def snm(self) -> float:
        return min(self.lobe_a_low.side, self.lobe_a_high.side)


def _as_curve(curve, vdd: float, name: str) -> tuple[np.ndarray, np.ndarray]:
    """Check one half-cell curve (forced, response); return it sorted by forced value."""
    try:
        forced, response = curve
    except (TypeError, ValueError):
        raise ValueError(f"{name}: expected a pair (forced, response)") from None
    try:
        f = np.asarray(forced, dtype=float)
        r = np.asarray(response, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: values are not numbers") from None
    if f.ndim != 1 or r.ndim != 1:
        raise ValueError(f"{name}: forced and response must be 1-D sequences")
    if f.size != r.size:
        raise ValueError(f"{name}: {f.size} forced values but {r.size} responses")
    if f.size < MIN_POINTS:
        raise ValueError(f"{name}: {f.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(r))):
        raise ValueError(f"{name}: NaN or infinite values")
    step = np.diff(f)
    if np.all(step < 0):
        f, r = f[::-1], r[::-1]
    elif not np.all(step > 0):
        raise ValueError(f"{name}: the forced sweep is not strictly monotonic")
    tol = SPAN_TOL * vdd
    if f[0] > tol or f[-1] < vdd - tol:
        raise ValueError(
            f"{name}: truncated sweep, forced {f[0]:.4g} to {f[-1]:.4g} V does not cover "
            f"0 to {vdd:.4g} V"
        )
    if r.min() < -RAIL_TOL * vdd or r.max() > (1 + RAIL_TOL) * vdd:
        raise ValueError(f"{name}: response outside the rails 0 to {vdd:.4g} V")
    rise = float(np.max(r - np.minimum.accumulate(r)))
    if rise > RISE_TOL * vdd:
        raise ValueError(
            f"{name}: response rises by {rise * 1e3:.3g} mV along the sweep; "
            "not a half-cell transfer curve"
        )
    if not (r[0] > 0.5 * vdd > r[-1]):
        raise ValueError(f"{name}: response does not fall through VDD/2; not inverting")
    # Clip the solver's sub-tolerance wiggles so that u rises strictly along the curve.
    return f, np.minimum.accumulate(r)


def hold_snm(curve_a, curve_b, vdd: float) -> Butterfly:
    """Static noise margin of the butterfly made by two half-cell transfer curves.

    curve_a: (forced, response) of one half-cell, e.g. (V(Q) forced, V(QB)).
    curve_b: (forced, response) of the other, e.g. (V(QB) forced, V(Q)).
    vdd: the supply the curves were taken at, in volts; the forced sweeps must span
    0 to vdd. Returns a Butterfly with both lobes' squares and the margin, in volts.
    """
    vdd = float(vdd)
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd must be a positive number, got {vdd}")
    fa, ra = _as_curve(curve_a, vdd, "curve A")
    fb, rb = _as_curve(curve_b, vdd, "curve B")

    # Curve A is the point set (x, y) = (fa, ra); curve B is (x, y) = (rb, fb).
    ua, wa = (fa - ra) / SQRT2, (fa + ra) / SQRT2  # u rises with fa
    ub, wb = (rb - fb) / SQRT2, (rb + fb) / SQRT2  # u falls with fb
    ub, wb = ub[::-1], wb[::-1]

    lo, hi = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if not hi - lo > 0.5 * vdd:
        raise ValueError("the two curves share too little of the butterfly to compare")
    u = np.union1d(ua, ub)
    u = u[(u >= lo) & (u <= hi)]
    gap = np.interp(u, ua, wa) - np.interp(u, ub, wb)  # square diagonal, signed

    def square(sign: float) -> Square:
        i = int(np.argmax(sign * gap))
        d = sign * gap[i]
        if d <= 0:
            return Square(x=float("nan"), y=float("nan"), side=0.0)
        # Lower-left corner: on curve B where A bounds the lobe above, else on A.
        w0 = float(np.interp(u[i], ub, wb) if sign > 0 else np.interp(u[i], ua, wa))
        return Square(x=(w0 + u[i]) / SQRT2, y=(w0 - u[i]) / SQRT2, side=d / SQRT2)

    return Butterfly(lobe_a_low=square(+1.0), lobe_a_high=square(-1.0))
