#!/usr/bin/env python3
# ==============================================================================
# make_netlists.py    types out the array and macro top netlists
# ==============================================================================
"""Write circuit/array.sp and circuit/sessiletrimram.sp.

Both netlists are regular, so they are typed out here rather than by hand.
Run `python3 circuit/make_netlists.py` after changing a port list or a load.
"""

from pathlib import Path

WORDS = 16
BITS = 16
Q_WORDS = 15            # word 15 is the test word, read only through DOUT

# Estimated wire loads until the blocks are drawn
WORD_LINE_FF = 30
BITLINE_FF = 20
READ_LINE_FF = 20
Q_WIRE_FF = 15
BLEN_WIRE_FF = 20       # across the 18 write drivers
RDEN_WIRE_FF = 20       # across the 16 read latches

HERE = Path(__file__).resolve().parent


def rule(title: str) -> list[str]:
    bar = "* " + "-" * 78
    return [bar, f"* {title}", bar]


def banner(name: str, text: str) -> list[str]:
    bar = "* " + "=" * 78
    return [bar, f"* {name:<18}{text}", bar,
            "* Typed out by make_netlists.py; edit the script, not this file.", ""]


def wrap(prefix: str, names: list[str], width: int = 8) -> list[str]:
    lines = [prefix]
    for start in range(0, len(names), width):
        lines.append("+ " + " ".join(names[start:start + width]))
    return lines


def q_pin(word: int, bit: int) -> str:
    return f"q{word}_{bit}"


def q_pins() -> list[str]:
    return [q_pin(word, bit) for word in range(Q_WORDS) for bit in range(BITS)]


def indexed(stem: str, count: int) -> list[str]:
    return [f"{stem}{index}" for index in range(count)]


# Supplies lead every long port list: ngspice 45 renames a node that shares its name
# with a .param (the bench's vdd) when it stands at the 100th node or later of a call.
def array_ports() -> list[str]:
    return (["vdd", "vss"] + indexed("bl", BITS) + indexed("wwl", WORDS) + indexed("rwl", WORDS)
            + indexed("rwlb", WORDS) + indexed("rl", BITS) + q_pins())


def array_netlist() -> str:
    lines = banner("array.sp", "16 x 16 loop-cut cells")
    lines += wrap(".subckt array", array_ports())
    for word in range(WORDS):
        lines += [""] + rule(f"Word {word}")
        for bit in range(BITS):
            q = q_pin(word, bit)
            lines.append(f"xr{word}c{bit} bl{bit} wwl{word} rwl{word} rwlb{word} rl{bit} "
                         f"{q} a{word}_{bit} b{word}_{bit} vdd vss bitcell")
    lines += ["", ".ends array", ""]
    return "\n".join(lines)


def top_ports() -> list[str]:
    return (["vdd", "vss", "clk", "en", "we"] + indexed("a", 4) + indexed("d", BITS)
            + indexed("dly", 3) + indexed("dout", BITS) + q_pins())


def top_netlist() -> str:
    lines = banner("sessiletrimram.sp", "16-word by 16-bit trim register macro")
    lines += wrap(".subckt sessiletrimram", top_ports())

    lines += [""] + rule("Control")
    lines += wrap("xcontrol clk en we a0 a1 a2 a3",
                  indexed("d", BITS) + ["wl_end", "rwwl", "rbl1"] + indexed("aq", 4)
                  + indexed("dq", BITS) + ["wlen", "wlenb", "blen", "rden", "rdenb", "clear", "run",
                                           "vdd", "vss", "control"])

    lines += [""] + rule("Row decoder")
    lines += wrap("xdecoder aq0 aq1 aq2 aq3 wlenb rdenb",
                  indexed("wwl", WORDS) + indexed("rwl", WORDS) + indexed("rwlb", WORDS)
                  + ["vdd", "vss", "row_decoder"])

    lines += [""] + rule("Array")
    lines += wrap("xarray", array_ports() + ["array"])

    lines += [""] + rule("Write drivers")
    for bit in range(BITS):
        lines.append(f"xwrite{bit} dq{bit} blen bl{bit} vdd vss write_driver")
    lines.append("xwrite_r1 vdd blen rbl1 vdd vss write_driver")
    lines.append("xwrite_r0 vss blen rbl0 vdd vss write_driver")

    lines += [""] + rule("Replica column, detector and guard delay")
    lines.append("xreplica wlenb rbl1 rbl0 clear r1q r1b r0q r0b rwwl vdd vss replica_column")
    lines.append("xcompletion wlen r1q r1b r0q r0b done vdd vss completion")
    lines.append("xguard done wlen run dly0 dly1 dly2 wl_end vdd vss guard_delay")

    lines += [""] + rule("Read path")
    for bit in range(BITS):
        lines.append(f"xlatch{bit} rl{bit} rden dout{bit} vdd vss read_latch")

    lines += [""] + rule("Estimated wire loads")
    for word in range(WORDS):
        lines.append(f"cwire_wwl{word:<3} wwl{word:<3} vss {WORD_LINE_FF}f")
        lines.append(f"cwire_rwl{word:<3} rwl{word:<3} vss {WORD_LINE_FF}f")
        lines.append(f"cwire_rwlb{word:<2} rwlb{word:<2} vss {WORD_LINE_FF}f")
    for bit in range(BITS):
        lines.append(f"cwire_bl{bit:<4} bl{bit:<4} vss {BITLINE_FF}f")
        lines.append(f"cwire_rl{bit:<4} rl{bit:<4} vss {READ_LINE_FF}f")
    for pin in q_pins():
        lines.append(f"cwire_{pin:<6} {pin:<6} vss {Q_WIRE_FF}f")
    lines.append(f"cwire_blen   blen   vss {BLEN_WIRE_FF}f")
    lines.append(f"cwire_rden   rden   vss {RDEN_WIRE_FF}f")

    lines += ["", ".ends sessiletrimram", ""]
    return "\n".join(lines)


def main() -> None:
    (HERE / "array.sp").write_text(array_netlist())
    (HERE / "sessiletrimram.sp").write_text(top_netlist())


if __name__ == "__main__":
    main()
