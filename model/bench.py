# ==============================================================================
# bench.py    model bench: fit, predict and compare at one corner
# ==============================================================================

import numpy as np

from measure import snm as butterfly
from model import decks
from model.cell import Cell, hold_snm, replica_settle, settle, trip, write
from model.chain import Chain, pulse
from model.devices import fit, fit_error
from model.mismatch import fail_probability, margin, spread, tail, window
from model.spice import Corner, SimulationError, command, device_sizes, need, read_table, report, run

SAMPLES = 100
PROBABILITY_FLOOR = 1e-300     # the smallest probability a double can print
MISMATCH_SEED = 11
FOLLOWER_SEED = 12
WINDOW_AFTER_NS = 1.0
CYCLES = (2, 3)


# ------------------------------------------------------------------------------
# Block simulations
# ------------------------------------------------------------------------------

def fitted_devices(corner: Corner, sizes: dict[str, str]) -> tuple[dict, dict]:
    """Each cell device fitted to its swept currents; M1 also to its follower sweep."""
    _, folder = run(corner, "devices", decks.devices(sizes, corner.vdd))
    grid = read_table(folder / "devices.dat")
    follower = read_table(folder / "follower.dat")
    vgs, vds = grid["v(g)"], grid["v(d)"]

    laws, errors = {}, {}
    for name in decks.NMOS[1:] + decks.PMOS:
        current = grid[f"i(vm_{name})"]
        laws[name] = fit(vgs, vds, current)
        errors[name] = fit_error(laws[name], vgs, vds, current)

    # The follower sweep is M1's bias in a write of 1, so it is weighted as
    # heavily as the whole grid.
    repeat = max(1, vgs.size // follower["v(sf)"].size)
    source = np.tile(follower["v(sf)"], repeat)
    drop = corner.vdd - source
    vgs_all = np.concatenate([vgs, drop])
    vds_all = np.concatenate([vds, drop])
    vsb_all = np.concatenate([np.zeros_like(vgs), source])
    current = np.concatenate([grid["i(vm_xm1)"], np.tile(follower["i(vm_follower)"], repeat)])
    laws["xm1"] = fit(vgs_all, vds_all, current, vsb_all, body=True)
    errors["xm1"] = fit_error(laws["xm1"], vgs_all, vds_all, current, vsb_all)
    return laws, errors


def node_capacitances(corner: Corner) -> dict[str, tuple[float, float]]:
    """Each node's capacitance at its low and its high rail."""
    found, _ = run(corner, "nodes", decks.nodes(corner.vdd))
    return {node: tuple(need(found, f"cap_{node}low_f", f"cap_{node}high_f")) for node in ("a", "b", "q")}


def replica_capacitances(corner: Corner) -> dict[str, tuple[float, float]]:
    """Each replica node's capacitance at its low and its high rail.

    R1's Q and R0's B rise in the write, R1's B and R0's Q fall.
    """
    found, _ = run(corner, "replica_nodes", decks.replica_nodes(corner.vdd))
    rising = {"r1q", "r0b"}
    caps = {}
    for node in ("r1q", "r1b", "r0q", "r0b"):
        before, after = need(found, f"cap_{node}before_f", f"cap_{node}after_f")
        caps[node] = (before, after) if node in rising else (after, before)
    return caps


def chain_delays(corner: Corner) -> tuple[Chain, float]:
    """The detector, guard and return delays from their own benches, and the word-line edge."""
    path, _ = run(corner, "end_path", decks.from_file(decks.ROOT / "model" / "decks" / "end_path.sp"))
    edge_ns, return_ns, lag_ns = need(path, "word_line_edge_ns", "end_to_word_line_fall_ns",
                                      "replica_word_line_lag_ns")
    detector, _ = run(corner, "completion", decks.from_file(decks.ROOT / "benches" / "completion_alone.sp"))
    guard, _ = run(corner, "guard", decks.from_file(decks.ROOT / "benches" / "guard.sp"))
    detect = np.mean(need(detector, "completion_done_delay_ns"))
    code0 = np.mean(need(guard, "guard_code0_ns"))
    return Chain(corner.vdd, float(detect), float(code0), float(return_ns), float(lag_ns)), float(edge_ns)


def transistor_write(corner: Corner) -> tuple[float, float] | None:
    """Word line rising to the farthest cell settled and to the word line falling,
    the slower of the replica bench's two timed writes, in ns, or None where a
    bit was not written."""
    found, _ = run(corner, "replica", decks.from_file(decks.ROOT / "benches" / "replica.sp"), minutes=25)
    settles, pulses = [], []
    for c in CYCLES:
        (not_written,) = need(found, f"cycle{c}_bits_not_written")
        if not_written:
            print(f"the transistor write of cycle {c} left {not_written:g} bits unwritten")
            return None
        rise, settled, fall = need(found, f"cycle{c}_wl_rise_ns", f"cycle{c}_data_settle_ns",
                                   f"cycle{c}_wl_fall_ns")
        settles.append(settled - rise)
        pulses.append(fall - rise)
    return max(settles), max(pulses)


def mismatch_samples(corner: Corner, edge_ns: float, late_ns: float):
    """INV1's trip, the hold SNM and node A after two times, one value per mismatch sample."""
    times = {"early": WINDOW_AFTER_NS, "late": late_ns}
    _, folder = run(corner, "hold_mismatch", decks.hold_mismatch(corner.vdd, SAMPLES),
                    mismatch=True, seed=MISMATCH_SEED, minutes=25)
    found, _ = run(corner, "follower_mismatch",
                   decks.follower_mismatch(corner.vdd, SAMPLES, edge_ns, times),
                   mismatch=True, seed=FOLLOWER_SEED, minutes=25)
    force_a = read_table(folder / "force_a.dat")
    force_b = read_table(folder / "force_b.dat")
    trips, snms = [], []
    for k in range(SAMPLES):
        a_forced, b_read = force_a["v(fa)"], force_a[f"v(bs{k})"]
        b_forced, a_read = force_b["v(fb)"], force_b[f"v(as{k})"]
        trips.append(butterfly.trip(a_forced, b_read))
        snms.append(butterfly.snm(a_forced, b_read, b_forced, a_read))
    early = need(found, *[f"early{k}" for k in range(SAMPLES)])
    late = need(found, *[f"late{k}" for k in range(SAMPLES)])
    return spread(trips), spread(snms), spread(early), spread(late)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def error_pct(model: float, transistors: float) -> float:
    if not transistors > 0:
        raise SimulationError("the transistor write time is not above zero")
    return 100.0 * (model - transistors) / transistors


def write_time_error(settle_pct: float, pulse_pct: float) -> float:
    """The row's figure: the larger magnitude of the two parts of the write."""
    return max(abs(settle_pct), abs(pulse_pct))


def fitted_model(corner: Corner):
    """The cell, the replica loads and the chain, fitted to the block simulations at the corner,
    with the word-line edge and each device's fit error."""
    sizes = device_sizes(corner.netlist.read_text(), "bitcell", decks.NMOS + decks.PMOS)
    laws, fit_errors = fitted_devices(corner, sizes)
    caps = node_capacitances(corner)
    replica_caps = replica_capacitances(corner)
    chain, edge_ns = chain_delays(corner)
    cell = Cell(access=laws["xm1"], cut=laws["xm2"], inv1_n=laws["xmn1"], inv1_p=laws["xmp1"],
                inv2_n=laws["xmn2"], inv2_p=laws["xmp2"], c_a=caps["a"], c_b=caps["b"], c_q=caps["q"])
    return cell, replica_caps, chain, edge_ns, fit_errors


def main() -> int:
    corner = Corner.from_environment()
    cell, replica_caps, chain, edge_ns, fit_errors = fitted_model(corner)

    def supply(_):
        return corner.vdd

    trip_v = trip(cell, corner.vdd)
    one = write(cell, 1, trip_v, edge_ns, supply)
    zero = write(cell, 0, trip_v, edge_ns, supply)
    settle_ns = settle(cell, trip_v, edge_ns, supply)
    replica_ns = replica_settle(cell, replica_caps, trip_v, edge_ns, supply)
    pulse_ns = pulse(cell, chain, replica_ns, corner.vdd)
    avail_ns = pulse_ns - (one.settle_ns - one.trip_ns)

    transistors = transistor_write(corner)

    trips, snms, early, late = mismatch_samples(corner, edge_ns, avail_ns)
    fail = fail_probability(late, trips)
    late_margin, late_sigma = margin(late, trips)

    figures = {}
    if transistors is not None:
        settle_tr, pulse_tr = transistors
        settle_err = error_pct(settle_ns, settle_tr)
        pulse_err = error_pct(pulse_ns, pulse_tr)
        figures.update({
            "write_time_error_pct": write_time_error(settle_err, pulse_err),
            "settle_error_pct": settle_err,
            "pulse_error_pct": pulse_err,
            "transistor_settle_ns": settle_tr,
            "transistor_pulse_ns": pulse_tr,
        })
    else:
        print("write_time_error_pct is withheld: the transistor write did not write every bit")
    figures.update({
        "model_settle_ns": settle_ns,
        "model_pulse_ns": pulse_ns,
        "model_replica_ns": replica_ns,
        "model_write1_ns": one.settle_ns,
        "model_write0_ns": zero.settle_ns,
        "model_trip_v": trip_v,
        "model_hold_snm_v": hold_snm(cell, corner.vdd),
        "write_fail_per_bit": max(fail, PROBABILITY_FLOOR),
        "write_margin_sigmas": late_margin / late_sigma,
        "write_window_v": window(early, trips),
        "node_a_time_ns": avail_ns,
        "trip_mean_v": trips.mean,
        "trip_sigma_v": trips.sigma,
        "node_a_1ns_mean_v": early.mean,
        "node_a_1ns_sigma_v": early.sigma,
        "node_a_late_mean_v": late.mean,
        "node_a_late_sigma_v": late.sigma,
        "snm_mean_v": snms.mean,
        "snm_sigma_v": snms.sigma,
        "snm_tail_6sigma_v": tail(snms),
        "trip_normal_p": trips.normal_p,
        "snm_normal_p": snms.normal_p,
        "cap_a_ff": float(np.mean(cell.c_a)) * 1e15,
        "cap_b_ff": float(np.mean(cell.c_b)) * 1e15,
        "cap_q_ff": float(np.mean(cell.c_q)) * 1e15,
        "cap_r1q_ff": float(np.mean(replica_caps["r1q"])) * 1e15,
        "cap_r1b_ff": float(np.mean(replica_caps["r1b"])) * 1e15,
        "cap_r0q_ff": float(np.mean(replica_caps["r0q"])) * 1e15,
        "cap_r0b_ff": float(np.mean(replica_caps["r0b"])) * 1e15,
        "word_line_edge_ns": edge_ns,
        "detect_ns": chain.detect_ns,
        "guard_ns": chain.guard_ns,
        "return_ns": chain.return_ns,
        "replica_lag_ns": chain.lag_ns,
        "device_fit_error_pct": 100.0 * max(fit_errors.values()),
    })
    if fail < PROBABILITY_FLOOR:
        print(f"the write-fail probability is below {PROBABILITY_FLOOR:g} and is printed at that bound")
    report(f"model figures at {corner.name}, from the model fitted to block simulations", figures)
    return 0


if __name__ == "__main__":
    command(main, "model bench")
