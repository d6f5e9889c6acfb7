"""Tests of the model's fitter (python/melrect/fit_model.py): it recovers a known source."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from melrect import fit_model  # noqa: E402

F = 915e6


def known_source(p):
    """A harvest law with smooth, known dependences on the power (dBm)."""
    isc = 40e-6 * 10 ** ((p + 12) / 10 * 0.85)
    voc = 0.75 * 10 ** ((p + 12) / 20 * 0.9)
    n = 2.5 - 0.05 * (p + 12)
    return isc, voc, n


def test_harvest_point_recovered():
    isc, voc, n = 300e-6, 1.4, 1.8
    v = np.linspace(0.1, 1.7, 200)
    i = fit_model.harvest_law(v, isc, voc, n)
    f_isc, f_voc, f_n = fit_model.fit_harvest_point(v, i)
    assert f_isc == pytest.approx(isc, rel=1e-2)
    assert f_voc == pytest.approx(voc, rel=1e-2)
    assert f_n == pytest.approx(n, abs=0.02)


def test_harvest_over_power_recovered_between_fitted_powers():
    """Fitted at the fitting bench's six powers, the law predicts the 20 kohm operating point at
    the model bench's powers (which are not among them) within 1 %."""
    pts = []
    for p in fit_model.HARVEST_PDBM:
        v = np.linspace(0.1, 1.7, 150)
        pts.append((v, fit_model.harvest_law(v, *known_source(p))))
    _, ci, cv, cn = fit_model.fit_harvest(fit_model.HARVEST_PDBM, pts)
    for p in (-12, -8, -4, 0, 4):
        x = (p - fit_model.PREF) / 10
        got = (math.exp(fit_model.poly(ci, x)), math.exp(fit_model.poly(cv, x)), fit_model.poly(cn, x))
        want = known_source(p)
        v = np.linspace(0.0, 1.6, 3201)

        def v20k(law):
            return v[np.argmin(np.abs(fit_model.harvest_law(v, *law) - v / 20e3))]
        assert v20k(got) == pytest.approx(v20k(want), rel=0.01)


def test_harvest_from_four_levels():
    """The staircase's four levels, the top one past voc (no current): the law from three."""
    isc, voc, n = 100e-6, 0.9, 2.4
    v = np.array([0.4, 0.6, 0.8, 0.95])
    f_isc, f_voc, f_n = fit_model.fit_harvest_point(v, fit_model.harvest_law(v, isc, voc, n))
    assert (f_isc, f_voc, f_n) == pytest.approx((isc, voc, n), rel=2e-2)


def test_iv_points_average_the_levels():
    """Each level read over its last 0.25 us: an RF ripple averages out, the sign is the
    delivered current's, and a level that ends past the run is refused."""
    t = np.linspace(0, 4.5e-6, 450001)
    ends = [1.2e-6 + j * 1.1e-6 for j in range(4)]
    v = 0.3 + 0.2 * np.searchsorted(ends, t, side="left").clip(0, 3)
    i_in = -(50e-6 + 30e-6 * np.sin(2 * np.pi * F * t)) * (1 + v)
    vs, cs = fit_model.iv_points(t, i_in, v, ends)
    assert vs == pytest.approx([0.3, 0.5, 0.7, 0.9], abs=1e-4)
    assert cs == pytest.approx(50e-6 * (1 + vs), rel=2e-3)
    with pytest.raises(Exception):
        fit_model.iv_points(t, i_in, v, ends + [5e-6])


def test_clamp_recovered():
    vk, g, vs = 1.52, 0.1, 0.008
    v = np.linspace(1.3, 1.7, 400)
    i = fit_model.clamp_law(v, vk, g, vs)
    f_vk, f_g, f_vs = fit_model.fit_clamp(v, i)
    assert f_vk == pytest.approx(vk, abs=2e-3)
    assert f_vs == pytest.approx(vs, rel=0.05)
    assert f_g == pytest.approx(g, rel=0.1)


def test_tau_pg_recovered():
    """The PG delay's bisection returns the tau that made a rise time, on the model's own
    state equations."""
    t = np.linspace(0, 300e-6, 3001)
    v = np.minimum(t / 100e-6 * 1.4, 1.4)
    kw = dict(vrdy=0.87, tau_rdy=20e-6, vrise=1.10, vhyst=0.12)
    _, g = fit_model.sim_states(t, v, tau_pg=5e-6, **kw)
    t_pg = t[np.nonzero(g > 0.7)[0][0]]
    tau = fit_model.fit_tau_pg(t, v, t_pg, kw["vrdy"], kw["tau_rdy"], kw["vrise"], kw["vhyst"])
    assert tau == pytest.approx(5e-6, rel=0.1)


def test_fit_refuses_a_source_that_gives_nothing():
    v = np.linspace(0.1, 1.7, 100)
    with pytest.raises(ValueError):
        fit_model.fit_harvest_point(v, -1e-6 * np.ones_like(v))
