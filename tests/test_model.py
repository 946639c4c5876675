# ==============================================================================
# test_model.py    known answers and bad inputs of the model
# ==============================================================================

import math

import numpy as np
import pytest

from model import cell as cellmodel
from model import bench
from model.bench import error_pct, write_time_error
from model.chain import Chain, pulse
from model.devices import Mos, fit, nmos_current, pmos_current
from model.mismatch import Spread, fail_probability, margin, sigmas_bound, spread, window
from model.ripple import supply
from model.spice import (Corner, SimulationError, device_sizes, figures, mismatch_header, need,
                         read_table)

NMOS = Mos(k=4e-5, vt0=0.65, alpha=1.5, p=0.65, lam=0.1)
PMOS = Mos(k=1.5e-5, vt0=0.6, alpha=1.75, p=0.7, lam=0.05)
ACCESS = Mos(k=1.6e-4, vt0=0.65, alpha=1.5, p=0.65, lam=0.1, gamma=0.5)


def make_cell(scale=1.0, access=ACCESS):
    return cellmodel.Cell(access=access, cut=PMOS, inv1_n=NMOS, inv1_p=PMOS, inv2_n=NMOS,
                          inv2_p=Mos(k=6e-5, vt0=0.6, alpha=1.75, p=0.7, lam=0.05),
                          c_a=4e-15 * scale, c_b=10e-15 * scale, c_q=37e-15 * scale)


def flat(vdd):
    return lambda _: vdd


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def test_fit_recovers_a_known_law():
    vgs, vds = np.meshgrid(np.linspace(0, 3.3, 34), np.linspace(0, 3.3, 12))
    current = NMOS.current(vgs.ravel(), vds.ravel())
    law = fit(vgs.ravel(), vds.ravel(), current)
    on = current > 0.1 * current.max()
    model = law.current(vgs.ravel()[on], vds.ravel()[on])
    assert np.max(np.abs(model / current[on] - 1)) < 0.01
    assert law.vt0 == pytest.approx(NMOS.vt0, abs=0.02)


def test_fit_finds_the_body_effect():
    source = np.linspace(0, 2.0, 60)
    drop = 3.3 - source
    current = ACCESS.current(drop, drop, source)
    vgs, vds = np.meshgrid(np.linspace(0, 3.3, 34), np.linspace(0, 3.3, 12))
    grid = ACCESS.current(vgs.ravel(), vds.ravel())
    law = fit(np.concatenate([vgs.ravel(), drop]), np.concatenate([vds.ravel(), drop]),
              np.concatenate([grid, current]),
              np.concatenate([np.zeros(grid.size), source]), body=True)
    assert law.gamma == pytest.approx(0.5, abs=0.05)


def test_fit_refuses_garbled_currents():
    vgs = np.linspace(0, 3.3, 20)
    current = NMOS.current(vgs, 3.3)
    current[4] = np.nan
    with pytest.raises(ValueError):
        fit(vgs, np.full(20, 3.3), current)
    with pytest.raises(ValueError):
        fit(vgs[:4], np.full(4, 3.3), current[:4])


def test_terminal_currents_have_their_signs():
    # NMOS from drain to source, reversed when the terminals swap
    assert nmos_current(NMOS, 3.3, 3.3, 0.0) > 0
    assert nmos_current(NMOS, 0.0, 3.3, 3.3) == pytest.approx(-nmos_current(NMOS, 3.3, 3.3, 0.0))
    # PMOS out of the drain when the source is high
    assert pmos_current(PMOS, 0.0, 0.0, 3.3, 3.3) > 0
    assert pmos_current(PMOS, 3.3, 0.0, 0.0, 3.3) < 0


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def test_write_time_doubles_with_every_capacitance():
    # With a near-step word line the node equations scale exactly in C.
    trip = cellmodel.trip(make_cell(), 3.3)
    one = cellmodel.write(make_cell(1.0), 1, trip, 1e-4, flat(3.3)).settle_ns
    two = cellmodel.write(make_cell(2.0), 1, trip, 1e-4, flat(3.3)).settle_ns
    assert two / one == pytest.approx(2.0, rel=0.01)


def test_node_a_charges_as_its_equation():
    # Node A to 1.0 V through M1: t = C_a * integral of dV / I_M1(V)
    cell = make_cell()
    volts = np.linspace(0.0, 1.0, 2001)
    current = ACCESS.current(3.3 - volts, 3.3 - volts, volts)
    expected_ns = cell.c_a * np.trapezoid(1.0 / current, volts) * 1e9
    lo, hi = 0.0, 5.0
    for _ in range(40):
        mid = 0.5 * (lo + hi)
        if cellmodel.passed_high(cell, 1e-4, 3.3, mid) < 1.0:
            lo = mid
        else:
            hi = mid
    assert lo == pytest.approx(expected_ns, rel=0.02)


def test_weaker_access_writes_slower_and_passes_less():
    weak = Mos(k=ACCESS.k / 4, vt0=ACCESS.vt0, alpha=ACCESS.alpha, p=ACCESS.p, lam=ACCESS.lam,
               gamma=ACCESS.gamma)
    trip = cellmodel.trip(make_cell(), 3.3)
    strong_ns = cellmodel.write(make_cell(), 1, trip, 0.4, flat(3.3)).settle_ns
    weak_ns = cellmodel.write(make_cell(access=weak), 1, trip, 0.4, flat(3.3)).settle_ns
    assert weak_ns > strong_ns
    assert cellmodel.passed_high(make_cell(access=weak), 0.4, 3.3, 1.0) < \
        cellmodel.passed_high(make_cell(), 0.4, 3.3, 1.0)


def test_settle_takes_the_slower_write(monkeypatch):
    times = {1: 2.0, 0: 1.0}
    monkeypatch.setattr(cellmodel, "write",
                        lambda cell, value, *rest, **named: cellmodel.Write(0.0, times[value]))
    assert cellmodel.settle(None, 1.0, 0.4, flat(3.3)) == 2.0
    times.update({1: 1.0, 0: 2.5})
    assert cellmodel.settle(None, 1.0, 0.4, flat(3.3)) == 2.5


def test_a_cell_is_written_with_a_bit():
    with pytest.raises(ValueError):
        cellmodel.write(make_cell(), 2, 1.0, 0.4, flat(3.3))


# ------------------------------------------------------------------------------
# Chain, errors and mismatch
# ------------------------------------------------------------------------------

def test_pulse_adds_the_blocks_at_their_own_supply():
    chain = Chain(vdd0=3.3, detect_ns=0.4, guard_ns=0.6, return_ns=0.8, lag_ns=0.1)
    assert pulse(make_cell(), chain, 1.5, 3.3) == pytest.approx(3.4)
    assert pulse(make_cell(), chain, 1.5, 2.7) > 3.4


def test_error_is_signed_and_the_row_takes_the_larger_magnitude():
    assert error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert error_pct(0.5, 1.0) == pytest.approx(-50.0)
    assert write_time_error(-12.0, 3.0) == pytest.approx(12.0)
    assert write_time_error(3.0, -12.0) == pytest.approx(12.0)
    with pytest.raises(SimulationError):
        error_pct(1.0, 0.0)


def test_fail_probability_tends_to_the_normal_tail():
    # margin 0.3 V over sigma 0.1 V is 3 sigma; with endless samples the tail is Q(3)
    many = 10**8
    passed = Spread(mean=1.7, sigma=0.06, samples=many, normal_p=0.5)
    trip = Spread(mean=1.4, sigma=0.08, samples=many, normal_p=0.5)
    assert fail_probability(margin(passed, trip)) == pytest.approx(1.3499e-3, rel=1e-3)
    assert window(passed, trip, sigmas=2.0) == pytest.approx(0.1)
    swapped = margin(Spread(1.4, 0.06, many, 0.5), Spread(1.7, 0.08, many, 0.5))
    assert fail_probability(swapped) == pytest.approx(1 - 1.3499e-3, rel=1e-4)


def test_few_samples_give_a_wider_tail_and_a_lower_bound():
    few = margin(Spread(1.7, 0.06, 100, 0.5), Spread(1.4, 0.08, 100, 0.5))
    assert few.sigmas == pytest.approx(3.0)
    assert fail_probability(few) > 1.3499e-3
    assert sigmas_bound(few) < few.sigmas


def test_pulse_spread_adds_only_to_the_sigma():
    passed, trip = Spread(1.7, 0.06, 100, 0.5), Spread(1.4, 0.08, 100, 0.5)
    alone = margin(passed, trip)
    widened = margin(passed, trip, Spread(0.0, 0.05, 100, 0.5))
    assert widened.mean == pytest.approx(alone.mean)
    assert widened.sigma == pytest.approx(np.sqrt(0.06**2 + 0.08**2 + 0.05**2))
    assert widened.mean_error == pytest.approx(alone.mean_error)


def test_margin_bound_holds_at_its_confidence():
    rng = np.random.default_rng(5)
    true_sigmas = 0.5 / np.hypot(0.006, 0.012)
    held = 0
    trials = 400
    for _ in range(trials):
        passed = spread(rng.normal(1.7, 0.006, 100))
        trip = spread(rng.normal(1.2, 0.012, 100))
        held += sigmas_bound(margin(passed, trip)) <= true_sigmas
    assert held / trials >= 0.95


def test_printed_probability_is_not_the_floor():
    # the spreads of the fast and the slow corners, margins of about 86 and 43 sigmas
    for node_a, trip_v in ((2.69, 1.49), (1.69, 1.20)):
        trips = Spread(trip_v, 0.0125, 100, 0.5)
        early = Spread(node_a - 0.05, 0.0063, 100, 0.5)
        late = Spread(node_a, 0.0061, 100, 0.5)
        tripped = Spread(0.6, 0.01, 100, 0.5)
        found = bench.mismatch_figures(trips, early, late, 0.06, tripped)
        assert found["write_fail_per_bit"] != bench.PROBABILITY_FLOOR
        assert bench.PROBABILITY_FLOOR < found["write_fail_per_bit"] < 1e-6
        assert found["write_margin_sigmas_lower_bound"] < found["write_margin_sigmas"]


def test_spread_needs_enough_finite_samples():
    values = np.random.default_rng(3).normal(1.0, 0.02, 100)
    found = spread(values)
    assert found.mean == pytest.approx(1.0, abs=0.01)
    assert found.sigma == pytest.approx(0.02, rel=0.2)
    with pytest.raises(ValueError):
        spread(values[:10])
    values[3] = math.inf
    with pytest.raises(ValueError):
        spread(values)


def test_ripple_supply_is_a_sine():
    level = supply(3.3, 0.1, 10e6, 0.0)
    assert level(25.0) == pytest.approx(3.4)      # a quarter period of 100 ns
    assert level(75.0) == pytest.approx(3.2)


# ------------------------------------------------------------------------------
# Simulation results
# ------------------------------------------------------------------------------

def test_write_one_waveforms_put_the_crossing_at_the_lead(tmp_path):
    time_ns = np.linspace(0.0, 40.0, 4001)
    word_line = 3.3 * np.clip((time_ns - 21.0) / 0.5 + 0.5, 0.0, 1.0)
    bitline = 3.3 * np.clip((time_ns - 20.4) / 0.6, 0.0, 1.0)
    rows = ["time v(wwl0) v(xcol1.bl)"] + [f"{t * 1e-9:.6e} {w:.6f} {b:.6f}"
                                             for t, w, b in zip(time_ns, word_line, bitline)]
    (tmp_path / "write_one.dat").write_text("\n".join(rows) + "\n")
    (wl_time, wl), (bl_time, bl) = bench.write_one_waveforms(tmp_path, 3.3, 3.0)
    for times in (wl_time, bl_time):
        assert times[0] == 0.0 and times[-1] == pytest.approx(bench.LEAD_NS + 3.0)
        assert times.size < 10
    assert np.interp(bench.LEAD_NS, wl_time, wl) == pytest.approx(1.65, abs=0.01)
    assert np.interp(bench.LEAD_NS + 1.0, bl_time, bl) == pytest.approx(3.3)
    (tmp_path / "write_one.dat").write_text("\n".join(rows[:200]) + "\n")
    with pytest.raises(SimulationError):
        bench.write_one_waveforms(tmp_path, 3.3, 3.0)


def test_write_one_waveforms_hold_a_word_line_that_falls_early(tmp_path):
    time_ns = np.linspace(0.0, 40.0, 4001)
    word_line = 3.3 * np.clip(np.minimum((time_ns - 21.0) / 0.5 + 0.5, (22.5 - time_ns) / 0.5), 0.0, 1.0)
    bitline = 3.3 * np.clip(np.minimum((time_ns - 20.4) / 0.6, (24.0 - time_ns) / 0.6), 0.0, 1.0)
    rows = ["time v(wwl0) v(xcol1.bl)"] + [f"{t * 1e-9:.6e} {w:.6f} {b:.6f}"
                                             for t, w, b in zip(time_ns, word_line, bitline)]
    (tmp_path / "write_one.dat").write_text("\n".join(rows) + "\n")
    (wl_time, wl), (bl_time, bl) = bench.write_one_waveforms(tmp_path, 3.3, 3.0)
    assert np.interp(bench.LEAD_NS + 3.0, wl_time, wl) == pytest.approx(3.3, abs=0.04)
    assert np.interp(bench.LEAD_NS + 3.0, bl_time, bl) == pytest.approx(3.3, abs=0.04)


def test_thinned_waveform_stays_within_its_tolerance():
    time_ns = np.linspace(0.0, 4.0, 401)
    volts = 3.3 / (1.0 + np.exp(-(time_ns - 2.0) / 0.2))
    kept_time, kept = bench.thinned(time_ns, volts, 0.001)
    assert kept_time[0] == 0.0 and kept_time[-1] == 4.0
    assert kept_time.size < 60
    assert np.max(np.abs(np.interp(time_ns, kept_time, kept) - volts)) <= 0.001


def test_crossing_interpolates_and_misses():
    time_ns = np.array([0.0, 1.0, 2.0])
    assert bench.crossing(time_ns, np.array([0.0, 1.0, 2.0]), 1.5) == pytest.approx(1.5)
    assert np.isnan(bench.crossing(time_ns, np.array([0.0, 0.5, 1.0]), 1.5))


def test_figures_and_missing_figures():
    found = figures("x = 1.5\nnoise\ny = 2e-3\ny = 4e-3\nz = nan-ish\n")
    assert found["x"] == 1.5 and found["y"] == [2e-3, 4e-3]
    assert "z" not in found
    with pytest.raises(SimulationError):
        need(found, "x", "w")


def test_garbled_or_missing_tables_fail(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "none.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("v(a) v(b)\n1 2\n3 x\n")
    with pytest.raises(SimulationError):
        read_table(garbled)
    short = tmp_path / "short.dat"
    short.write_text("v(a) v(b)\n1 2 3\n4 5 6\n")
    with pytest.raises(SimulationError):
        read_table(short)


def test_corner_settings_must_be_complete():
    with pytest.raises(SimulationError):
        Corner.from_environment({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3"})


def test_mismatch_header_switches_the_mos_corner():
    header = (".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
              ".lib /kit/cornerRES.lib res_wcs\n")
    switched = mismatch_header(header)
    assert "cornerMOShv.lib mos_ss_mismatch" in switched
    assert "res_wcs\n" in switched
    with pytest.raises(SimulationError):
        mismatch_header(".lib /kit/cornerRES.lib res_wcs\n")


def test_device_sizes_follow_the_netlist():
    netlist = (".subckt bitcell bl wwl rwl rwlb rl q a b vdd vss\n"
               "xm1 bl wwl a vss sg13_hv_nmos w=2.0u l=0.6u ng=2\n"
               "xmp1 b a vdd vdd sg13_hv_pmos w=1.2u\n+ l=0.5u\n.ends bitcell\n")
    sizes = device_sizes(netlist, "bitcell", ["xm1", "xmp1"])
    assert sizes["xm1"] == "sg13_hv_nmos w=2.0u l=0.6u ng=2"
    assert sizes["xmp1"] == "sg13_hv_pmos w=1.2u l=0.5u"
    with pytest.raises(SimulationError):
        device_sizes(netlist, "bitcell", ["xmn2"])


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def write_log(folder, settle, pulse):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        f"model_settle_ns = {settle}\ntransistor_settle_ns = 1.0\nmodel_pulse_ns = {pulse}\n"
        "transistor_pulse_ns = 3.0\nwrite_fail_per_bit = 1e-300\n")


def test_records_table_reads_each_point(tmp_path):
    from model.grid import collect
    write_log(tmp_path / "tt_room_vdd_2.7", 1.2, 3.3)
    write_log(tmp_path / "tt_cold", 1.1, 3.1)
    rows = collect(tmp_path, {"tt_room": 27.0, "tt_cold": -40.0}, {"tt_room": 3.3, "tt_cold": 3.3})
    by_corner = {row["corner"]: row for row in rows}
    assert by_corner["tt_room"]["vdd"] == 2.7 and by_corner["tt_room"]["model_settle_ns"] == 1.2
    assert by_corner["tt_cold"]["vdd"] == 3.3 and by_corner["tt_cold"]["temp"] == -40.0


def test_records_table_refuses_an_empty_or_foreign_run(tmp_path):
    from model.grid import collect
    with pytest.raises(ValueError):
        collect(tmp_path, {"tt_room": 27.0}, {"tt_room": 3.3})
    write_log(tmp_path / "nokit_corner", 1.2, 3.3)
    with pytest.raises(ValueError):
        collect(tmp_path, {"tt_room": 27.0}, {"tt_room": 3.3})
    (tmp_path / "nokit_corner").rename(tmp_path / "tt_room")
    (tmp_path / "tt_room" / "command.log").write_text("model bench failed: no figures\n")
    with pytest.raises(ValueError):
        collect(tmp_path, {"tt_room": 27.0}, {"tt_room": 3.3})


def test_worst_ripple_phase_is_the_slowest(monkeypatch):
    from model import ripple
    for slow in (1, 7):
        settles = {k: 1.0 + (0.5 if k == slow else 0.0) for k in range(ripple.PHASES)}

        def fake(cell, loads, chain, trip, edge, vdd, amplitude, frequency, phase, reference=None):
            k = round(phase / (2 * np.pi) * ripple.PHASES)
            return settles[k], 3.0 + k
        monkeypatch.setattr(ripple, "write_time", fake)
        settle_ns, pulse_ns, phase = ripple.worst_write(None, {}, None, 1.0, 0.4, 3.3, 0.1, 1e7)
        assert settle_ns == 1.5 and pulse_ns == 3.0 + slow
        assert phase == pytest.approx(2 * np.pi * slow / ripple.PHASES)
