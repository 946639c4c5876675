# ==============================================================================
# bench.py    model bench: fit, predict and compare at one corner
# ==============================================================================

from pathlib import Path

import numpy as np

from measure import snm as butterfly
from model import decks
from model.cell import Cell, hold_snm, replica_settle, trip, write
from model.chain import Chain, pulse
from model.devices import fit, fit_error
from model.mismatch import (CONFIDENCE, Spread, fail_probability, margin, sigmas_bound, spread, tail,
                            window)
from model.spice import Corner, SimulationError, command, device_sizes, need, read_table, report, run

SAMPLES = 100
PROBABILITY_FLOOR = 1e-300     # the smallest probability a double can print
MISMATCH_SEED = 11
FOLLOWER_SEED = 12
WINDOW_AFTER_NS = 1.0
CYCLES = (2, 3)
REPLICA_ROWS = ("done_minus_settle_ns", "wrong_state_wl_fall_after_clk_ns", "start_state_nodes_off")
REPLICA_PREFIX = "replica_"
WRITE_ONE_CYCLE = 2            # the checkerboard writes bit 1 from 0 to 1
CYCLE_NS = 20.0
LEAD_NS = 2.0                  # the follower deck's word line crosses half supply here
PWL_STEP_NS = 0.01
PWL_TOLERANCE_V = 0.001
SLOPE_NS = 0.1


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
    own = decks.ROOT / "model" / "decks"
    path, _ = run(corner, "end_path", decks.from_file(own / "end_path.sp"))
    edge_ns, return_ns, lag_ns = need(path, "word_line_edge_ns", "end_to_word_line_fall_ns",
                                      "replica_word_line_lag_ns")
    detector, _ = run(corner, "completion", decks.from_file(own / "completion_writes.sp"))
    guard, _ = run(corner, "guard", decks.from_file(own / "guard_code0.sp"))
    detect = np.mean(need(detector, "completion_done_delay_ns"))
    code0 = np.mean(need(guard, "guard_code0_ns"))
    return Chain(corner.vdd, float(detect), float(code0), float(return_ns), float(lag_ns)), float(edge_ns)


def transistor_write(corner: Corner) -> tuple[tuple[float, float] | None, Path, dict]:
    """Word line rising to the farthest cell settled and to the word line falling,
    the slower of the replica bench's two timed writes, in ns, or None where a
    bit was not written; the bench's run folder; and the replica rows' figures
    of the same run, each under REPLICA_PREFIX."""
    found, folder = run(corner, "replica", decks.from_file(decks.ROOT / "benches" / "replica.sp"),
                        minutes=25)
    rows = {REPLICA_PREFIX + name: found[name] for name in REPLICA_ROWS if name in found}
    (off,) = need(found, "start_state_nodes_off")
    if off:
        raise SimulationError(f"the replica bench started with {off:g} nodes off the levels its "
                              "stimulus sets")
    settles, pulses = [], []
    for c in CYCLES:
        (not_written,) = need(found, f"cycle{c}_bits_not_written")
        if not_written:
            print(f"the transistor write of cycle {c} left {not_written:g} bits unwritten")
            return None, folder, rows
        rise, settled, fall = need(found, f"cycle{c}_wl_rise_ns", f"cycle{c}_data_settle_ns",
                                   f"cycle{c}_wl_fall_ns")
        settles.append(settled - rise)
        pulses.append(fall - rise)
    return (max(settles), max(pulses)), folder, rows


def thinned(time_ns, volts, tolerance: float = PWL_TOLERANCE_V):
    """The fewest points of a waveform whose straight segments stay within tolerance of it.

    Every PWL point is a breakpoint that the follower transient must step on,
    so the waveforms are handed over thinned.
    """
    keep, start = [0], 0
    while start < time_ns.size - 1:
        end = start + 1
        while end + 1 < time_ns.size:
            inner = slice(start + 1, end + 1)
            line = np.interp(time_ns[inner], time_ns[[start, end + 1]], volts[[start, end + 1]])
            if np.max(np.abs(line - volts[inner])) > tolerance:
                break
            end += 1
        keep.append(end)
        start = end
    return time_ns[keep], volts[keep]


def write_one_waveforms(folder: Path, vdd: float, after_ns: float):
    """Word line and bitline of the replica bench's write of 1 into bit 1, each as (ns, V).

    Time runs from LEAD_NS before the word line crosses half supply to
    after_ns past it, and is shifted so that the crossing falls at LEAD_NS.
    Both are held from the moment the word line starts to fall, since the
    model, not the transistor write, decides when the word line leaves.
    """
    table = read_table(folder / "write_one.dat")
    time_ns = table["time"] * 1e9
    word_line, bitline = table["v(wwl0)"], table["v(xcol1.bl)"]
    start = (WRITE_ONE_CYCLE - 1) * CYCLE_NS - 1.0
    half = 0.5 * vdd
    later = time_ns[:-1] >= start
    rising = np.flatnonzero(later & (word_line[:-1] < half) & (word_line[1:] >= half))
    if rising.size == 0:
        raise SimulationError("the replica bench's word line never rose in the write of 1")
    i = rising[0]
    cross = time_ns[i] + (half - word_line[i]) * (time_ns[i + 1] - time_ns[i]) \
        / (word_line[i + 1] - word_line[i])

    falling = np.flatnonzero(later & (time_ns[:-1] > cross) & (word_line[:-1] >= half)
                             & (word_line[1:] < half))
    end = falling[0] + 1 if falling.size else time_ns.size
    high = np.flatnonzero(word_line[i:end] >= word_line[i:end].max() - 0.01 * vdd)
    hold = time_ns[i + high[-1]]
    if hold < cross + after_ns:
        print(f"the transistor word line starts to fall {hold - cross:.3g} ns after rising, before "
              f"the {after_ns:.3g} ns the follower deck needs; the follower holds it high")

    grid = np.arange(0.0, LEAD_NS + after_ns + PWL_STEP_NS / 2, PWL_STEP_NS)
    source = np.minimum(grid - LEAD_NS + cross, hold)
    return (thinned(grid, np.interp(source, time_ns, word_line)),
            thinned(grid, np.interp(source, time_ns, bitline)))


def crossing(time_ns, volts, level: float) -> float:
    """First time a rising node passes a level, in ns, or nan."""
    above = np.flatnonzero(volts >= level)
    if above.size == 0 or above[0] == 0:
        return float("nan")
    i = above[0]
    return float(time_ns[i - 1] + (level - volts[i - 1]) * (time_ns[i] - time_ns[i - 1])
                 / (volts[i] - volts[i - 1]))


def mismatch_samples(corner: Corner, write_one, late_ns: float):
    """INV1's trip, the hold SNM, node A 1 ns in and at the allowed time, node A's
    slope there and the time node A reaches the trip, one value per mismatch sample."""
    _, folder = run(corner, "hold_mismatch", decks.hold_mismatch(corner.vdd, SAMPLES),
                    mismatch=True, seed=MISMATCH_SEED, minutes=25)
    force_a = read_table(folder / "force_a.dat")
    force_b = read_table(folder / "force_b.dat")
    trips, snms = [], []
    for k in range(SAMPLES):
        a_forced, b_read = force_a["v(fa)"], force_a[f"v(bs{k})"]
        b_forced, a_read = force_b["v(fb)"], force_b[f"v(as{k})"]
        trips.append(butterfly.trip(a_forced, b_read))
        snms.append(butterfly.snm(a_forced, b_read, b_forced, a_read))

    word_line, bitline = write_one
    stop_ns = LEAD_NS + max(late_ns, WINDOW_AFTER_NS) + 3 * SLOPE_NS
    _, folder = run(corner, "follower_mismatch",
                    decks.follower_mismatch(corner.vdd, SAMPLES, word_line, bitline, stop_ns),
                    mismatch=True, seed=FOLLOWER_SEED, minutes=25)
    table = read_table(folder / "follower.dat")
    time_ns = table["time"] * 1e9 - LEAD_NS
    early, late, slopes, tripped = [], [], [], []
    for k in range(SAMPLES):
        node_a = table[f"v(ap{k})"]
        early.append(np.interp(WINDOW_AFTER_NS, time_ns, node_a))
        late.append(np.interp(late_ns, time_ns, node_a))
        rise = np.interp([late_ns - SLOPE_NS, late_ns + SLOPE_NS], time_ns, node_a)
        slopes.append((rise[1] - rise[0]) / (2 * SLOPE_NS))
        # Copies are paired with hold copies by number; both are independent draws.
        tripped.append(crossing(time_ns, node_a, trips[k]))
    missed = int(np.isnan(tripped).sum())
    if missed:
        print(f"{missed} follower copies never reached their trip; the pulse's spread is left out")
    return (spread(trips), spread(snms), spread(early), spread(late), float(np.mean(slopes)),
            None if missed else spread(tripped))


def mismatch_figures(trips: Spread, early: Spread, late: Spread, slope: float,
                     tripped: Spread | None) -> dict[str, float]:
    """The write margin, its bound, the fail probability and the trip window.

    The replica R1 is a copy of the cell, so its time to trip spreads as the
    follower copies' does, and the pulse with it. Node A's slope at the
    allowed time turns that spread into volts of margin.
    """
    pulse_v = None
    if tripped is not None:
        pulse_v = Spread(0.0, abs(slope) * tripped.sigma, tripped.samples, tripped.normal_p)
    found = margin(late, trips, pulse_v)
    figures = {
        "write_fail_per_bit": max(fail_probability(found), PROBABILITY_FLOOR),
        "write_margin_sigmas": found.sigmas,
        "write_margin_sigmas_lower_bound": sigmas_bound(found),
        "write_margin_v": found.mean,
        "write_margin_sigma_v": found.sigma,
        "write_window_v": window(early, trips),
        "node_a_late_slope_v_per_ns": slope,
    }
    if tripped is not None:
        figures["replica_trip_sigma_ns"] = tripped.sigma
    return figures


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
    settle_ns = max(one.settle_ns, zero.settle_ns)
    replica_ns = replica_settle(cell, replica_caps, trip_v, edge_ns, supply)
    pulse_ns = pulse(cell, chain, replica_ns, corner.vdd)
    avail_ns = pulse_ns - (one.settle_ns - one.trip_ns)

    transistors, replica_folder, replica_rows = transistor_write(corner)
    write_one = write_one_waveforms(replica_folder, corner.vdd,
                                    max(avail_ns, WINDOW_AFTER_NS) + 4 * SLOPE_NS)

    trips, snms, early, late, slope, tripped = mismatch_samples(corner, write_one, avail_ns)
    stats = mismatch_figures(trips, early, late, slope, tripped)

    # The replica rows read the transistor run that the model is compared with,
    # so that CI simulates the replica bench once a corner.
    figures = dict(replica_rows)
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
        **stats,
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
    print(f"write_margin_sigmas_lower_bound holds at {100 * CONFIDENCE:g}% confidence from "
          f"{SAMPLES} samples of each term")
    print("write_fail_per_bit assumes the normal law beyond the samples, which reach about "
          "2.5 sigma, and takes the uncertainty of their means and sigmas as Student's t")
    print("left out of the write margin: the mismatch of INV1 and INV2 after the trip, and of "
          "R0, the detector, the guard delay and the return path in the pulse")
    if stats["write_fail_per_bit"] <= PROBABILITY_FLOOR:
        print(f"the write-fail probability is below {PROBABILITY_FLOOR:g} and is printed at that bound")
    report(f"model figures at {corner.name}, from the model fitted to block simulations", figures)
    return 0


if __name__ == "__main__":
    command(main, "model bench")
