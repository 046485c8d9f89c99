# yarrowgen

yarrowgen is a Tcl library of matched Magic layout primitives, and the blocks built from them, for
the subthreshold frequency-locked-loop temperature sensor of *Low-power temperature-to-frequency
converter consisting of subthreshold CMOS circuits for integrated smart temperature sensors*. The
sensor locks a VCO so that the current of a switched capacitor C_S1 at f_PTAT equals a PTAT current
set by a second switched capacitor C_S2 at f_REF. f_PTAT is then proportional to absolute
temperature. The project targets SKY130 and IHP SG13G2.

This release holds the sizing script and the first central cell, the 1:10 common-centroid pair of
the PTAT core with its cascodes, on SKY130.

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
make          # sizing, layout and signoff run signoff/prims_sky130.toml
make test     # own tests, then signoff
```

`make` sizes the core (`make size`, which writes `build/sky130/sizing.spice` and the committed
report `sizing/sky130.md`), draws the primitives at those sizes (`make layout`, which writes
`build/sky130/mag/` and `build/sky130/spice/`) and runs `signoff`. `make check` runs the own tests
alone. Pass `KIT=` to pick a kit. Only `sky130` is built so far.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`, which holds the open figures and the parts not yet built, one exact
row each. No release is cut while that list holds a row.

## Sizing

`sizing/size.tcl` implements eqs. (4) to (7) of the paper. It picks C_S2 and C_S1 as unit-capacitor
counts, the unit sizes of M1 and M2, and the switch, and then simulates operating points at tt, ss,
ff, sf and fs and at 0, 27, 50 and 85 °C. It stops with a non-zero exit and names the constraint when
a request can't be met. `sizing/sky130.md` gives the chosen values and the check table, and names
the run that made it.

## Cells

### `yg_pair_1x10`

The M1:M2 pair of the PTAT core, K2/K1 = 1:10, drawn by `yg::pair` in `tcl/yarrowgen/pair.tcl`. The
eleven units sit in one row in common centroid with a dummy at each end, a full dummy row above and
below, and a p-tap ring. The cascodes M1C and M2C sit in a row of their own, also in common
centroid. Every body is on the island's p-well (VSS).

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

You call it in Magic as below. A bad parameter stops it with an error that names the parameter, and
nothing is written.

```tcl
package require yarrowgen
yg::pair {kit sky130 name yg_pair_1x10 ratio 10 units1 1 w 17 l 2 cascode 1 cascode_units 2}
```

### Results

| figure | value | limit | run |
|---|---|---|---|
| unit size of M1 and M2 | W 17 µm, L 2 µm | IC < 0.1 at 20 points | `tclsh sizing/size.tcl sky130`, 2026-12-22 |
| η_eff of the pair at tt, 27 °C | 1.235 | reported | same run |
| f_PTAT at tt, 0 to 85 °C | 717 to 931 kHz | 400 kHz at 0 °C, no f_REF/2 crossing | same run |
| `pair_ptat_nl` at tt, ss, ff | see `build/signoff/prims_sky130/report.json` | ≤ 0.5 % | `signoff run signoff/prims_sky130.toml` |

## Layout of the repository

| folder | holds |
|---|---|
| `kits/` | kit facts, one Tcl file a kit |
| `tcl/yarrowgen/` | the Magic Tcl package |
| `layout/` | Magic batch scripts that draw the cells at the sensor's sizes |
| `sizing/` | sizing script and its reports |
| `benches/` | ngspice benches that `signoff` runs |
| `signoff/` | configurations, locked limits and the pending list |
| `tests/` | own tests (tcltest), their inputs in `tests/cases/` and fault patches in `tests/faults/` |
| `doc/` | design notes, with the design review table in `doc/design_review.rst` |
