"""EKV drain current and gm/ID, after the thesis's Section 4.3."""

import math

BOLTZMANN_OVER_Q = 8.617333262e-5


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def f_forward(v):
    """ln^2(1 + exp(v / 2)), written to stay finite for large v."""
    half = v / 2
    soft = half + math.log1p(math.exp(-half)) if half > 30 else math.log1p(math.exp(half))
    return soft * soft


def drain_current(vgs, vds, vt, n, ispec, ut, lam=0.0):
    """Drain current per unit W/L (eq. 4.10), with channel-length modulation (1 + lambda VDS)."""
    forward = f_forward((vgs - vt) / (n * ut))
    reverse = f_forward((vgs - vt - n * vds) / (n * ut))
    return ispec * (forward - reverse) * (1 + lam * vds)


def inversion_coefficient(current, ispec, w_over_l):
    """IC = ID / (I_spec W/L) (eq. 4.14)."""
    return current / (ispec * w_over_l)


def gm_over_id(ic, n, ut):
    """gm/ID = 1 / (n UT f(IC)), f(x) = sqrt(1 + 0.5 sqrt(x) + x) (eqs. 4.16, 4.17)."""
    return 1.0 / (n * ut * math.sqrt(1 + 0.5 * math.sqrt(ic) + ic))


def vgs_for(ic, vt, n, ut):
    """Gate-source voltage in saturation for an inversion coefficient (eq. 4.15 inverted)."""
    return vt + 2 * n * ut * math.log(math.expm1(math.sqrt(ic)))


def w_over_l_for(current, ic, ispec):
    return current / (ic * ispec)
