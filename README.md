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

This release is the schematic of the whole macro. No block is drawn yet.

## 1 Block diagram

The macro contains the blocks below, one SPICE subcircuit each in `circuit/`.

```
 CLK EN WE A[3:0] D[15:0]                  DLY[2:0]
   |   |  |    |      |                        |
 +-v---v--v----v------v--+  wlen      +--------v-------+
 | control               |----------->| guard_delay    |
 | flip-flops, WLEN, BLEN|<-----------| rppd bias,     |<---------+
 | RDEN, clear           |  wl_end    | starved chain  |   done   |
 +--+-------+-------+----+            +----------------+   +------+------+
    |aq     |dq     | blen, clear                          | completion  |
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
| unit cell | `bitcell.sp` | M1, M2, skewed INV1, INV2, tristate read tap |
| array | `array.sp` | 16 x 16 cells, typed out by `make_netlists.py` |
| row decoder | `row_decoder.sp` | two 2-to-4 predecoders, per row a NAND3 into the WWL driver and one into the RWL/RWLB driver |
| write driver | `write_driver.sp` | bitline = data AND BLEN, VSS otherwise |
| replica column | `replica_column.sp` | copy of a row's NAND3 and driver, 16 dummy loads, replica cells R1 and R0 with data-like Q loads, clear devices |
| completion detector | `completion.sp` | fires when both replicas have flipped in Q and B, armed only by replicas seen cleared after WLEN rose |
| guard delay | `guard_delay.sp` | rppd-biased chain starved on its timing edge, DLY selects 5, 10 and 20 fF steps, bias gated by BLEN |
| read path | `read_latch.sp` | bus keeper, latch transparent during the read window, DOUT buffer |
| control | `control.sp` | 22 C2MOS flip-flops, clock buffer and delays, WLEN with its clock-low backstop, BLEN released only when the replica word line is sensed low, RDEN, replica clear |
| macro | `sessiletrimram.sp` | top level and estimated wire loads, typed out by `make_netlists.py` |

## 2 Pins

The pins swing between VSS and VDD.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | always-on rail and ground |
| CLK | input | an access starts at the rising edge; inputs may change at the falling edge |
| EN | input | access enable, sampled at the rising edge |
| WE | input | 1 writes, 0 reads |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| DLY[2:0] | input | static guard-delay code; code 0 is used at every corner |
| DOUT[15:0] | output | read data, valid before CLK falls and held until the next read |
| Q0[15:0] ... Q14[15:0] | output | stored words 0 to 14, static |

After power-up every cell holds 0 and draws about 6.4 uA at tt until it is
first written, so every word must be written once before the supply current
falls to its retention value (`doc/failures/power_up_node_a.rst`).

## 3 Results

The table gives each figure of the specification with the run that made it.
Every figure comes from the schematic with estimated wire loads; nothing is
extracted yet. The macro runs are `signoff sim signoff/sessiletrimram.toml
BENCH --corner CORNER` of the committed design; the whole sign-off run is
`make check`.

RESULTS_TABLE

Rows not met or not built are listed, with their reasons, in `signoff/pending`,
which `make check` prints. The write-energy row is not met: see
`doc/energy.rst`.

## 4 Ratings

The kit rates the thick-oxide sg13_hv devices at 3.3 V at 27 C. The
specification's 3.6 V rail exceeds that rating by 0.3 V. The macro is simulated
up to 3.6 V at 125 C, and no reliability figure beyond the kit's own is claimed
for that range.

## 5 Use

The project needs these tools, which the build machine provides:

- `signoff`, the sign-off command. It runs every bench at the locked corners and
  holds each figure to the specification. Only a run whose last line reads
  SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
  listed in `signoff/pending`.
- ngspice 45 with the kit's OSDI models, and the IHP SG13G2 kit under
  `PDK_ROOT`.
- Python 3.11 with numpy, scipy, pytest and matplotlib, which `make` installs.

| Command | Does |
|---|---|
| `make run` | simulates the macro bench at tt and prints its figures |
| `make check` | the test command: regenerates and compares the typed-out netlists and decks, runs the Python tests and the whole sign-off |
| `make bench BENCH=snm CORNER=fs_hot` | one bench at one corner |
| `make netlists` | types out `array.sp`, `sessiletrimram.sp` and the whole-macro benches |

RUN_TIMES

## 6 Files

| Folder | Contents |
|---|---|
| `circuit/` | one subcircuit a file, and the script that types out the array and the top |
| `benches/` | ngspice decks, and the script that types out the whole-macro decks |
| `measure/` | the Python measurements of the SNM and whole-macro benches, and the bench sequences |
| `tests/` | pytest tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, the energy record and one note for each design failure met |
