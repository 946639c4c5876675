# ==============================================================================
# decks.py    typed-out block decks of the model bench
# ==============================================================================
# The decks name the cell's devices with the sizes read from the bitcell
# subcircuit of the netlist being simulated, so a changed cell changes them.

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NMOS = ["xm1", "xmn1", "xmn2"]
PMOS = ["xm2", "xmp1", "xmp2"]
GATE_STEP = 0.05
DRAIN_STEP = 0.1
CONTROL = "set wr_singlescale\nset wr_vecnames\noption numdgt=7"
HOLD_STEP = 0.02            # V, moves the trip's mean by 0.3 mV against 5 mV steps
FOLLOWER_STEP_NS = 0.02

# The data Q load of the replica bench's column: kit MIM and wire estimate
Q_LOAD = "xtrim{tag} {node} 0 cap_cmim w=3.6u l=3.6u\ncq{tag} {node} 0 15f"
READ_LINE_LOAD = "crl{tag} {node} 0 20f"


def devices(sizes: dict[str, str], vdd: float) -> str:
    """Drain current of each cell device over gate and drain voltage, and M1 as a follower."""
    lines = [f"vdd vdd 0 {vdd}", "vg g 0 0", "vd d 0 0",
             "bgp gp 0 v=v(vdd)-v(g)", "bdp dp 0 v=v(vdd)-v(d)"]
    columns = []
    for name in NMOS:
        lines += [f"vm_{name} d d_{name} 0", f"x_{name} d_{name} g 0 0 {sizes[name]}"]
        columns.append(f"i(vm_{name})")
    for name in PMOS:
        lines += [f"vm_{name} dp_{name} dp 0", f"x_{name} dp_{name} gp vdd vdd {sizes[name]}"]
        columns.append(f"i(vm_{name})")
    lines += ["vsf sf 0 0", f"x_follower vdd vdd sf_m 0 {sizes['xm1']}", "vm_follower sf_m sf 0"]
    lines += [".control", CONTROL,
              f"dc vg 0 {vdd} {GATE_STEP} vd 0 {vdd} {DRAIN_STEP}",
              "wrdata devices.dat v(g) v(d) " + " ".join(columns),
              f"dc vsf 0 {vdd} 0.01",
              "wrdata follower.dat v(sf) i(vm_follower)",
              ".endc", ".end"]
    return "\n".join(lines)


def nodes(vdd: float, frequency: float = 1e9) -> str:
    """Small-signal capacitance of nodes A, B and Q of a cell in a write, at both rails.

    The cell's word line and bitline are high and the read tap is off. Each
    copy has one node held by a source carrying the AC test voltage, so
    C = Im(I) / (2 pi f). At 1 MHz the capacitive current of a node held
    against an inverter is a thousandth of its conductive current and lost in
    the solver's tolerance, so the test runs at 1 GHz, where the kit's
    quasi-static devices still show their charge alone.
    """
    lines = [f"vdd vdd 0 {vdd}"]
    measures = []
    for node in ("a", "b", "q"):
        for level, value in (("low", 0.0), ("high", vdd)):
            tag = f"{node}{level}"
            ports = {"a": f"a_{tag}", "b": f"b_{tag}", "q": f"q_{tag}"}
            ports[node] = f"f_{tag}"
            lines += [f"vf_{tag} f_{tag} 0 dc {value} ac 1",
                      f"x_{tag} vdd vdd 0 vdd rl_{tag} {ports['q']} {ports['a']} {ports['b']} vdd 0 bitcell",
                      Q_LOAD.format(tag=tag, node=ports["q"]),
                      READ_LINE_LOAD.format(tag=tag, node=f"rl_{tag}")]
            measures += [f"let c_{tag} = abs(imag(i(vf_{tag})))/(2*pi*{frequency})",
                         f'echo "cap_{tag}_f = $&c_{tag}"']
    lines += [".control", f"ac lin 1 {frequency} {frequency}", *measures, ".endc", ".end"]
    return "\n".join(lines)


def replica_nodes(vdd: float, frequency: float = 1e9) -> str:
    """Small-signal capacitance of the replica cells' Q and B nodes, with the detector.

    The replica word line is high, R1's bitline high and R0's low. Every node is
    held at its level before or after the write, and one at a time carries the
    AC test voltage.
    """
    before = {"r1q": 0.0, "r1b": vdd, "r0q": vdd, "r0b": 0.0}
    after = {"r1q": vdd, "r1b": 0.0, "r0q": 0.0, "r0b": vdd}
    lines = [f"vdd vdd 0 {vdd}"]
    measures = []
    for state, levels in (("before", before), ("after", after)):
        for probe in levels:
            tag = f"{probe}{state}"
            nodes = {node: f"{node}_{tag}" for node in levels}
            for node, level in levels.items():
                ac = " ac 1" if node == probe else ""
                lines.append(f"v{node}_{tag} {nodes[node]} 0 dc {level}{ac}")
            ports = " ".join(nodes[node] for node in ("r1q", "r1b", "r0q", "r0b"))
            lines += [f"xrep_{tag} 0 vdd 0 0 {ports} rwwl_{tag} vdd 0 replica_column",
                      f"xcomp_{tag} vdd {ports} done_{tag} vdd 0 completion"]
            measures += [f"let c_{tag} = abs(imag(i(v{probe}_{tag})))/(2*pi*{frequency})",
                         f'echo "cap_{tag}_f = $&c_{tag}"']
    lines += [".control", f"ac lin 1 {frequency} {frequency}", *measures, ".endc", ".end"]
    return "\n".join(lines)


def hold_mismatch(vdd: float, samples: int, step: float = HOLD_STEP) -> str:
    """Hold butterflies of cells with the bitline low, each copy its own mismatch draw.

    The copies share the forcing sources through resistors switched between
    1 mohm and 1e18 ohm, as in the snm bench. On the return curve node A is
    held low only by M2 and leakage, and where the sweep leaves it depends on
    the step: at -40 C the SNM comes out 30 to 35 mV lower with 20 mV steps
    than with 5 mV steps, with abstol at 1e-12 or 1e-15 alike.
    """
    lines = [f"vdd vdd 0 {vdd}", "vbl bl 0 0", "vfa fa 0 0", "vfb fb 0 0", ".option gmin=1e-15"]
    for k in range(samples):
        lines += [f"xs{k} bl 0 0 vdd 0 qs{k} as{k} bs{k} vdd 0 bitcell",
                  f"rfa{k} fa as{k} 1e18", f"rfb{k} fb bs{k} 1e18"]

    def alter(name, value):
        return [f"alter {name}{k} = {value}" for k in range(samples)]

    read_b = " ".join(f"v(bs{k})" for k in range(samples))
    read_a = " ".join(f"v(as{k})" for k in range(samples))
    control = [".control", CONTROL, "op",
               *alter("rfa", "1e-3"), f"dc vfa 0 {vdd} {step}", f"wrdata force_a.dat v(fa) {read_b}",
               *alter("rfa", "1e18"), *alter("rfb", "1e-3"), f"dc vfb 0 {vdd} {step}",
               f"wrdata force_b.dat v(fb) {read_a}",
               ".endc", ".end"]
    return "\n".join(lines + control)


def pwl(times_ns, volts) -> str:
    """A PWL source's points, four to a line."""
    points = [f"{t:.5f}n {v:.5f}" for t, v in zip(times_ns, volts)]
    rows = [" ".join(points[k:k + 4]) for k in range(0, len(points), 4)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def follower_mismatch(vdd: float, samples: int, word_line: tuple, bitline: tuple,
                      stop_ns: float, step_ns: float = FOLLOWER_STEP_NS) -> str:
    """Node A of copies written 1 by a word line and a bitline taken from a transistor write.

    Every copy is its own mismatch draw, starts holding 0 and carries the
    data Q load. All copies share the two waveforms, each given as (times in
    ns, volts), so a copy's own M1 does not sag its bitline. The hold copies
    are kept out of this transient, because their released nodes, held by
    femtoamperes at -40 C, stopped it with too small a time step.
    """
    lines = [f"vdd vdd 0 {vdd}", f"vwl wl 0 {pwl(*word_line)}", f"vbl bl 0 {pwl(*bitline)}"]
    for k in range(samples):
        lines += [f"xp{k} bl wl 0 vdd 0 qp{k} ap{k} bp{k} vdd 0 bitcell",
                  Q_LOAD.format(tag=f"p{k}", node=f"qp{k}"),
                  f".ic v(ap{k})=0 v(bp{k})={vdd} v(qp{k})=0"]
    reads = " ".join(f"v(ap{k})" for k in range(samples))
    control = [".control", CONTROL, f"tran {step_ns}n {stop_ns:.3f}n",
               f"wrdata follower.dat v(wl) {reads}", ".endc", ".end"]
    return "\n".join(lines + control)


def from_file(path: Path) -> str:
    """A bench deck of the project with its bench-side include made absolute."""
    text = Path(path).read_text()
    return text.replace(".include input_buffer.sp", f".include {ROOT / 'benches' / 'input_buffer.sp'}")
