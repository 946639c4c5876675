# ==============================================================================
# ripple_check.py    model against one transistor write under ripple
# ==============================================================================

import math
import re

from measure import snm_post
from model import decks
from model.bench import error_pct, fitted_model
from model.cell import hold_snm, trip
from model.ripple import hold_margin, write_time
from model.spice import Corner, SimulationError, command, need, report, run

AMPLITUDE = 0.15        # V, peak
FREQUENCY = 10e6        # Hz
TROUGH_AFTER_NS = 1.5   # trough this long after the timed word line rises
CYCLE = 2


def rippled(deck: str, vdd: float, phase: float) -> str:
    """The replica deck with a sine on the macro's supply; the bench supply stays clean."""
    source = (f"vdd     vdd     0 sin({vdd} {AMPLITUDE} {FREQUENCY:g} 0 0 "
              f"{math.degrees(phase):.4f})")
    text, count = re.subn(r"^vdd\s+vdd\s+0\s+\{vdd\}\s*$", source, deck, flags=re.MULTILINE)
    if count != 1:
        raise SimulationError("the replica deck has no single plain VDD source to ripple")
    return text


def held_snm(corner: Corner, name: str, level: float) -> float:
    """Hold SNM of the snm bench with its supply held at the given level."""
    deck = decks.from_file(decks.ROOT / "benches" / "snm.sp")
    text, count = re.subn(r"^vdd\s+vdd\s+0\s+\{vdd\}\s*$", f"vdd    vdd  0  {level}", deck,
                          flags=re.MULTILINE)
    if count != 1:
        raise SimulationError("the snm deck has no single plain VDD source")
    _, folder = run(corner, name, text)
    return snm_post.figures(folder)["snm_v"]


def main() -> int:
    corner = Corner.from_environment()
    cell, replica_caps, chain, edge_ns, _ = fitted_model(corner)
    trip_v = trip(cell, corner.vdd)

    # Where the timed word line rises without ripple sets the phase of the run with it.
    deck = decks.from_file(decks.ROOT / "benches" / "replica.sp")
    plain, _ = run(corner, "replica_plain", deck, minutes=25)
    clk, rise = need(plain, f"clk_rise{CYCLE}", f"cycle{CYCLE}_wl_rise_ns")
    start_ns = clk * 1e9 + rise
    trough_ns = start_ns + TROUGH_AFTER_NS
    phase = -math.pi / 2 - 2 * math.pi * FREQUENCY * trough_ns * 1e-9

    found, _ = run(corner, "replica_ripple", rippled(deck, corner.vdd, phase), minutes=25)
    rise, settled, fall = need(found, f"cycle{CYCLE}_wl_rise_ns", f"cycle{CYCLE}_data_settle_ns",
                               f"cycle{CYCLE}_wl_fall_ns")
    settle_tr, pulse_tr = settled - rise, fall - rise
    start_ns = clk * 1e9 + rise

    # The model's time axis starts at the word line's crossing, so the phase
    # moves with it. The replica bench takes its 10% bands from the supply at
    # 0 ns, so the model does too.
    model_phase = phase + 2 * math.pi * FREQUENCY * start_ns * 1e-9
    bench_rail = corner.vdd + AMPLITUDE * math.sin(phase)
    settle_ns, pulse_ns = write_time(cell, replica_caps, chain, trip_v, edge_ns, corner.vdd,
                                     AMPLITUDE, FREQUENCY, model_phase, reference=bench_rail)

    # Hold: the model's own butterfly gives the supply sensitivity, applied to
    # the transistor butterfly at the mean supply.
    snm_plain = held_snm(corner, "snm_plain", corner.vdd)
    snm_trough = held_snm(corner, "snm_trough", corner.vdd - AMPLITUDE)
    model_trough = snm_plain * hold_margin(lambda v: hold_snm(cell, v), corner.vdd, AMPLITUDE) \
        / hold_snm(cell, corner.vdd)

    figures = {
        "ripple_amplitude_v": AMPLITUDE,
        "ripple_frequency_mhz": FREQUENCY / 1e6,
        "bench_rail_v": bench_rail,
        "model_settle_ns": settle_ns,
        "transistor_settle_ns": settle_tr,
        "settle_error_pct": error_pct(settle_ns, settle_tr),
        "model_pulse_ns": pulse_ns,
        "transistor_pulse_ns": pulse_tr,
        "pulse_error_pct": error_pct(pulse_ns, pulse_tr),
        "transistor_hold_snm_v": snm_plain,
        "transistor_hold_snm_trough_v": snm_trough,
        "model_hold_snm_trough_v": model_trough,
        "hold_error_pct": error_pct(model_trough, snm_trough),
    }
    report(f"ripple figures at {corner.name}: model against the replica bench with the same ripple",
           figures)
    return 0


if __name__ == "__main__":
    command(main, "ripple check")
