# yarrowgen

yarrowgen is a Tcl library of matched Magic layout primitives, and the blocks built from them, for
the subthreshold frequency-locked-loop temperature sensor of *Low-power temperature-to-frequency
converter consisting of subthreshold CMOS circuits for integrated smart temperature sensors*. The
sensor locks a VCO so that the current of a switched capacitor C_S1 at f_PTAT equals a PTAT current
set by a second switched capacitor C_S2 at f_REF. f_PTAT is then proportional to absolute
temperature. The project targets SKY130 and IHP SG13G2.

This release holds the sizing script, the check of the whole PTAT core, and the primitives of the
sensor on both kits: the 1:10 common-centroid pair of the PTAT core with its 1:10 cascodes, the core
bias (level shift, cascode biases and start-up kick), the ratioed mirror, the unit-capacitor array of
C_S2 and C_S1, the transmission-gate switch pair, and a router for wiring between their pins.

## Set up

You need a machine with the process kits under `$PDK_ROOT` and the tools below on the path. Two
commands set up a fresh Debian machine that has the tools.

```sh
sudo apt-get install -y make tcl8.6 tcllib patch rsync git
export PDK_ROOT=/opt/pdk
```

| tool | used for |
|---|---|
| `signoff` | sign-off of every configuration in `signoff/` (needed, never replaced by an own check) |
| `magic` | layout, through the yarrowgen procs |
| `ngspice` | sizing runs and benches, one thread a run |
| `netgen`, `klayout` | called by `signoff` for LVS and geometry |
| `tclsh` 8.6 with tcllib | sizing script and own tests |

The installed ihp-sg13g2 tree carries a Magic tech file (`libs.tech/magic/ihp-sg13g2.tech`, with
`ihp-sg13g2.magicrc`), so SG13G2 geometry also goes through Magic and the same procs.

## Run

```sh
make          # layout and signoff of both kits from the committed sizes, in turn
make test     # own tests, size checks and both layouts side by side, then signoff of both kits
```

For each kit, `make` draws the primitives at the committed sizes of `sizing/KIT.tcl` and at the more
sizes of `layout/sizes_KIT.tcl` (`make layout`, which writes `build/KIT/mag/` and `build/KIT/spice/`)
and runs `signoff run signoff/prims_KIT.toml`. `make signoff KIT=sg13g2` does the same for one kit.
`make check` runs the own tests alone (`TESTS=kit.test` narrows the files and `YG_KITS=sg13g2` the
kits), and `make size-check KIT=sky130` checks one kit's committed sizes. `KIT` defaults to
`sky130`, and a name without a file in `kits/` stops `make` with a message that lists the kits it
knows. Sizing is a design step that you run by hand (`make size KIT=…`, below), so neither `make`
nor `make test` runs it.

`make test` runs the own tests, the size checks of both kits and both kits' layouts as parallel make
jobs, one a core, and then signs off each kit in turn. Every step prints a line `== step NAME: N s`,
and `.ci/run` prints the seconds of its own steps. The own test runner starts one test file a core,
each in a scratch folder of its own.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`, which holds the open figures and the parts not yet built, one exact
row each. No release is cut while that list holds a row.

### Step times

The steps below were timed by the clean-clone run of `.ci/run` under `taskset -c 0,1` named under
the table, which stands for a machine of 2 cores.

| step | seconds | runs beside |
|---|---|---|
| install packages (already installed) | 4 | |
| tools present | 0 | |
| size check, SKY130 | 11 | the own tests and the layouts |
| size check, SG13G2 | 1 | the own tests and the layouts |
| layout, SKY130 | 5 | the own tests |
| layout, SG13G2 | 5 | the own tests |
| own tests, both kits (1183 cases, 5 listed misses) | 104 | the size checks and layouts |
| `signoff run signoff/prims_sky130.toml` (SIGNOFF PASS, four corners, two 40-sample rows, faults 24 s) | 99 | |
| `signoff run signoff/prims_sg13g2.toml` (SIGNOFF PASS, faults 14 s) | 69 | |
| `make test` | 272 | |
| all of `.ci/run` | 276 | |

The run was `bash .ci/run` with `CI=true` and an empty HOME, on a fresh clone of main at c62a0b0,
2026-12-23, while a sizing search of another worktree ran on the other cores of the machine.
Everything apart from the sensor configurations, which are not built yet, takes 4 min 36 s there,
against the 12 minutes that the plan allows it.

## Sizing

`sizing/size.tcl` implements eqs. (4) to (7) of the paper. It picks C_S2 and C_S1 as unit-capacitor
counts, the unit sizes of M1 and M2, and the switch. It then powers the whole PTAT core and its loop
devices (subtractor, F2I device and VCO bias, held at lock) up from 0 V at tt, ss, ff, sf and fs, at
0, 27, 50 and 85 °C and at 0.9, 1.0 and 1.1 × VDD, and checks that every device keeps V_DS ≥ 4 V_T,
that the gate driver of M1 keeps M1's V_DS within 10 mV of its target, that the core starts and
settles, and that V_S moves no more than 0.5 %/V with VDD, half of the `line` row. It also ramps VDD
over 100 ms and 1 s at 0 and 27 °C, where leakage can hold the core at zero current, and needs the
same V_S as the fast power-up 1 ms after the ramp. V_S, I_PTAT, η_eff and the frequency plan come
from that run, and M1 and M2 are held in weak inversion at the current the core really carries. The
script stops with a non-zero exit and names the constraint when a request can't be met.
`sizing/core.tcl` holds the core's device table, decks and judgement, which you can also run alone
from Tcl.

You size a kit with `make size KIT=sky130` or `make size KIT=sg13g2`. It reads the kit's request
(`sizing/sky130.req`, `sizing/sg13g2.req`) and rewrites three committed files, which the layout,
the benches and the tests read.

| file | holds |
|---|---|
| `sizing/KIT.spice` | the sizes as `.param` lines, included by the benches |
| `sizing/KIT.tcl` | the same values as a Tcl dict, read by `layout/prims.tcl` |
| `sizing/KIT.md` | the report: the chosen values with their reasons, the check tables and the lock cap |

Each file opens with a header in its own comments. Its first line names the generator and the run
(`generated by sizing/size.tcl, run sky130-20261223T231305Z`). Then comes one line for every input
that the run read, with its sha256: `size.tcl`, `core.tcl`, `tcl/yarrowgen/kit.tcl`, the kit file,
the request, every model file that the decks include (followed through `.lib` sections and
`.include` lines) and the text of `ngspice -v`. The last header line holds the sha256 of the file's
body. The script writes the `.spice` and `.tcl` files only when every check passes. On 8 cores a
run takes 58.1 s on SKY130 and 32.7 s on SG13G2 (the runs of the committed files), because the
slow ramps step at half of their last window (`doc/slow_ramps.md` compares them with the earlier
step).

`make size-check KIT=…` is a step of `make test`, and never a prerequisite of the layout, so that a
fault copy that patches a size still builds. It fails and names the cause when

- a file is missing or unreadable, or its header is garbled,
- a body doesn't match the hash in its header,
- the three files come from different runs,
- an input's hash differs from the tree now, a request exists where the run had none, or the run read
  a file that the tree no longer reads,
- a key is missing, repeated, not a number, or different between the `.spice` and the `.tcl`,
- the arithmetic of eqs. (4) to (7) from the request and the committed C_S1 count (unit MIM, C_S2,
  C_S1, C_C, C_B1, C_B2 and the lock cap) does not give the committed values,
- or V_S, I_PTAT, f_PTAT or η_eff of one power-up of the whole core at tt, 27 °C and nominal VDD, at
  the committed sizes, is more than 0.1 % off the committed value.

It uses no file age, because a clone gives every file the same time. A change of a script, the kit
file or the request is therefore landed together with a new `make size`.

The report also gives the lock cap of the sensor benches (`yg_lock_cap_us`): eight time constants of
the loop or the core, whichever is longer, plus three windows of 10 periods, at the slowest
f_PTAT(0 °C) over the corners with C_S2 halved, the slower of the two slope faults. It is 160 µs on
SKY130 and 180 µs on SG13G2.

On SG13G2 the script picks V_REF from the kit's `vref_candidates`. It takes the highest candidate
whose four headroom margins at ss, 0 °C, 0.9 × VDD keep 25 mV and whose switch settles, because an
op-amp offset at node X moves f_PTAT by offset/V_REF. `sizing/sg13g2.md` gives the reason, the check
table of all 20 points and the attempts at the line share.

A failed constraint that the open list names as a known miss (`yarrowgen:miss:sizing.KIT.CHECK`,
where CHECK is the failure's name before its colon, such as `line` or `gate_driver`) still fails in
the report, but the script then writes the parameters, so that the primitives and benches are built
and judged. Any other failure stops the script, and so does a listed miss that passes, so that its
row gets dropped.

`make compare` simulates three connections of M1 (plain diode, diode through the cascode,
level-shifted diode) on SKY130, at the committed sizes, and on SG13G2, with the sizes of
`sizing/sg13g2.req`, and rewrites `doc/core_sky130_sg13g2.md` with the comparison and the
choice, with the start-up, line and V_OUT figures of the chosen one. It takes several minutes on 8
cores and is not part of `make` or `make test`.

`make attempts KIT=sg13g2` simulates the earlier sizes listed under `line_attempts` in the request
and rewrites `sizing/sg13g2_attempts.md` with their figures beside the sizes taken. It is not part of
`make` or `make test` either.

## Cells

Every proc draws its cell into a scratch folder under `$TMPDIR` (or `/tmp`) and moves the layout
and the netlist into `build/KIT/mag/` and `build/KIT/spice/` only when the whole cell is drawn. A
refused parameter, a failed step or a stopped run leaves no file of the cell there.

The sensor's cells are named by their role (`yg_pair_ptat`, `yg_mirror_f2i`, `yg_mirror_sub`,
`yg_caparray_cs`, `yg_tgpair_cs`, `yg_tgpair_f2i`, `yg_csinv_vco`, `yg_corebias`), on both kits, so that no name states a count that
the sizing can change. Only the cells drawn at more sizes carry sizes in their names.

### Both kits

Every cell is drawn by the same proc on both kits, with the kit's own device generators
(`sky130::*_draw` and `sg13g2::*_draw`) and the facts of `kits/KIT.tcl`. No proc tests the kit's
name. The kits differ in these facts, and the rule names are those of each kit's layout rules.

| fact | SKY130 | SG13G2 |
|---|---|---|
| wiring at the devices | local interconnect under metal1 | metal1, the first wiring layer |
| inner tap bands of the array | local interconnect in the middle of the channel, under the metal1 that crosses it | contacts and metal1 in a track slot of their own, which no wire crosses (LU.d, LU.d1) |
| MIM | `sky130_fd_pr__cap_mim_m3_1`, metal3 under metal4 | `cap_cmim`, Metal5 under TopMetal1, with lines of 1.64 µm (TM1.a, TM1.b) |
| smallest MIM side | 2 µm | 1.54 µm, the smallest that holds a Vmim (MIM.h) |
| via1 pads, metal1 and metal2 | 0.26 × 0.32 µm and 0.32 × 0.30 µm | 0.27 × 0.35 µm and 0.35 × 0.27 µm (V1.c1, M2.d) |
| reach of a tap in the core bias | 14 µm (LU.2, LU.3) | 19 µm (LU.a, LU.b) |
| longest gate | 20 µm | 10 µm |
| lengths in the netlists | µm, written bare | µm, written with the unit `u` |

The kit's start-up file for Magic sets the units to microns on SG13G2, so each proc switches Magic to
internal units before it reads a box, and the cell reader honours a file's `magscale`, because the
SG13G2 MIM generator writes lambda units.

### Matched-unit array

`yg::array::mos` in `tcl/yarrowgen/array.tcl` draws the array under `yg_pair_ptat` and
`yg_mirror_f2i`. You give it a plan and a connection table, and both the layout and the netlist
are made from them. The plan is a list of rows, bottom first. Each row has an orientation (`n`, or
`v` for mirrored in y, which turns the gate bar up) and its slots, each naming a device of the table
or `DUM` for a dummy. The table gives each device's drain, gate, source and body net (`d g s b`).

The array places one unit cell of the kit's generator in every slot and a stapled dummy in every
`DUM` slot, centres the rows on one axis and runs a channel of metal2 tracks between the rows. Every
terminal reaches a track in the channel it faces, and the tracks of the row below sit under those of
the row above, so no two wires of different nets meet. A net with tracks in more than one place is
joined in metal1 left of the ring, and the ring net's tracks end on the ring. The tap ring carries the
ring net, which must be every device's body, and a tap band runs through every channel between rows.
Each dummy is tied along its column of dummies to the ring, so a column must reach the first or last
row. Ports are labelled on their first track at the left, in the order you give, and inner nets get
a plain label.

You add a primitive by writing a check of its own parameters, a plan and a table. The input pair
over its tail below is the example of `tests/array.test`:

```tcl
yg::array::mos {kit sky130 name yg_array_tail type n w 2 l 1 ring VSS title "input pair over its tail"
    plan {
        {orient n slots {DUM DUM DUM DUM DUM DUM}}
        {orient n slots {DUM A B B A DUM}}
        {orient v slots {DUM T T T T DUM}}
        {orient v slots {DUM DUM DUM DUM DUM DUM}}
    }
    table {A {d OA g INP s TAIL b VSS} B {d OB g INN s TAIL b VSS} T {d TAIL g VB s VSS b VSS}}
    ports {OA OB INP INN VB VSS}}
```

`yg::array::spread` interleaves two devices in common centroid for a row, `yg::array::pad` fills a
row out with dummies, and `yg::array::centroid`, `yg::array::coincide` and `yg::array::dummy_ring`
check a plan. `yg::caparray` uses the same plan, centroid, dummy-ring, placement and netlist steps
with its own MIM wiring.

A device may have a unit size of its own through `sizes {DEVICE {w W l L}}`, which the pair and the
mirror use for their cascodes. A row must hold devices of one size, a row of dummies takes the size
of the nearest row with devices, every column keeps the pitch of the widest unit, and the netlist
writes each device at its own size.

The array refuses a plan that is beyond these bounds before it draws, with an error that names
`plan` or `table`:

| bound | value |
|---|---|
| units of one device | 128 |
| slots in a row | 48 |
| rows | 16 |
| drawn width or height, checked once the unit cell is drawn | 1000 µm |

It also refuses an empty row, a slot that names a device the table lacks, a device with no unit, a
terminal without a net, a body off the ring net, a row that does not end in a dummy on both sides,
a port on no device and a dummy that can't reach the ring.

### `yg_pair_ptat`

The M1:M2 pair of the PTAT core, K2/K1 = 1:10, drawn by `yg::pair` in `tcl/yarrowgen/pair.tcl`. The
eleven units sit in one row in common centroid with a dummy at each end, a full dummy row above and
below, and a p-tap ring. The cascodes M1C and M2C have the same 1:10 ratio (one unit and ten units)
and sit in a row of their own that is arranged like the pair row, with M1C in the middle and M2C
split evenly on both sides, so that both centroids coincide. Every body is on the island's p-well
(VSS).

| port | direction | meaning |
|---|---|---|
| `D1` | inout | drain of the M1 cascode |
| `D2` | inout | drain of the M2 cascode |
| `X1` | inout | drain of M1, source of its cascode |
| `X2` | inout | drain of M2, source of its cascode |
| `G` | input | common gate of M1 and M2 |
| `CG` | input | common gate of the cascodes |
| `S2` | inout | source of M2 (V_S) |
| `VSS` | supply | source of M1, every body, ring and dummies |

You call it in Magic as below. `cascode_units` gives the units of M1C, and M2C gets
`cascode_units` times `cascode_ratio`. `cascode_w` and `cascode_l` give the cascodes a unit size of
their own (the pair's `w` and `l` when you leave them out). The cascode row and the dummy row above
it are then drawn at that size, and every column keeps the pitch of the wider unit. On SG13G2 the
sizing asks for 0.3/7.5 µm cascodes under an 8/5.5 µm pair. At a `cascode_ratio` of 1 the two
cascodes are interleaved mirror-symmetrically (ABBA). An odd M2C count, a cascode row wider than the pair row
and more than 40 units of M2 are refused. A bad parameter stops it with an error that names the
parameter, and nothing is written.

```tcl
package require yarrowgen
yg::pair {kit sky130 name yg_pair_ptat ratio 10 units1 1 w 20 l 2 cascode 1 cascode_units 1 cascode_ratio 10}
```

### `yg_corebias`

The level shifter, the cascode biases and the start-up kick of the PTAT core, drawn by
`yg::corebias` in `tcl/yarrowgen/corebias.tcl`. One device table gives the devices below, and both
the layout and the netlist are made from it. Each transistor is a single kit device (nf 1). The
NMOS devices sit in a row over a p-tap band on VSS, and the PMOS devices in a row inside one n-well
with an n-tap band on VDD, so every NMOS body is on VSS and every PMOS body on VDD. The two MIM
capacitors (the kit's MIM) sit in the room that short devices leave in their rows,
or to the right of the NMOS row where none is large enough. When a row's diffusion reaches beyond
the kit's tap reach from its band, a second tap band runs along the row's inner side, just clear of
the transistors and under any taller MIM beside them. On SKY130 it is local interconnect, which the
gate wires cross. On SG13G2 its contacts sit on metal1, so they are drawn in pieces that keep a
metal1 space from every crossing wire, each tied by a via1 to a metal2 strip.

| device | role | size keys | drain | gate | source |
|---|---|---|---|---|---|
| MF | level-shift follower, NMOS | `follower_w`, `follower_l` | VDD | D1 | G |
| MS | sink of MF, NMOS diode | `sink_w`, `sink_l` | G | G | VSS |
| MN3 | copy of G to PCG, NMOS | `copy_w`, `copy_l` | PCG | G | VSS |
| MNW | cascode-bias diode, NMOS | `nbias_w`, `nbias_l` | CG | CG | VSS |
| MSL | pull-down of the kick's gate, NMOS | `leak_w`, `leak_l` | SUB | CG | VSS |
| MSU | kick, NMOS follower | `kick_w`, `kick_l` | VDD | SUB | G |
| MPW | PMOS bias diode | `pbias_w`, `pbias_l` | PCG | PCG | VDD |
| MP3 | copy of PCG to CG, PMOS | `pbias_w`, `pbias_l` | CG | PCG | VDD |
| MSS | pull-up of the kick's gate, PMOS | `sense_w`, `sense_l` | SUB | PG | VDD |
| CDG | compensation, MIM | `comp_pf` | top plate D1 | | bottom plate G |
| CSU | raises SUB with a fast ramp, MIM | `startup_pf` | top plate SUB | | bottom plate VDD |

| port | direction | meaning |
|---|---|---|
| `D1` | input | drain of the M1 cascode, gate of MF and top plate of CDG |
| `G` | output | gate of M1 and M2, driven by MF into MS and kicked by MSU |
| `CG` | output | gate of the NMOS cascodes, from MNW fed by MP3, and gate of MSL |
| `PCG` | output | gate of the PMOS cascodes, from MPW fed by MN3 |
| `PG` | input | gate of MSS |
| `VDD`, `VSS` | supply | sources, bodies, n-tap and p-tap |

The inner node `SUB` is labelled too, so that a bench can probe it. Each MIM is square, and its
side comes from the capacitance through the kit's capacitance per area and edge allowance
(`mim_ca_f_um2` and `mim_dw_um`), rounded to 10 nm because the kit generator draws the plate about
its centre. At the sensor's values CDG is 9.85 µm and CSU 6.92 µm square on SKY130. A size off the
grid or under the kit minimum, a length over the kit maximum (20 µm on SKY130, 10 µm on SG13G2), a
capacitance under the smallest MIM or over the largest (30 µm a side on both kits, 1.35 pF on
SG13G2), and a transistor too wide for the two bands of its row to reach (from about 23 µm on
SKY130, depending on the channels) stop the proc with an error that names the parameter, and
nothing is written.

```tcl
yg::corebias {kit sky130 name yg_corebias follower_w 4 follower_l 2 sink_w 4 sink_l 2
    copy_w 8 copy_l 2 nbias_w 1 nbias_l 20 pbias_w 0.42 pbias_l 20 kick_w 1 kick_l 1
    sense_w 2 sense_l 4 leak_w 8 leak_l 2 comp_pf 0.2 startup_pf 0.1}
```

`make layout` reads these sizes from `build/KIT/sizing.tcl` under the same keys with the prefix
`yg_core_`.

### `yg_mirror_f2i`

A cascoded PMOS mirror 1:1 at the F2I unit size, which the `core` bench also uses as the core's
mirror, drawn by `yg::mirror` in `tcl/yarrowgen/mirror.tcl`.
Both rows are interdigitated in common centroid with a dummy at each end, inside an n-well with an
n-tap ring. The input side is wide-swing, with both mirror gates tied to the input cascode's drain.
`type n` gives the NMOS mirror on VSS, `cascode 0` drops the cascode row, and `dummies` sets the
dummies at each end (1 to 4). An output side of more than 40 units is refused.

| port | direction | meaning |
|---|---|---|
| `IN` | input | input current, gate of both mirror devices |
| `OUT` | output | drain of the output cascode |
| `CG` | input | gate of both cascodes |
| `VDD` | supply | sources, n-well and ring |

### `yg_mirror_sub`

The subtractor's copy of I_PTAT: the output side of an NMOS mirror whose input is M1 of
`yg_pair_ptat`, drawn by `yg::mirror` with `input outside` at the pair unit and its cascode, one unit
each with a dummy at each end. With `input outside` no input device is drawn, and the gates sit on
port `G`.

| port | direction | meaning |
|---|---|---|
| `G` | input | gate of the copy, M1's gate |
| `OUT` | output | drain of the cascode, the subtractor's node |
| `CG` | input | gate of the cascode, the core's NMOS cascode bias |
| `VSS` | supply | source, p-well and ring |

### `yg_caparray_cs`

C_S2 and C_S1 in one common-centroid array of the kit's MIM with a complete dummy ring, drawn by
`yg::caparray`, at the unit counts of the sizing (16 and 2 units on SKY130, 12 and 2 on SG13G2). Every active unit has the same top-plate
stub. The report `doc/caparray_sky130.md` gives the design, the MIM count and the fault. More than
64 units of C_S2 or 16 of C_S1 are refused.

| port | direction | meaning |
|---|---|---|
| `C2` | inout | top plates of C_S2 |
| `C1` | inout | top plates of C_S1 |
| `VSS` | supply | bottom plates and dummies |

### `yg_tgpair_cs`

The two transmission gates of a switched-capacitor resistor, drawn by `yg::tgpair`. Gate B is
gate A mirrored about the shared node C, so both see the same wiring. Each row has a U of tap round
it. When the strips next to C lie more than 14 µm from those taps (gates both long and wide, such
as W 20 µm and L 20 µm), a p-tap and an n-tap column also run up the axis between the two gates.

| port | direction | meaning |
|---|---|---|
| `A` | inout | outer node of gate A |
| `B` | inout | outer node of gate B |
| `C` | inout | capacitor node shared by both gates |
| `P1`, `P1B` | input | phase 1 and its complement, gate A |
| `P2`, `P2B` | input | phase 2 and its complement, gate B |
| `VDD`, `VSS` | supply | n-well tap and p-tap |

### `yg_tgpair_f2i`

The F2I's own switch pair on C_S1, drawn by `yg::tgpair` at 1/2 µm, with the ports of
`yg_tgpair_cs`. It is smaller than the C_S2 pair because C_S1 is eight times smaller and every fF that
a switch adds to its node moves f_PTAT (*SKY130 sizing report*, Switch charge).

### `yg_csinv_vco`

One stage of the seven-stage current-starved VCO, drawn by `yg::csinv`. The inverter sits between
a starving NMOS to VSS and a starving PMOS to VDD, each with a U of tap round its row. When a strip
lies more than 14 µm from those taps, a tap column is added in each row between the starving
devices and the inverter. A strip that is still out of reach, inside starving fingers that are
both long and wide, stops the proc with an error that names the device's width.

| port | direction | meaning |
|---|---|---|
| `IN` | input | inverter gates |
| `OUT` | output | inverter drains |
| `VBN`, `VBP` | input | gates of the starving NMOS and PMOS |
| `VDD`, `VSS` | supply | starving sources, taps and bodies |

### More sizes

`layout/sizes_KIT.tcl` lists the primitives at sizes beside the sensor's, chosen at the ends of each
proc's range, and `make layout` draws them after the sensor's cells. They have the drawn checks
only (DRC, LVS and pex) and no bench. Both kits draw the same cell names. When you add a cell, add
it to both sizes files, to `SIZES` in the `Makefile` and to both `signoff/prims_KIT.toml`.

The table gives the SKY130 sizes. On SG13G2 each kit minimum of W 0.42 and L 0.15 µm is the kit's
W 0.15 and L 0.13 µm, each L of 20 µm is 10 µm (`yg_tgpair_long`, `yg_csinv_large`, the bias pair
of `yg_corebias_large`), and `yg_corebias_large` takes 1.35 and 1.2 pF, because the largest MIM of 30
µm a side holds 1.35 pF there.

| cell | parameters |
|---|---|
| `yg_pair_min` | 1:4, `units1` 1, W 0.42, L 0.15, no cascode |
| `yg_pair_2x2` | 1:1, `units1` 2, W 5, L 1, cascodes of one unit a side |
| `yg_pair_large` | 1:12, `units1` 2, W 20, L 8, cascodes 2:24 (28 slots a row) |
| `yg_mirror_n1x4_min` | NMOS 1:4, `units_in` 1, W 0.42, L 0.15, no cascode |
| `yg_mirror_n2x4` | NMOS 1:2, `units_in` 2, W 4, L 1, cascodes of two units on the input side |
| `yg_mirror_p2x6_large` | PMOS 1:3, `units_in` 2, W 20, L 10, cascodes 1:3, two dummies at each end |
| `yg_caparray_4x2` | `units2` 4, `units1` 2, MIM 2 × 2, the smallest array |
| `yg_caparray_32x8` | `units2` 32, `units1` 8, MIM 12 × 12 |
| `yg_tgpair_min` | `wn` 0.42, `wp` 0.42, `l` 0.15 |
| `yg_tgpair_large` | `wn` 10, `wp` 20, `l` 4 |
| `yg_tgpair_long` | `wn` 20, `wp` 20, `l` 20, with tap columns on the axis |
| `yg_csinv_min` | every device W 0.42, L 0.15, 1 finger |
| `yg_csinv_f4` | `wn` 1, `ln` 0.5, `wp` 2, `lp` 0.5, `wsn` and `wsp` 1.68 in 4 fingers of 0.42, `lsn` and `lsp` 0.26 |
| `yg_csinv_large` | every device W 20, L 20, 1 finger, with middle tap columns |
| `yg_corebias_min` | every transistor W 0.42, L 0.15, `comp_pf` and `startup_pf` 0.01 (MIMs of 2.09 µm) |
| `yg_corebias_large` | every transistor W 20, L 4 but `nbias_l` and `pbias_l` 20, `comp_pf` 1.8 and `startup_pf` 1.5 (MIMs of 29.85 and 27.24 µm) |

Lengths and widths are in µm.

### `yg::route`

`yg::route {kit sky130 from {x y layer} to {x y layer} layer metal2 blocked {boxes}}` draws a wire
on the track grid of its layer between two pins, round the boxes it is given, with via stacks down
to each pin's layer. It returns the corner points and the length.

### Results

Each figure below names the run that made it. The signoff figures are the worst of the corners of
each configuration on the extracted cells: tt, ss, ff and ss_hot (ss, 85 °C, 1.62 V) on SKY130, and
tt, ss and ff on SG13G2. On SKY130:

| figure | value | limit | run |
|---|---|---|---|
| unit size of M1 and M2 | W 20 µm, L 2 µm | IC < 0.1 at 20 points, at the core's current | `make size KIT=sky130`, run `sky130-20261223T231305Z` |
| least V_DS − 4 V_T over the core and loop devices | 20.8 mV (`mp1`, fs, 0 °C, 0.9 × VDD) | ≥ 0 at 60 points | same run |
| M1's V_DS against its target | 2.63 mV | ≤ 10 mV | same run |
| change of V_S over 0.9 to 1.1 × VDD | 0.103 %/V | ≤ 0.5 %/V | same run |
| slow VDD ramps (100 ms and 1 s) that start the core | 40 of 40 | all | same run |
| η_eff of the whole core at tt, 27 °C | 1.199 | reported | same run |
| I_PTAT at tt, 27 °C | 124.4 nA | reported | same run |
| f_PTAT at tt, 0 to 85 °C | 687 to 892 kHz | 400 kHz at 0 °C, no f_REF/2 crossing | same run |
| lock cap of the sensor benches | 160 µs | reported | same run |
| σ(δ) of the slope, root sum of squares of the matching terms | 0.626 % | ≤ 2 % | same run |
| switch charge on C_S2 and C_S1 | 16.8 and 4.9 fF, f_PTAT 1.27 % lower | slope within 8 % of eq. (7) | same run, from the `charge` bench |
| `pair_ptat_nl` | 0.089 % | ≤ 0.5 % | `signoff run signoff/prims_sky130.toml` in the clean-clone run of `.ci/run` named under Step times |
| `mirror_ratio` | 0.0015 % | ≤ 1 % | same run |
| `cap_ratio` | 0.075 % | ≤ 0.5 % | same run |
| `tg_ron` | 5.553 kΩ | ≤ 20 kΩ | same run |
| `csinv_lin` | 1.88 % (ss_hot) | ≤ 5 % | same run |
| `core_sat_margin` | 29.7 mV | ≥ 0 | same run |
| `core_m1_err` | 2.65 mV | ≤ 10 mV | same run |
| `core_drift` | 0.0004 mV | ≤ 0.5 mV | same run |
| `mirror_slope_sigma` | 0.447 % | ≤ 0.8 %, 40 samples | same run |
| `subtractor_slope_sigma` | 0.017 % | ≤ 0.8 %, 40 samples | same run |
| `subtractor_ratio` | 0.024 % | ≤ 1 % | same run |
| `tg_f2i_ron` | 100.9 kΩ | ≤ 120 kΩ | same run |
| `switch_cs1_charge`, `switch_cs2_charge` at tt | 4.95 and 16.98 fF | 4.41 to 5.39 and 15.12 to 18.48 fF | same run |
| DRC, LVS and pex of the 24 cells, the 16 of `layout/sizes_sky130.tcl` among them | all pass | no violation, every device and port matched | same run |
| drawn area of `yg_pair_ptat` | 3944.8 µm² | ≤ 4,000 µm² (goal) | same run |

On SG13G2:

| figure | value | limit | run |
|---|---|---|---|
| V_REF | 0.6 V | highest candidate with 25 mV of headroom at ss, 0 °C, 0.9 × VDD | `make size KIT=sg13g2`, run `sg13g2-20261223T231307Z` |
| C_S2, C_S1 | 12 and 2 units of 8.11 µm | f_PTAT inside the plan | same run |
| unit size of M1 and M2, of M1C and M2C | W 8 µm, L 5.5 µm; W 0.3 µm, L 7.5 µm | IC < 0.1 at 20 points for M1 and M2 | same run |
| least V_DS − 4 V_T over the core and loop devices | 22.2 mV (`mpoc`, ff, 85 °C, 0.9 × VDD) | ≥ 0 at 60 points | same run |
| M1's V_DS against its target | 7.45 mV | ≤ 10 mV | same run |
| change of V_S over 0.9 to 1.1 × VDD | 0.368 %/V | ≤ 0.5 %/V | same run |
| slow VDD ramps that start the core | 40 of 40 | all | same run |
| capacitor plates | 14,778 µm² | ≤ 15,000 µm² | same run |
| lock cap of the sensor benches | 180 µs | reported | same run |
| σ(δ) of the slope, root sum of squares of the matching terms | 0.646 % | ≤ 2 % | same run |
| `pair_ptat_nl` | 0.300 % | ≤ 0.5 % | `signoff run signoff/prims_sg13g2.toml` in the clean-clone run of `.ci/run` named under Step times |
| `mirror_ratio` | 0.023 % | ≤ 1 % | same run |
| `cap_ratio` | 0.154 % | ≤ 0.5 % | same run |
| `tg_ron` | 9.01 kΩ | ≤ 20 kΩ | same run |
| `csinv_lin` | 4.03 % | ≤ 5 % | same run |
| `core_sat_margin` | 24.7 mV | ≥ 0 | same run |
| `core_m1_err` | 7.45 mV | ≤ 10 mV | same run |
| `core_drift` | 0.00005 mV | ≤ 0.5 mV | same run |
| `tg_f2i_ron` | 17.2 kΩ | ≤ 120 kΩ | same run |
| `switch_cs1_charge`, `switch_cs2_charge` at tt | 5.78 and 6.04 fF | 5.22 to 6.38 and 5.40 to 6.60 fF | same run |
| DRC, LVS and pex of the 24 cells | all pass | no violation, every device and port matched | same run |
| drawn area of `yg_pair_ptat` | 3677.7 µm² | ≤ 4,000 µm² (goal) | same run |

The `core` bench powers the extracted `yg_pair_ptat`, `yg_mirror_f2i` and `yg_corebias` up together
from 0 V at each primitive corner, with C_S2 as its mean resistance, and checks the saturation of
every core device, the gate driver's rule and the settling. Its rows are the project's own
(`core_*`), beside the locked ones.

The `mirror_ratio` row is judged without mismatch. Under mismatch most of a mirror's ratio error falls
as 1/T and becomes a frequency offset that the trim at 50 °C removes, so the `mirror` and
`subtractor` benches also print `slope_err_pct`, the part that moves the slope, and the rows
`mirror_slope_sigma` and `subtractor_slope_sigma` hold its σ over 40 samples to 0.8 %. The sizing
report adds every term of the slope's matching budget (Matching). The `charge` bench measures the
charge that each switch pair adds to its capacitor node, which the sizing counts through the request.
The rows `switch_cs1_charge` and `switch_cs2_charge` hold its tt figures within 10 % of the values
that the request gives the sizing, so a change of either switch pair's layout that the sizing does not
count fails `signoff run`.

## Layout of the repository

| folder | holds |
|---|---|
| `kits/` | kit facts, one Tcl file a kit |
| `tcl/yarrowgen/` | the Magic Tcl package |
| `layout/` | Magic batch scripts that draw the cells at the sensor's sizes and at more sizes |
| `sizing/` | sizing script, size check, requests, and the committed sizes and reports that `make size` writes |
| `benches/` | ngspice benches that `signoff` runs |
| `signoff/` | configurations, locked limits and the pending list |
| `tests/` | own tests (tcltest), their inputs in `tests/cases/` and fault patches in `tests/faults/` |
| `doc/` | design notes, with the design review table in `doc/design_review.rst` |
