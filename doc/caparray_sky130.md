# Unit-capacitor array on SKY130

`yg::caparray` draws the two switched capacitors of the sensor, C_S2 and C_S1, as one array of
equal `sky130_fd_pr__cap_mim_m3_1` units in common centroid. Both capacitors switch to ground, so the
bottom plate of every unit is on VSS and only the top plates carry the two signals.

## Design

The units sit in two active rows inside a complete ring of dummies. C_S1 takes the middle columns
whole and C_S2 the columns on both sides, split evenly, so the two centroids coincide. At the sensor's
sizes (16 and 2 units of 6.92 µm) the array is 4 rows of 11 units, 26 of them dummies, and measures
104.4 µm by 45.3 µm.

Every unit is drawn once by the kit's generator, together with its bottom-plate contact (via3 to a
metal4 strip on its right). The bottom plates are merged into one metal3 sheet on VSS, and the
contact strips of each column are joined into one metal4 strip that runs the height of the array.
A dummy is the same unit with a metal4 bridge from its top plate to its contact strip, so both of its
plates are on VSS.

The top plates are wired on metal4 only. Every active column has a line on its left, between its own
units and the VSS strip of the column before it, and every active unit has the same short stub into
that line. The lines run out past the dummy ring at both ends. Along the top, a collector joins the
C_S2 lines, and the C_S1 line stops short of it. Along the bottom, the C_S1 line runs on as a lead
whose length is the collector's length times units1/units2 (10 µm here), so the wiring of each
capacitor stays in proportion to its unit count. Because each line lies between a VSS strip and its
own plates, C_S1 and C_S2 are shielded from each other inside the array.

## Parameters

| parameter | default | meaning | refused when |
|---|---|---|---|
| `kit` | `sky130` | kit whose facts and generator are used | no kit file of that name |
| `name` | none | cell name | not a cell name |
| `units2` | 16 | units of C_S2 | not a whole number of 1 or more, below `units1`, or no multiple of 4 |
| `units1` | 2 | units of C_S1 | not a whole number of 1 or more, or odd |
| `w`, `l` | none | side of the unit MIM in µm | under 2.0 µm, over 30.0 µm, or off the 5 nm grid |
| `outdir` | `build/KIT` | folder that gets `mag/` and `spice/` | |

`units1` must be even and `units2` a multiple of 4 because the two active rows keep one centroid only
with whole columns of C_S1 and equal halves of C_S2. A refused dict writes nothing.

You instantiate the sensor's array inside Magic as follows.

```tcl
set caps [yg::caparray [dict create kit sky130 name yg_caparray_cs \
    units2 [dict get $sizes yg_cs2_units] units1 [dict get $sizes yg_cs1_units] \
    w [dict get $sizes yg_cmim_w] l [dict get $sizes yg_cmim_l]]]
```

The proc writes `yg_caparray_cs.mag` with its subcells `yg_caparray_cs_unit` and
`yg_caparray_cs_dummy`, and the netlist `yg_caparray_cs.spice`. The netlist is written from the
parameters, one instance for each unit with the top plate first, and holds no dummies. The returned
dict carries `cell`, `ports`, `pins`, `bbox`, `units` and `c1_lead_um`.

## Ports

| order | port | layer | pin (µm) | meaning |
|---|---|---|---|---|
| 1 | C2 | metal4 | 4.97, 30.42 | top plates of C_S2, at the left end of the top collector |
| 2 | C1 | metal4 | 43.23, −14.475 | top plates of C_S1, at the end of the bottom lead |
| 3 | VSS | metal3 | −4.19, −3.46 | bottom plates and dummies, on the metal3 sheet |

## Results

The `caps` bench charges C_S2 and C_S1 of the extracted netlist from 0 V to VDD with a 1 ns edge,
each from its own ideal source while the other capacitor is held at 0 V, and integrates each source
current. It prints `ratio_err_pct`, which is |(Q2/Q1)/(N2/N1) − 1| × 100. The table comes from the run
`signoff run signoff/prims_sky130.toml --only drc,lvs,pex,spec` of 2026-12-22.

| corner | VDD (V) | Q2 (fC) | Q1 (fC) | Q2/Q1 | `ratio_err_pct` | limit |
|---|---|---|---|---|---|---|
| tt, 27 °C | 1.8 | 3163.0 | 395.12 | 8.0052 | 0.065 | 0.5 |
| ss, cap high, 0 °C | 1.62 | 3222.9 | 402.63 | 8.0046 | 0.057 | 0.5 |
| ff, cap low, 85 °C | 1.98 | 3055.7 | 381.68 | 8.0059 | 0.074 | 0.5 |

The same run gives no DRC violation, an LVS match of 18 devices and 3 ports, and 239 fF of wiring
capacitance. Magic's own DRC count of the cell under its full rules is 0 in the test `layout-drc`
of `tests/caparray.test` (run `tclsh tests/run.tcl caparray.test`, 2026-12-23).

The extracted capacitors are larger than the kit formula gives. At tt C_S2 is 1757 fF and C_S1 is
219.5 fF (Q/VDD), against 1599.5 fF and 199.9 fF in the schematic. Of the wiring, 157.7 fF lies on C2
and 19.5 fF on C1 (9.85 and 9.77 fF a unit), and only 0.04 fF couples C1 to C2. About 4.8 fF of each
unit's share appears already when Magic extracts a lone generator unit, as metal4 over metal3 across
the plate. It scales with the unit count, so it leaves the ratio alone, but the sizing's absolute
C_S2 and C_S1 will read about 10 % low against the extracted cell.

## Area and perimeter count

`checks/mim_count.tcl` flattens the .mag, finds every MIM plate (mimcap and mimcapcontact) and follows
its top plate through metal4, via3 and metal3 to a port label. It then gives each net
C = Ca × area + Cp × perimeter + C0 × plates. The values come from the SKY130 combined SPICE model
library, subcircuit `sky130_fd_pr__cap_mim_m3_1` with the nominal capacitor parameters, which takes
C = Ca (w + dw)(l + dw) for each plate with Ca = 2.0 fF/µm² and dw = 0.15 µm. So Cp = Ca dw/2 =
0.15 fF/µm and C0 = Ca dw² = 0.045 fF. The kit file holds Ca and dw as `mim_ca_f_um2` and `mim_dw_um`.

The table comes from the run `tclsh checks/mim_count.tcl -expect 8.0052 -within 1
build/sky130/mag/yg_caparray_cs.mag C2 C1` of 2026-12-22, where 8.0052 is Q2/Q1 of the bench at
tt.

| net | plates | area (µm²) | perimeter (µm) | C (fF) |
|---|---|---|---|---|
| C2 | 16 | 766.1824 | 442.88 | 1599.517 |
| C1 | 2 | 95.7728 | 55.36 | 199.940 |
| VSS (dummies) | 26 | 1245.0464 | 719.68 | 2599.215 |

The count gives C2/C1 = 8.0000, which is 0.065 % from the bench's 8.0052, so the check passes. It
fails when the ratio is more than 1 % away. Swapped C_S1 and C_S2 would give 0.125 (98 % away), and a
factor of 2 in either capacitor would give 4 or 16 (50 % or 100 % away), so each of these fails the
count as well as the bench.

## Fault

`tests/faults/cs1_merged.patch` draws the C_S1 units with the dummy cell, which shorts their top
plates to the VSS bottom plate, while the netlist still lists C_S1. LVS then fails with "the ports C1
and VSS are shorted". The `faults` check of `signoff run signoff/prims_sky130.toml` plants it with the build
`make layout` and must see LVS fail.

## Tests

`tclsh tests/run.tcl caparray.test` checks the plan (unit counts, one centroid, a closed dummy ring),
every refused parameter just past its limit with nothing written, the netlist, the MIM count on small
cases (both net orders, the 1 % limit just passed and just missed, a missing, garbled or truncated
.mag, a missing subcell, two labels on one net) and the drawn arrays at the sensor's sizes and at the
2 µm minimum, including Magic's DRC count.
