# sessiletrimram

sessiletrimram is a 16-word by 16-bit trim register macro for a power-management
chip, on IHP SG13G2 with sg13_hv MOS only. It runs from the always-on rail at
2.7 to 3.6 V and -40 to 125 C, takes one access per rising clock edge at up to
50 MHz, and drives the 240 static Q outputs of words 0 to 14 into trim inputs
of 20 fF each. Word 15 is a test word, read only through DOUT.

Every bit is a single-bitline loop-cut cell. The write word line turns on the
NMOS access device M1 and turns off the PMOS cut-off device M2 in the feedback
path, so the cell becomes two cascaded inverters that follow the bitline.
INV1 is skewed to trip below the weak high that M1 passes. A tristate inverter
tap on node B drives the column read line, so a read never touches the storage
loop. Each write pulse is timed by a replica column and ended by a completion
detector and a programmable guard delay.

The replica column, the completion detector and the guard delay are drawn in
Magic from the kit's device generators, and every whole-macro bench simulates
their extracted netlists (capacitance only). The other blocks are schematics
with estimated wire loads.

## 1 Block diagram

The macro contains the blocks below, one SPICE subcircuit each in `circuit/`.

```
 CLK EN WE A[3:0] D[15:0]                  DLY[2:0]
   |   |  |    |      |                        |
 +-v---v--v----v------v--+  wlen      +--------v-------+
 | control               |----------->| guard_delay    |
 | latches, WLEN, BLEN,  |<-----------| rppd bias,     |<---------+
 | RDEN, clear           |  wl_end    | starved chain  |   done   |
 +--+-------+-------+----+            +----------------+   +------+------+
    |aq     |dq     | blen, wlenb, clear                   | completion  |
 +--v-----+ |  +----v-----------+  rwwl  +----------------+|  detector   |
 | row    | |  | write drivers  |        | replica_column |+------^------+
 | decoder| +->| 16 + 2 replica |------->| R1, R0 cells,  |-------+
 +--+-----+    +-------+--------+ rbl1/0 | dummy loads    |  r1q r1b r0q r0b
    | wwl, rwl, rwlb   | bl[15:0]        +----------------+
 +--v------------------v--+
 | array: 16 x 16 bitcell |====> Q0[15:0] ... Q14[15:0]
 +-----------+------------+
             | rl[15:0]
       +-----v------+
       | read_latch |====> DOUT[15:0]
       +------------+
```

| Block | File | Contents |
|---|---|---|
| unit cell | `bitcell.sp` | M1 (two fingers, bitline on the shared drain), M2, skewed INV1, INV2, tristate read tap |
| array | `array.sp` | 16 x 16 cells, typed out by `make_netlists.py` |
| row decoder | `row_decoder.sp` | a 2-to-4 predecoder for A[1:0], one for A[3:2] with WLEN and RDEN joined by an enable NOR per line, per row a NAND2 into the WWL driver and one into the RWL/RWLB driver |
| write driver | `write_driver.sp` | bitline = data AND BLEN, VSS otherwise |
| replica column | `replica_column.sp` | half-scale copy of the enable NOR, a row's NAND2 and driver, 7 dummy gate loads, replica cells R1 and R0 with data-like Q loads, NMOS clears; drawn in `layout/replica_column.tcl` |
| completion detector | `completion.sp` | fires when both replicas have flipped in Q and B, armed only by replicas seen cleared after WLEN rose; drawn in `layout/completion.tcl` |
| guard delay | `guard_delay.sp` | rppd-biased chain starved on its timing edge, DLY selects 1, 2 and 4 MIM units, bias on only while BLEN is; drawn in `layout/guard_delay.tcl` |
| read path | `read_latch.sp` | bus keeper, latch transparent during the read window, DOUT buffer |
| control | `control.sp` | 22 C2MOS input latches transparent while CLK and BLEN are low, BLEN from CLK until the write has ended and the replica word line is sensed low, WLEN once the replica bitline is sensed high, clock-low backstop, RDEN, replica clear |
| macro | `sessiletrimram.sp` | top level and estimated wire loads (word lines, bitlines, read lines, Q, BLEN, RDEN), typed out by `make_netlists.py`; the latch clocks and predecode lines carry theirs in `control.sp` and `row_decoder.sp` |

A write starts at CLK rising: BLEN drives the bitlines, WLEN follows once the
replica bitline is sensed at half VDD, and the addressed word line and the
replica word line rise. When both replica cells have flipped, the completion
detector starts the guard delay, whose end (wl_end) takes WLEN and the word
lines low. The drivers release the bitlines once the replica word line is
sensed below M1's threshold. CLK falling ends WLEN at the latest. While CLK is
low, the replica cells are cleared.

## 2 Pins and timing

The pins swing between VSS and VDD.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | always-on rail and ground |
| CLK | input | an access starts at the rising edge |
| EN | input | access enable, sampled at the rising edge |
| WE | input | 1 writes, 0 reads |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| DLY[2:0] | input | static guard-delay code, changed only while CLK is low and followed by one cycle with EN low (a change during a write can end it early); code 0 is used at every corner |
| DOUT[15:0] | output | read data, valid before CLK falls and held until the next read |
| Q0[15:0] ... Q14[15:0] | output | stored words 0 to 14, static |

The clock must meet the times below. The benches run CLK at 50 MHz with a
10 ns high phase and change every input at CLK falling.

| Parameter | Value | Set by |
|---|---|---|
| CLK period | 20 ns or more | the specification's 50 MHz |
| CLK high | 10 ns or more | the word line falls at least 0.5 ns before CLK falls at every locked corner (`wl_to_clk_fall_ns`, least 0.59 ns, at fs_hot); read access is 3.8 ns at most (fs_hot). At the crossing of ss devices, 2.7 V and 125 C the word line falls 0.46 ns after CLK falls with a 10 ns high phase (listed in `signoff/pending`, `doc/crossings.rst`) |
| CLK low | 5 ns or more | the replica clear and the bitline release; the macro bench's first write follows a single 5 ns low phase from power-up with both replicas stale |
| EN, WE, A, D setup to CLK rising | 1 ns | the setup_hold bench (`make setup-hold`, outside CI: control, decoder, drivers and loads on the schematic with the replica column, detector and guard delay extracted, read and write cycles at the five locked corners) needed 0.043 ns at most (write cycles at fs_hot, read cycles at sf_cold) |
| EN, WE, A, D hold after CLK rising | 1 ns | the same bench needed 0.70 ns at most (read cycles at fs_hot) |

After power-up every cell holds 0 and draws about 6.4 uA at tt until it is
first written, so every word must be written once before the supply current
falls to its retention value (`doc/failures/power_up_node_a.rst`).

## 3 Results

The datasheet, `doc/datasheet.rst`, gives the figures of the macro in full,
with its plots. The table gives each row of the specification and each row
of the project's own with its worst figure over the corners it names. All
figures come from the whole sign-off run of `.ci/run` on a clean clone of
commit b78cf9c (`signoff run` of each configuration in `signoff/`),
simulated from the schematic of the control, decoder, drivers, read latches
and array, with the replica column, the completion detector and the guard
delay extracted from their drawn layouts (capacitance only). The model rows
come from the model bench of the same run, whose figures come from the model
fitted to block simulations at each corner. The replica rows read the
transistor run of the replica bench's deck that the model bench makes at
each corner. The guard-delay row runs in `signoff/guard_delay.toml`, on the
same extracted layout.

| Row | Limit | Worst | Where | Range over the corners |
|---|---|---|---|---|
| `function_tt`, `function`: checkerboard and inverse written and read back, 50 MHz | at least 992 bits | 992 | every corner | 992 |
| `write_slack`: farthest cell settled to the word line falling | at least 0.3 ns | 2.22 ns | tt | 2.22 to 3.62 ns |
| `write_energy`: supply energy per write cycle, 3.3 V, 27 C | at most 20 pJ | **26.13 pJ, missed** | tt | |
| `hold_snm`: hold SNM at 2.7 V, -40 and 125 C | at least 0.7 V | 0.980 V | fs_hot, -40 C | 0.980 to 1.037 V |
| `snm_mc_mean` (stretch): mean of 50 mismatch samples | at least 0.5 V | 1.008 V | ff_hot | 1.008 to 1.048 V |
| `snm_mc_sigma` (stretch): sigma of 50 mismatch samples | at most 0.05 V | 0.0113 V | ss_cold | 0.0068 to 0.0113 V |
| `disturb`: bits of words 0 to 14 held through 16 toggling writes to word 15 and 16 readbacks | at least 240 | 240 | every corner | 240 |
| `retention_current`: clock stopped low after writes, 3.6 V, 125 C | at most 500 nA | 132 nA | ff_hot | |
| `model_write_time`: model write time against the transistors, from the model | at most 15% | 11.6% | ff_hot | 8.0 to 11.6% |
| `write_fail_probability` (stretch): write fails per bit, from the model | at most 1e-6 | 3.1e-87 | sf_cold | margin 42 to 86 sigma, 95% lower bound 38 to 76 sigma |
| `single_row_access` (own): word lines raised outside their cycle or missing | at most 0 | 0 | every corner | 0 |
| `bitline_release` (own): bitline falls after its word line is below M1's threshold | at least 0 ns | 2.07 ns | sf_cold | 2.07 to 3.14 ns |
| `unique_codes` (own): a different code in every word, retention bench | at least 496 bits | 496 | ff_hot | |
| `q_after_read` (own): Q compared after each read pass | at least 480 bits | 480 | every corner | 480 |
| `first_write_function`, `first_write_replica_preset` (own): the macro bench's first write, after one 5 ns low phase with stale replicas | 32 bits, 1 | 32, 1 | every corner | |
| `first_write_slack` (own): that write's slack | at least 0.3 ns | 2.30 ns | tt | 2.30 to 3.76 ns |
| `node_a_margin` (own): INV1's trip less the highest stored-0 node A in the disturb part | at least 0.5 V | 1.18 V | fs_hot | 1.18 to 1.61 V |
| `replica_bitline_reset` (own): M1's threshold less the replica bitline at each CLK rising after a write | at least 0 V | 0.46 V | ff_hot | 0.46 to 0.70 V |
| `idle_high_after_write` (own): clock stopped high after a write | at most 500 nA | 133 nA | ff_hot | |
| `idle_low_after_read` (own): clock stopped low after a read | at most 500 nA | 116 nA | ff_hot | |
| `idle_high_after_read` (own): clock stopped high after a read | at most 500 nA | 118 nA | ff_hot | |
| `bitlines_released_clock_high` (own): highest bitline 200 to 300 ns into a clock held high after a write | at most 0.27 V | 4 uV | ff_hot | |
| `replica_after_data` (own): done after the farthest cell settled | at least 0 ns | 0.88 ns | tt | 0.88 to 1.50 ns |
| `stale_replica_backstop` (own): stale replicas leave the write to CLK falling | at least 0 ns | 0.79 ns | tt | 0.79 to 1.26 ns |
| `replica_start_state` (own): replica bench nodes off their stimulus levels at its first point | 0 | 0 | every corner | 0 |
| `word_line_before_clk_fall` (own) | at least 0.5 ns | 0.59 ns | fs_hot | 0.59 to 4.17 ns |
| `powerup_word_lines` (own): M1's threshold less the highest word line in the ramp | at least 0 V | 0.34 V | ff_hot | 0.34 to 0.53 V |
| `guard_code0` (own): code-0 guard delay | 0.2 to 2.0 ns | 0.57 to 1.26 ns | ff_hot, fs_hot | |
| `write_window` (own): node A 1 ns into a write less INV1's trip less 4.75 sigma, from the model | at least 0 V | 0.43 V | sf_cold | 0.43 to 1.04 V |
| `model_write_time_sf_cold` (own): `model_write_time` at sf_cold alone, the planted model fault's row | at most 15% | 9.5% | sf_cold | |

The macro bench also prints the read access from CLK rising to DOUT: 2.34 ns
at tt and 3.78 ns at fs_hot, the slowest corner. Its second read pass reads
word 15 first, while it still holds its inverse checkerboard, and then each
of words 0 to 14 after a write to word 15 that toggles every bit; one more
such write ends the run. Every word is thus read back with both
checkerboards, and the disturb row and the node-A margin come from the same
run as the function rows. The planted faults are run by sign-off, each on a short bench:

| Fault | Slip | Caught by |
|---|---|---|
| `detector_stuck_low` | the done pull-up stack's drain misnamed in the completion detector's schematic and layout, so done never rises | `completion_done_delay` in `signoff/completion.toml`, which prints no delay |
| `blen_without_end` | the bitline enable set without its end-of-write term | `bitlines_released_clock_high`: the bitlines written 1 stay at 3.6 V |
| `access_device_long` | M1 of the data cells drawn 6.0 um long | `model_write_time_sf_cold`, the model's write-time row at sf_cold alone, since the drawn replica cells no longer track the data cells (73.7% against 15% in the run of b78cf9c) |
| `bias_string_via_missing` | a Via1 left out of the drawn guard delay | LVS in `signoff/guard_delay.toml` |

The drawn blocks' own configurations (`signoff/completion.toml`,
`signoff/guard_delay.toml`, `signoff/replica_column.toml`) check DRC, LVS
and their rows on each block alone at the five corners.

The rows missed or not built are listed, with their reasons, in
`signoff/pending`, which `make check` prints: the write energy
(`doc/energy.rst`), a power-up clear of the array, the word line's fall
against CLK falling at the crossing of ss devices with 125 C
(`doc/crossings.rst`), the calibration logic of the later core interface,
the layout review's findings that go with the redraw of the write path, and
the CPU time of the CI run. The runs at the range crossings are recorded in
`doc/crossings.rst`.

### Model

`model/` is a Python model of the write (`doc/model.rst`). Three node
equations of the cell with fitted alpha-power devices give the time from the
word line rising to the farthest cell settled, and the replica cells, the
detector, the guard delay and the return through the control and decoder give
the word line's fall. Its parameters are fitted at each corner to block
simulations that the `model` bench runs through the sign-off netlists, and
it is compared there with a transistor run of the replica bench's deck, whose
figures the replica rows read too. A fixed-seed mismatch run of 100 cells
gives the spread of INV1's trip and of node A, and from them the write margin
in sigma with its 95% lower bound, the write-fail probability and the trip
window. Beyond the samples (about 2.5 sigma) the normal law is assumed. `make
model-records` records the model over supply and temperature and against one
transistor write with ripple on VDD.

### SystemVerilog view

`sv/sessiletrimram.sv` is a synthesisable behavioural view of the macro with
the pins of section 2. The Q outputs are grouped per word as Q0[15:0] to
Q14[15:0], and bit Qw[b] is the transistor pin qw_b. A write or a read takes
place at CLK rising while EN is high, as selected by WE. DOUT holds the last
word read, and DLY is accepted and ignored. The array has no reset, so a word
that was never written reads as X in simulation. `make sv`, part of `make
check`, replays every sequence of the whole-macro benches
(`measure/schedule.py`) on the view in Icarus Verilog, comparing DOUT and
the Q of words 0 to 14 after every cycle (30352 bits, no mismatch), and
requires never-written words to read as X. It also runs Yosys `synth` with
`check -assert` on the view. Two planted bugs in `tests/cases/sv/` must fail
the bench (`tests/test_sv.py`). No logic of the macro goes through the kit's
OpenROAD flow, because the kit ships no 3.3 V standard cells: its cell
library is 1.2 V thin oxide, and all logic of this macro is custom sg13_hv
transistor logic.

## 4 Ratings

The kit rates the thick-oxide sg13_hv devices at 3.3 V at 27 C. The
specification's 3.6 V rail exceeds that rating by 0.3 V. The macro is simulated
up to 3.6 V at 125 C, and no reliability figure beyond the kit's own is claimed
for that range. Node A of each cell is coupled beyond the rails when its word
line switches: above VDD in a write that leaves a 1, and below VSS after a
write of 0. INV1's gate therefore sees more than VDD, and no reliability
figure is claimed for that either.

## 5 Use

The project needs these tools, which the build machine provides:

- `signoff`, the sign-off command. It runs every bench at the locked corners and
  holds each figure to the specification. Only a run whose last line reads
  SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
  listed in `signoff/pending`.
- ngspice 45 with the kit's OSDI models, Magic 8.3 with the kit's technology
  files, and the IHP SG13G2 kit under `PDK_ROOT`.
- Python 3.11 with numpy, scipy, pytest, matplotlib and klayout, which `make`
  installs.
- Icarus Verilog and Yosys, which `.ci/run` installs with apt where they are
  missing.

| Command | Does |
|---|---|
| `make run` | simulates the macro bench at tt and prints its figures |
| `make check` | the test command: regenerates and compares the typed-out netlists and decks, runs the Python tests, draws the three blocks, measures the kit's LU.b, LU.c1, LU.d1 and wide-metal rules on them (`layout/own_rules.py`), runs the SystemVerilog view's bench and synthesis check, and runs the whole sign-off of every configuration in `signoff/` |
| `make bench BENCH=snm CORNER=fs_hot` | one bench at one corner |
| `make netlists` | types out `array.sp`, `sessiletrimram.sp`, the whole-macro benches and the energy-split deck |
| `make layout`, `make plots` | draws the three blocks into `build/layout/`, and their pictures into `doc/` |
| `make energy` | the write energy of each block at tt (`doc/energy.rst`) |
| `make crossings` | each block's shortest bench at six crossings of the ranges (`doc/crossings.rst`) |
| `make sv` | the SystemVerilog view against every bench sequence, and its synthesis check |
| `make model-records` | the model over supply and temperature, and with ripple (`doc/model.rst`) |
| `make setup-hold` | the input latches' setup and hold on read and write cycles at the five locked corners (`doc/datasheet.rst`) |
| `make datasheet-plots` | the butterfly, energy-split and drawn-core plots of the datasheet |

Run times, from `.ci/run` on a clean clone of commit edf56f8 with an empty
HOME, confined to two of this machine's eight cores (`taskset -c 0,1`), as
on the 2-core machines that CI must fit: green, 110 minutes wall and 217.6
CPU-minutes (user and system time of the whole run). Sign-off then ran two
jobs at a time, so each simulation below had a core of its own, and its
share is the summed wall time of its runs, read from their files' times;
those times also hold what the sign-off command and the scripts that read the
runs did on the same cores, so the shares are upper bounds and the last part
is what remains of the measured total. The commits after it change the SNM
bench's sweep step from 5 mV to 2 mV, which costs about 2 CPU-minutes more
(65 and 68 CPU-seconds for the 52 runs of that bench at tt and ss_cold,
against about 42 a corner in the run), the order of the macro bench's reads
in its disturb part, with the same 80 cycles, and documents.

| Part of the run | Runs | CPU-minutes |
|---|---|---|
| `macro`, five corners (31.2 to 37.6 each) | 5 | 178.3 |
| `retention`, ff_hot | 1 | 16.1 |
| `model`, five corners (block decks and the replica bench's deck) | 5 | 9.9 |
| `snm`, two temperatures and 50 mismatch samples at five corners, 5 mV steps | 260 | 3.5 |
| `held_high`, ff_hot | 1 | 0.8 |
| fault `access_device_long` (model, sf_cold) | 1 | 1.9 |
| fault `blen_without_end` (held_high, ff_hot) | 1 | 0.9 |
| `signoff/completion.toml`, with fault `detector_stuck_low` | 11 | 2.4 |
| `signoff/guard_delay.toml`, with fault `bias_string_via_missing` | 6 | 2.4 |
| `signoff/replica_column.toml` | 5 | 1.1 |
| the rest: layout, rule check, pytest, SystemVerilog, DRC, LVS, extraction | | 0.3 |
| whole `bash .ci/run` | | 217.6 |

The clean-clone run of b78cf9c, which gave the figures of section 3, ran on
all eight cores (sign-off's default) and took 54 minutes and 288.2
CPU-minutes, against 217.6 on two cores: with up to eight runs at once the
same work cost a third more CPU time (the macro run at tt took 49.4 minutes
against 37.6 alone). Its changes after edf56f8, the macro bench's read order
and the SNM step, keep the count of cycles and runs. A last clean-clone run
of 3096687, whose changes after b78cf9c are documents and a test's docstring, on all
eight cores under `/usr/bin/time -v`, was green in 52 minutes and 278.0
CPU-minutes, with every figure of section 3 the same.

The macro bench writes and reads 80 cycles at each of the five corners that
its locked rows name, which is the fewest those rows allow, at 23 to 28
CPU-seconds a cycle in this run. The project's aim of 180 CPU-minutes for the
whole run is missed, by the macro bench alone, so `signoff/pending` lists it
as `ci_cpu_time`; `doc/failures/ci_cpu_time.rst` records the three attempts
and why the CPU time of the same run varies by more than the aim's margin.

## 6 Files

| Folder | Contents |
|---|---|
| `circuit/` | one subcircuit a file, and the script that types out the array and the top |
| `layout/` | the Magic scripts of the three drawn blocks, their shared procedures, the EXTBlock pass, the plot script and the project's own rule check |
| `benches/` | ngspice decks, and the scripts that type out the whole-macro decks and the energy-split deck |
| `measure/` | the Python measurements of the SNM and whole-macro benches, and the bench sequences |
| `model/` | the write-time, mismatch and ripple model, its bench, its block decks and its records configuration |
| `sv/` | the SystemVerilog view, its self-checking bench and the script that types out the bench's vectors |
| `tests/` | pytest tests of the measurements and the rule check, with their inputs and the planted faults in `tests/cases/` |
| `signoff/` | the sign-off configurations (the macro and one for each drawn block), the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs |
| `doc/` | the datasheet and its plot scripts, the model record, the design review table, the energy record, the crossing record, layout pictures and one note for each design failure met |
