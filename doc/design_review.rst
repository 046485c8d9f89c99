Design review table
===================

This table follows the findings of *Design review of the yarrowgen plan* and the cases of
the second review of the plan. Each row gives the failing case, its severity, the fix or the reason
for none, and the test or run that covers it. Where a part is not built yet, the row names the issue
that builds it and the pending row that keeps it open.

Findings R1 to R13
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - A body at V_S for M2 and at 0 V for M1 can't be drawn when the units share one p-well.
     - Both bodies go to the island's p-well (VSS). ``yg::pair`` refuses ``body source`` with
       interleaved units. The sizing script takes η_eff = V_S/(V_T ln 10) from the whole core in
       that connection (R28).
     - Test ``check-body`` in ``tests/pair.test``. η_eff = 1.199 at tt, 27 °C in the *SKY130 sizing
       report* (run ``tclsh sizing/size.tcl sky130``, 2026-12-23). LVS of ``yg_pair_ptat`` in
       ``signoff run signoff/prims_sky130.toml``.
   * - R2
     - high
     - CI could run past 60 minutes once the fault re-simulations are counted.
     - Every run of ``signoff run``, faults included, counts against 50 minutes on 2 cores.
     - The primitives' share is measured (R35 below). The sensor configurations are not built yet,
       and the lock cost is measured with ``yarrowgen:bench:speed``.
   * - R3
     - high
     - Five 20-period means don't fit the simulated-time budget at 330 kHz.
     - Lock is three successive 10-period means within 0.05 %, and f_PTAT(0 °C) ≥ 400 kHz.
     - The 400 kHz rule is checked at all 20 points in ``sizing/sky130.md`` (lowest 687.3 kHz, fs,
       0 °C) and by tests ``frequency-cold-just-under`` and ``frequency-cold-just-over``. The lock
       rule waits for issues 19 and 20 (``yarrowgen:bench:lock``).
   * - R4
     - medium
     - The 1 MHz ripple aliases to DC with a shift that depends on one arbitrary phase.
     - The ripple bench runs four phases and reports the worst, over whole ripple periods.
     - Not built yet (``yarrowgen:bench:ripple``).
   * - R5
     - medium
     - A lock bench that scales {vdd} again starts at 1.46 V and 2.18 V.
     - The lock bench uses {vdd} unscaled, one start a run.
     - Not built yet (``yarrowgen:bench:lock``).
   * - R6
     - high
     - Magic in batch mode and tcltest exit 0 after a failure, so ``make`` goes on with an old file.
     - ``layout/prims.tcl`` and ``tests/cases/draw_cells.tcl`` wrap every step in ``catch`` and exit 1.
       ``tests/run.tcl`` runs each test file in its own tclsh, reads its summary and exits non-zero on
       a failure, a skip or a missing summary. Every make rule deletes its target first and checks
       that it was written.
     - The ``failing_test`` fault in ``signoff/prims_sky130.toml`` (patch
       ``tests/faults/failing_test.patch``), caught by the ``faults`` check of
       ``signoff run signoff/prims_sky130.toml``. Test ``layout-drawn`` checks the exit status of a
       Magic run.
   * - R7
     - high
     - S_nom rebuilt from a patched design follows the fault and hides it.
     - S_nom and the stored lock state are committed inputs, written only by a manual target.
     - Not built yet. ``make calibrate`` comes with issue 20.
   * - R8
     - high
     - No corner reached slow, cold and low supply, where a switch is weakest.
     - ss is at 0 °C and ff at 85 °C. The sizing script checks V_REF headroom and switch resistance
       at ss, 0 °C and 0.9 × VDD.
     - ``sizing/sky130.md`` (run ``tclsh sizing/size.tcl sky130``, 2026-12-22) gives R_on 5.553 kΩ and
       the four headroom margins at that point. The primitive corners in
       ``signoff/prims_sky130.limits.toml`` take 1.62 V at ss, 0 °C, where the ``tg`` bench gives
       5.553 kΩ on the extracted ``yg_tgpair_cs`` (``signoff run signoff/prims_sky130.toml``,
       2026-12-22). Tests ``settling-just-over`` and ``ron-just-over`` cover the limits. The
       crossing runs stay open (``yarrowgen:crossings``).
   * - R9
     - high
     - A wildcard pending row hides a regression of a met row.
     - Exact rows wherever a configuration has run.
     - ``signoff/pending`` holds no ``prims_sky130`` wildcard. The ``signoff`` lock check compares the
       list with the locked one.
   * - R10
     - high
     - The calibrated error was judged without mismatch.
     - Two rows hold the calibrated error of each of the 40 Monte Carlo samples.
     - Not built yet (``yarrowgen:bench:mcslope``).
   * - R11
     - high
     - The per-lock CPU budget was far below what was measured.
     - The lock cost is measured on the schematic before any bench count is fixed.
     - Not built yet (``yarrowgen:bench:speed``, issue 20).
   * - R12
     - high
     - A plain 1:10 beta multiplier moves 7.3 %/V with VDD, because M2's drain follows VDD.
     - ``yg::pair`` takes a cascode option with M1C and M2C in their own common-centroid row.
       ``yg_pair_ptat`` is drawn cascoded.
     - Tests ``plan-centroid-cascode`` and ``layout-cascode-centroid`` in ``tests/pair.test``. LVS
       of the cascoded cell in ``signoff run signoff/prims_sky130.toml``. The cascodes now repeat
       the pair's 1:10 ratio on biases that track (R28), and the *SKY130 sizing report*, Core, gives
       the change of V_S over 0.9 to 1.1 × VDD of the whole core. ``yg::mirror`` takes the same
       option, and ``yg_mirror_f2i`` is drawn cascoded (tests ``plan-centroid-cascode-odd``,
       ``layout-centroid`` and ``layout-symmetric`` in ``tests/mirror.test``, LVS in the same run).
       The line bench of the sensor comes later (``yarrowgen:bench:line``).
   * - R13
     - medium
     - A 50 kΩ switch can't settle a large C_S2 in one phase.
     - The sizing script checks 7 R_on C_S2 against the phase time for the C_S2 it picks.
     - ``sizing/sky130.md`` gives 7 R_on C_S2 = 67.7 ns against 450 ns, with the C_S2 node of 1.742 pF. Tests
       ``settling-just-under``, ``settling-just-over`` and ``run-settling``. The ``tg_ron`` row is met
       at tt, ss and ff with 5.553 kΩ at worst (``signoff run signoff/prims_sky130.toml``,
       2026-12-22).

Findings R14 to R27, R29 and R34
--------------------------------

R14 to R22 concern the lock, the calibration and the matching budget, R23 to R27 the loop probe, R29
the charge of the switch pairs and R34 the stored lock states. Issue 6 as filed ended, and its benches
and stored states are now built by the schematics issue (19) and the lock-state issue (20). The
sizing runs named here are ``make size KIT=sky130`` and ``make size KIT=sg13g2`` of 2026-12-23 (run ids
in the *SKY130 sizing report* and the *SG13G2 sizing report*), and the signoff runs are ``signoff run
signoff/prims_sky130.toml`` of the same day.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R14
     - high
     - A start from 0 V at ff, 85 °C, 1.1 × VDD can leave V_OUT on the rail while FOUT is steady, and
       three equal windows declare lock.
     - ``locked`` is 1 only when the start also ends within 0.1 % of a reference lock from the stored
       state of the same corner, temperature and VDD.
     - Not built yet. Pending row ``yarrowgen:bench:lock`` (issues 19 and 20).
   * - R15
     - high
     - A sample's error from its 0 to 85 °C slope alone misses a bow, so a sample 4 % slow reads
       2.0 °C and is 3.97 °C off in truth.
     - Each ``mcslope`` sample is locked at 0, 50 and 85 °C and its errors come from f − f(50 °C).
     - Not built yet. Pending row ``yarrowgen:bench:mcslope`` (issues 19 and 20).
   * - R16
     - high
     - A 1:1 PMOS mirror of two 8/4 µm units a side has σ(ε) of 1.9 % at 0 °C, and the plan had no
       budget for mirror mismatch.
     - The ``mirror`` and ``subtractor`` benches print ``slope_err_pct``, δ = (358.15 ε_85 − 273.15
       ε_0)/85 of their own 0 and 85 °C points. ``yg_mirror_f2i`` serves the F2I and the core's PMOS
       mirror, and the new ``yg_mirror_sub`` is the subtractor's copy of M1, drawn by ``yg::mirror``
       with its input outside. Rows ``mirror_slope_sigma`` and ``subtractor_slope_sigma`` hold σ(δ)
       over 40 samples to 0.8 %. The *SKY130 sizing report*, Matching, adds the terms of Section 6
       against 2 %. No size had to move.
     - ``mirror_slope_sigma`` 0.447 % (largest \|δ\| 0.99 %) and ``subtractor_slope_sigma`` 0.017 %
       on the extracted cells (``signoff run signoff/prims_sky130.toml``). The sizing's 40 schematic
       samples give 0.546 % and 0.017 %, and 0.626 % for the whole slope. Tests ``slope-error-*``,
       ``spread-*`` and ``matching-*`` in ``tests/sizing.test``, and ``outside-*`` in
       ``tests/mirror.test``. The hand comparison of one sample is under Cross-checks.
   * - R17
     - high
     - ``csinv_lin`` on the extracted stage was 5.11 % at ss, 85 °C, 1.62 V, over its 5 % limit.
     - Two effects set delay × current. The inverter device that turns off conducts a crowbar
       current set by its input voltage, which takes a larger share of I than of 4I and grows steeply
       with heat, and a 0.2 µm starving device copies less current as its bias rises (DIBL of the
       diode), which lifts delay × current by 7 to 10 % from I to 4I at every corner. They cancelled at
       tt but not at 85 °C, where the falling edge's products fell from 68.1 to 62.5. With ideal
       starving sources the inverter alone spreads 19.4 % at ss_hot. The starving PMOS is now narrow
       (1.5/0.25 µm), so the slow rising edge, which spreads under 3 % at 0 and 85 °C, is about 72 %
       of the delay, and the inverter PMOS length (3.85/0.27 µm) balances ss against ss_hot
       (inverter NMOS 1.15/0.15 µm, starving NMOS 13/0.2 µm, 113 nA a stage, 91.04 ns at tt, 27 °C,
       the delay the seven-stage ring needs at 784.5 kHz). The attempts are listed under *Attempts at
       the VCO stage* below. The corner ``ss_hot`` (ss, 85 °C, 1.62 V, res and cap high)
       is now a corner of ``signoff/prims_sky130.toml``, so every primitive row holds there.
     - ``csinv_lin`` 0.68, 1.78, 0.73 and 1.88 % at tt, ss, ff and ss_hot, and every other row met at
       ss_hot (``signoff run signoff/prims_sky130.toml``, 2026-12-23). *SKY130 sizing report*, VCO
       inverter. The SG13G2 stage is issue 18.
   * - R18
     - high
     - The probe's own figures give 5.7 s for a 60 µs lock and about 10.5 s on the full schematic, so
       430 locks need 115 CPU-minutes.
     - The lock budget is 7 s on the schematic and 11 s extracted, with about 150 MOS, measured on the
       full schematic with its clock generators.
     - Not built yet. Pending row ``yarrowgen:bench:speed`` (issue 20).
   * - R19
     - high
     - A lock at ss, 0 °C from the tt state of its temperature settles C_B1 for 5.2 µs, and the window
       means disagree by 0.24 %.
     - One stored state for each corner and temperature, and a settling allowance that counts the
       core as well as the loop.
     - The allowance is in the lock cap (R42 below). The stored states are not built yet
       (``yarrowgen:bench:tempco``, issue 20).
   * - R20
     - high
     - A stuck start near 10 MHz costs about 1,550 s of CPU for 1 ms extracted.
     - A start ends as unlocked once f_PTAT has stayed above f_REF with V_OUT within 50 mV of a rail,
       or without a FOUT edge, for five loop time constants, and never runs past 1 ms.
     - Not built yet. The rule is in the reason of ``yarrowgen:bench:lock`` (issues 19 and 20).
   * - R21
     - high
     - A start 0.99 % from its reference reads up to 3.7 °C wrong and still counts as locked.
     - The start tolerance is 0.1 %, about 0.3 °C.
     - Not built yet. The reason of ``yarrowgen:bench:lock`` now gives 0.1 %.
   * - R22
     - medium
     - With C_S2 halved the windows take 83.7 µs and the faulted ``tempco`` never locks, so its slope
       is never measured.
     - Every lock runs until its windows agree, up to the lock cap of its kit, and the slope faults
       are budgeted at their slower lock.
     - The cap comes from the committed sizes (R42 below, 160 µs on SKY130). The faults are not built
       yet (``yarrowgen:fault:m2_5units``, ``yarrowgen:fault:cs2_half``).
   * - R23
     - high
     - 60 µs of lock took 25.2 s of CPU with trapezoidal integration at 2 ns, and a 5 ns step spread
       the window means by 0.5 %.
     - The bench setting is measured against a converged reference, and the block is made cheaper to
       simulate.
     - Not built yet. Pending row ``yarrowgen:bench:speed`` (issue 20, which holds the setting to R44).
   * - R24
     - high
     - The probe's cascode bias had a zero-current state of its own, and a diode start-up took 120 µs.
     - Every bias loop has a start-up path, and a kick brings the core up.
     - The core's level kick and tracking biases (R28 below) start the core from 0 V at 60 points and
       from slow ramps in the sizing. The loop's own biases come with the schematics (issue 19).
   * - R25
     - high
     - During the VDD ramp X rose to 1.5 V, I_OUT was zero and the VCO outran its clock generator, so
       the loop latched.
     - The VCO bias current is limited, or X is preset at power-up, and the ``lock`` bench ends such a
       start early.
     - Not built yet (issues 19 and 20, ``yarrowgen:bench:lock``).
   * - R26
     - high
     - C_C = 5 pF limit-cycled once the op-amp had its compensation, and 15 pF locked.
     - C_C is chosen from the loop with the op-amp pole and checked at every corner.
     - The sizing holds 15 pF and leaves out the op-amp pole (*SKY130 sizing report*, Capacitors).
       The loop's bench comes with the schematics (issue 19).
   * - R27
     - high
     - Started from the 27 °C state, a lock at 0 °C was still rising after 60 µs.
     - One stored state for each corner and temperature, read with ``.ic`` and without ``uic``.
     - Not built yet (issue 20, ``yarrowgen:bench:tempco``).
   * - R29
     - high
     - With the five primitives extracted the loop locked 4 % low, because the switch pair and its
       wiring add charge to the C_S1 node, near the 10 % limit of ``eq7`` against the drawn plates.
     - The ``charge`` bench measures the charge that each extracted switch pair adds to its node over
       its swing, and the sizing counts it in C_S2 and C_S1 (``switch_cs2_ff``, ``switch_cs1_ff`` in
       the request). With the 4/8 µm pair on C_S1 it was 19.8 fF, 9 % of the node, and would have put
       the slope about 11 % from eq. (7) with drawn plates. The F2I now has a pair of its own,
       ``yg_tgpair_f2i`` at 1/2 µm, held by the own row ``tg_f2i_ron`` (120 kΩ, so that 2 × 7 R_on C_S1
       fits one phase). The SKY130 unit fell from 100 to 98 fF, because the 1 % more current of the
       C_S2 node would have taken M1 out of weak inversion at ss, 0 °C.
     - *SKY130 sizing report*, Switch charge: 4.9 and 16.8 fF, f_PTAT 1.27 % lower, the slope
       −3.74 % from eq. (7) with node capacitances and −4.96 % with drawn plates, both within the 8 %
       that the sizing now allows. *SG13G2 sizing report*: 5.8 and 6.0 fF. ``tg_f2i_ron`` 100.9 kΩ at
       ss. Tests ``switch-*``, ``eq7-*`` and ``f2i-settling-*`` in ``tests/sizing.test``, and
       ``bench-f2i-*`` in ``tests/tgpair.test``.
   * - R34
     - high
     - An unlabelled net changes its name with a layout edit, and ngspice only warns about an ``.ic``
       line on a missing node.
     - Every net that a stored state sets is labelled, and each bench compares the state's node list
       with the netlist and fails on a difference.
     - Not built yet (issue 20, ``yarrowgen:bench:lock``).

Attempts at the VCO stage
~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt was drawn, extracted and run through the ``csinv`` bench at the four corners of
``signoff/prims_sky130.toml`` (``make layout`` and ``signoff sim signoff/prims_sky130.toml csinv``,
2026-12-23). Sizes are W/L in µm of the inverter NMOS, inverter PMOS, starving NMOS and starving PMOS;
figures are ``csinv_lin`` in %. About 300 screening runs on a schematic cell with estimated
parasitics came before attempt 1 and are not listed.

.. list-table::
   :header-rows: 1
   :widths: 8 8 40 8 8 8 8 12

   * - attempt
     - I (nA)
     - sizes
     - tt
     - ss
     - ff
     - ss_hot
     - delay at tt (ns)
   * - first
     - 108
     - 1.5/0.25, 3/0.25, 10/0.2, 10/0.2
     - 0.75
     - 3.19
     - 0.60
     - 5.11
     - 91.05
   * - 1
     - 105.5
     - 1.15/0.19, 3.85/0.25, 12.85/0.2, 8.8/0.23 (the balance of the first commit of this repair)
     - 0.61
     - 3.87
     - 1.23
     - 3.35
     - 91.03
   * - 2
     - 111.3
     - 1.15/0.16, 3.85/0.25, 12.85/0.2, 1.5/0.25
     - 1.04
     - 1.43
     - 1.07
     - 2.27
     - 91.07
   * - 14
     - 111.6
     - 1.15/0.15, 3.85/0.26, 13/0.2, 1.5/0.25
     - 0.89
     - 1.59
     - 0.74
     - 2.11
     - 91.03
   * - chosen
     - 113
     - 1.15/0.15, 3.85/0.27, 13/0.2, 1.5/0.25
     - 0.68
     - 1.78
     - 0.73
     - 1.88
     - 91.04
   * - 17
     - 114.5
     - 1.15/0.15, 3.85/0.28, 13/0.2, 1.5/0.25
     - 0.48
     - 1.97
     - 0.71
     - 1.68
     - 91.03

Twelve more attempts between 2 and 14 moved one size at a time and stayed between 1.3 and 2.6 % at
worst. Attempts with a 0.245 µm gate don't count, because the layout draws it as 0.25 µm while the
bench diode takes 0.245 µm.

Findings R28 and R30 to R33
---------------------------

These findings concern the core connection, which the repair of the PTAT core settled. Each figure
names its run: the sizing run is ``tclsh sizing/size.tcl sky130`` (through ``make size``) and the
comparison run is ``tclsh sizing/compare.tcl`` (through ``make compare``), both of 2026-12-23, and
both power the core and its loop up from 0 V at the 5 corners, at 0, 27, 50 and 85 °C and at 0.9, 1.0
and 1.1 × VDD.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R28
     - high
     - On SG13G2 M1's V_GS falls to about 50 mV at ff, 85 °C, so a plain diode leaves M1 under
       4 V_T, a diode through the cascode leaves M1C in triode, and no fixed cascode bias serves
       every point.
     - The core is a level-shifted diode: a follower from M1C's drain drives G, M1's V_DS is set
       by the cascode bias, M1C:M2C repeat the pair's 1:10 ratio, and both cascode biases track
       (PMOS and NMOS diodes fed from G). A capacitor from M1C's drain to G keeps the local loop
       stable.
     - *Core connection on SKY130 and SG13G2* (run of 2026-12-23 with the SG13G2 sizes of its
       request): the plain diode fails 27 of 60 points on SG13G2 (M1 65.4 mV short at ff, 85 °C,
       0.9 × VDD), the diode through the cascode fails all 60 (M1C 97.8 mV short), and the
       level-shifted diode passes all 60 points on both kits (least margin 21.3 mV on SKY130,
       23.9 mV on SG13G2). The saturation check and its cases are in
       ``tests/core.test``.
   * - R30
     - high
     - The device that drives M1's gate sits at V_DS = V_GS of M1 and can't meet 4 V_T.
     - The driver is named (``ms``, the follower's sink) and held instead to M1's V_DS within
       10 mV of its target, the source of a replica of M1C at M1's current with its drain where
       M2C's drain is.
     - *SKY130 sizing report*, Core: at most 2.63 mV off, at ss, 0 °C, 0.9 × VDD. Tests
       ``driver-just-inside``, ``driver-just-outside`` and ``driver-just-outside-below``.
   * - R31
     - high
     - The saturation check stopped at the core, while V_OUT and X set the loop devices.
     - The check holds the subtractor, the F2I device and the VCO bias at lock, with X at V_REF and
       V_OUT from a replica of the VCO input at its lock current. The VCO input is a PMOS with its
       gate at V_OUT, as in the paper's eq. (5), so V_OUT sits far above 8 V_T.
     - *SKY130 sizing report*, Core: V_OUT is at least 743.7 mV at ff, 85 °C against
       8 V_T = 246.9 mV, and every loop device keeps 4 V_T (least margin 21.0 mV, ``mpf``). The lock
       current is provisional until the schematic locks (issue 19).
   * - R32
     - high
     - A check at nominal VDD only misses the SKY130 M1 branch at 1.62 V.
     - Every point is run at 0.9, 1.0 and 1.1 × VDD, and the PMOS mirror is wide-swing.
     - *SKY130 sizing report*, Core: every device passes at 0.9 × VDD at all 20 points. The
       change of V_S over 0.9 to 1.1 × VDD is reported there.
   * - R33
     - medium
     - The C_C that locked (15 pF) breaks the capacitor budget.
     - The area check counts C_C = 15 pF. C_B1 drops to 5 × C_S2 and C_B2 to 1 pF.
     - *SKY130 sizing report*, Capacitors, supply and area: 14520 µm² against 15,000 µm². On
       SG13G2 the plates need 19523 µm² with MIM (*Core connection on SKY130 and SG13G2*,
       Budgets), which the SG13G2 sizing must win back (issue 4).

Findings R35, R36, R39, R40 and R42
-----------------------------------

These findings concern CI's time budget and the committed sizes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R35
     - high
     - CI took 39 minutes with the primitives alone, 30 of them in the two sizing runs, whose 1 s
       VDD ramps no core count shortens, and the ``failing_test`` fault ran the own tests of both
       kits again inside each primitive configuration.
     - The sizing files are committed, and CI runs ``make size-check`` in place of the sizing. The
       fault runs ``make check TESTS=kit.test YG_KITS=KIT`` alone. ``make test`` runs the own tests,
       both size checks and both layouts as parallel make jobs, and the test runner starts one file
       a core. The slow ramps step at half of their last window, and the sizing counts its cores
       without the ``OMP_NUM_THREADS`` of its ngspice runs, which had made every SKY130 run after the
       first go one at a time.
     - ``.ci/run`` and ``make test`` print the seconds of every step, and the README gives the
       figures of a clean-clone run under ``taskset -c 0,1``: 185 s in all for main at f0326e8,
       2026-12-23, of which 106 s are the two primitive configurations, their fault runs taking 15 s
       and 12 s. With the ``ss_hot`` corner and the 40-sample rows of R16 the run of main at c62a0b0
       took 276 s, 168 s of them in the two configurations. *Time step of the slow VDD
       ramps* compares the new step with the old one at all 40 slow points of both kits.
   * - R36
     - medium
     - ``yg_caparray_16x2`` was drawn on SG13G2 with C_S2:C_S1 = 12:2, and any count in a cell name
       goes stale at the next sizing.
     - The sensor's cells are named by role on both kits: ``yg_pair_ptat``, ``yg_mirror_f2i``,
       ``yg_caparray_cs``, ``yg_tgpair_cs``, ``yg_csinv_vco`` and ``yg_corebias``. The cells at more
       sizes keep sizes in their names.
     - Both primitive configurations sign off the renamed cells (``signoff run
       signoff/prims_sky130.toml`` and ``signoff/prims_sg13g2.toml``, 2026-12-23).
   * - R39
     - high
     - A size check that repeats only eqs. (4) to (7) and one operating point passes an edited script,
       kit file or request, and SKY130 had no request.
     - Each committed file records the sha256 of every input of its run (``size.tcl``, ``core.tcl``,
       ``kit.tcl``, the kit file, the request, every model file the decks include and the text of
       ``ngspice -v``), and the check names the input that differs. SKY130 has
       ``sizing/sky130.req``. ``make size`` is phony, and the size check is a step of ``make test``,
       never a prerequisite of ``make layout``.
     - Tests ``committed-inputs``, ``input-script``, ``input-kit-file``, ``input-request``,
       ``input-model``, ``input-ngspice``, ``input-request-added`` and ``input-model-dropped`` in
       ``tests/sizecheck.test``, on both kits. The ``cs1_merged`` fault still builds its layout from
       the committed sizes.
   * - R40
     - high
     - A value edited by hand (C_C from 12.5 to 18 pF) or a merge of two sizings passes a check that
       looks only at the tt operating point.
     - Each file carries the sha256 of its body, the three files share one run id, and the check fails
       on a body that doesn't match, on files of two runs, on a key that is missing, repeated, not a
       number or different between the ``.spice`` and the ``.tcl``, and on a value that the arithmetic
       of eqs. (4) to (7) does not give.
     - Tests ``moved-raw``, ``moved-iptat``, ``moved-vs`` (a value moved by 0.2 %, with and without
       new hashes, through ``make size-check``), ``moved-cc``, ``body-edited``, ``two-runs``,
       ``file-*``, ``key-*`` and ``tolerance-*`` in ``tests/sizecheck.test``.
   * - R42
     - high
     - A lock cap of 150 µs is too short for the C_S2 fault at the committed sizes (157 and 173 µs).
     - The sizing computes the cap from the committed sizes and writes it as ``yg_lock_cap_us``, with
       the faulted frequency and the time constant beside it, and the size check repeats its
       arithmetic.
     - 160 µs on SKY130 and 180 µs on SG13G2 in the sizing reports, Lock cap (runs
       ``sky130-20261223T231305Z`` and ``sg13g2-20261223T231307Z``). Tests ``lock-cap-*`` in
       ``tests/sizing.test``. No bench reads the cap yet (``yarrowgen:bench:lock``).

Review of the core connection
-----------------------------

One reviewer who had no part in the core read only the specification, the issue and *Core connection
on SKY130 and SG13G2* as it stood before the fixes below, rebuilt the core from that report, and
worked start-up, headroom, the biases, DIBL, stability and the extra current with decks of its own.
It found no fault in the headroom claims, the cascode biases, the stability of the level-shift loop
(phase margin 59.5 to 63.4° on SKY130, 96 to 107° on SG13G2) or the current figures.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - F1
     - high
     - On SKY130 a 1 s VDD ramp at 0 °C left 13 of 15 points at zero current: leakage pulled PG low
       while the cascode biases were still off, the kick's sense read that as a running core and
       ended the one-shot kick, and the zero-current state is stable at 0 °C.
     - The kick is a level: an NMOS follower from VDD drives G while its gate SUB is high, a small
       PMOS on PG pulls SUB up, and an NMOS on CG, which rises only once the whole bias chain runs,
       pulls it down. A first try with the pull-down on G ended the kick as soon as G rose, before
       the biases came up, and left the fast power-up at tt, 27 °C at zero current (test
       ``power-up-equals-dc``).
     - Every sizing run now ramps VDD over 100 ms and 1 s at 0 and 27 °C and 0.9 and 1.1 × VDD at the
       5 corners and needs V_S within 1 % of the fast power-up 1 ms later (*SKY130 sizing report*,
       Start-up from slow VDD ramps; both kits in *Core connection on SKY130 and SG13G2*). Tests
       ``slow-just-inside``, ``slow-just-outside``, ``slow-start-voltage`` and ``slow-failed-run``.
   * - F2
     - high
     - On SG13G2 V_S moved 2.7 to 3.9 %/V over 0.9 to 1.1 × VDD at ss, because the two PMOS devices
       of the M1 branch held 4 V_T but, in moderate inversion, carried only 86 to 88 % of their
       saturated current.
     - The core's V_S is held to half of the ``line`` row, 0.5 %/V, at every corner and
       temperature. SG13G2 sizes moved to a 0.8/10 µm mirror and a 0.2/10 µm follower.
     - SKY130 passes (*SKY130 sizing report*, Core). SG13G2 passes at 0.368 %/V at worst with a
       cascode unit of its own (*SG13G2 sizing report*, row R12 of the SG13G2 primitives below). Tests ``line-just-under``, ``line-just-over`` and
       ``line-falling``.
   * - F3
     - medium
     - The report gave no V_OUT, and 8 V_T is not the true floor, which is V(XS) + 4 V_T.
     - Both reports give V_OUT over every point; the ``mnsc`` row of the saturation check is the
       floor V(XS) + 4 V_T.
     - *SKY130 sizing report*, Core; *Core connection on SKY130 and SG13G2*. Test ``vout-orders``.
   * - F4
     - low
     - The comparison report did not define the gate driver's target, left ``ms`` out of its tables,
       and gave the SG13G2 follower current as about twice I_PTAT against 2.0 to 3.6 × simulated.
     - The target is defined in both reports, the least V_DS of ``ms`` is listed, and the follower
       figure is gone in favour of the sink's size.
     - *Core connection on SKY130 and SG13G2*, More than saturation.
   * - F5
     - low
     - The nets S1, GK and VIN had no meaning in the circuit table.
     - They are named as ammeter nodes tied by 0 V sources to VSS, G and VBN.
     - *Core connection on SKY130 and SG13G2*, Circuit.

Second review of the plan
-------------------------

Both cases hold for the plan as written. Neither part is built yet, so each rule stands in the
description of its pending row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - case
     - failing case
     - fix
     - covered by
   * - 1
     - A loop stuck at a steady wrong frequency (V_OUT on the rail, C_S1 not charging fully) gives
       three equal 10-period means, so ``locked`` = 1.
     - ``locked`` = 1 only when the final f_PTAT is also within 1 % of the f_PTAT that the same corner,
       temperature and VDD reach from the stored lock state.
     - Not built yet (``yarrowgen:bench:lock``).
   * - 2
     - ``mcslope`` takes the error from the 0 to 85 °C slope alone. A bow of +1.97 °C at 0 °C against
       the 50 °C trim and a slope 4 % low give 2.0 + 1.97 = 3.97 °C, while the bench reports 2.0 °C.
     - Each sample is also locked at 50 °C, and its errors at 0 and 85 °C come from f − f(50 °C). The
       40 extra locks go into the CI budget.
     - Not built yet (``yarrowgen:bench:mcslope``).

Cross-checks of reported figures
--------------------------------

You can compare each figure that ``signoff`` does not re-simulate with a second calculation or run.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - figure
     - reported
     - second value
     - second run
   * - eq. (7) slope with η = 1
     - 2116.5 Hz/°C (``sizing/sky130.md``)
     - 2116 Hz/°C by hand
     - hand calculation in the report, test ``slope-hand``
   * - V_S slope at tt
     - 229.1 µV/°C from the whole core's points in the *SKY130 sizing report*, (84.74 − 65.27) mV
       over 85 °C
     - 234.4 µV/°C, least-squares fit of ΔV_GS of the extracted pair alone, whose drains sit
       apart, so about 2 % apart is expected
     - ``pair`` bench in ``signoff run signoff/prims_sky130.toml``, 2026-12-22
   * - I_PTAT of the whole core at tt, 27 °C
     - 124.39 nA as V_S/R_S2 (71.423 mV over 574.2 kΩ, the C_S2 node of 1.7416 pF)
     - 124.40 nA through an ammeter in M1's source
     - ``make size``, 2026-12-23 (values ``p27_100_s2`` and ``p27_100_im1`` of the tt run)
   * - operating point read at the end of a power-up
     - every node of the core and loop at tt, 27 °C, 1.8 V after 60 µs
     - a DC solution started from those nodes: V_S within 0.05 mV and every node within 2 mV
     - test ``power-up-equals-dc`` in ``tests/core.test``
   * - ``slope_err_pct`` of one mirror sample
     - −0.37144 % printed by the ``mirror`` bench for sample 1 at tt, from ε_0 = −1.55295 % and
       ε_85 = −1.27254 %
     - −0.37144 % by hand, (358.15 × −1.27254 − 273.15 × −1.55295)/85; a swapped pair of
       temperatures would give +0.65 %, and a factor of 2 shows at once
     - ``signoff sim signoff/prims_sky130.toml mirror --samples 40``, 2026-12-23, and test
       ``slope-error-hand``
   * - σ(δ) of the mirrors
     - 0.447 % (``yg_mirror_f2i``) and 0.017 % (``yg_mirror_sub`` against M1), extracted, 40 samples
     - 0.546 % and 0.017 % on the schematic in the sizing's own 40 samples, and 0.437 % and 0.021 %
       for the bare devices
     - ``signoff run signoff/prims_sky130.toml`` and ``make size KIT=sky130``, 2026-12-23
   * - charge of the F2I switch pair on C_S1
     - 4.9 fF from the ``charge`` bench on the extracted ``yg_tgpair_f2i`` at tt
     - 1.2 fF of channel and overlap charge from the same bench on the schematic pair, plus 2.0 fF of
       wiring to node C in the extracted netlist, leaves 1.7 fF for 1.74 µm² of drain junction and
       14.3 µm of its edge, about 1 fF/µm², the size of a junction in this kit
     - ``signoff sim signoff/prims_sky130.toml charge`` and the bench on the schematic pair, 2026-12-23
   * - R_on of the chosen switch near V_REF
     - 5.553 kΩ by the 1 µA probe (``sizing/sky130.md``)
     - 5.167 kΩ from the last decade of settling of the wired C_S2 (1.7248 pF), which reaches 0.1 % in 42.3 ns
     - ``make ron-settling``, 2026-12-23, which writes the kit's ``.lib`` line from ``PDK_ROOT`` into
       ``build/sky130/ss.lib.spice`` and runs ``ngspice -b doc/checks/ron_settling.spice``
   * - ``caps`` ratio C_S2/C_S1
     - 8.0052 at tt (``caps`` bench on the extracted array)
     - 8.0000 from the MIM area and perimeter of each net
     - ``tclsh checks/mim_count.tcl``, see ``doc/caparray_sky130.md``, 2026-12-22
   * - ``tg`` on-resistance at ss
     - 5.553 kΩ (``tg`` bench on the extracted ``yg_tgpair_cs``)
     - 5.553 kΩ in the sizing probe and 5.167 kΩ from settling, above
     - ``signoff run signoff/prims_sky130.toml`` and the sizing run, 2026-12-22
   * - ``csinv`` stage delay at I, tt
     - 91.05 ns (``csinv`` bench on the extracted ``yg_csinv_vco``)
     - an extracted seven-stage ring at the same bias ran at 786 kHz, against 1/(14 × 91.05 ns) = 784.5 kHz
     - a ring deck on the ``signoff extract`` netlist, 2026-12-22
   * - C_S2
     - 1.5995 pF of MIM plate from the kit formula
     - the same within 0.001 % from an AC run of 16 unit instances
     - ``tclsh sizing/size.tcl sky130``, 2026-12-22
   * - operating point of the size check at tt, 27 °C
     - V_S 71.4233 mV, I_PTAT 124.391 nA, f_PTAT 752.174 kHz on SKY130; V_S 65.8003 mV, I_PTAT
       87.055 nA, f_PTAT 643.985 kHz on SG13G2 (``make size-check``)
     - by hand from the committed V_S, node capacitances and V_REF: 71.4233 mV × 1 MHz × 1.7416 pF
       = 124.39 nA and (1.7416/0.2205) × (1 MHz/0.75 V) × 71.4233 mV = 752.2 kHz; 65.8003 mV × 1 MHz
       × 1.3230 pF = 87.05 nA and (1.3230/0.2253) × (1 MHz/0.6 V) × 65.8003 mV = 644.0 kHz, the last
       digits set by the rounding of the committed capacitances
     - ``make size-check`` against the runs ``sky130-20261223T231305Z`` and
       ``sg13g2-20261223T231307Z``
   * - lock cap
     - 158.9 µs on SKY130 (8 × 8.947 µs + 87.3 µs), 160 µs after rounding, in the *SKY130 sizing
       report*, Lock cap
     - 157 µs in *Design review of the yarrowgen plan*, R42, for an f_PTAT(0 °C) of 696 kHz against
       687 kHz now.
       The formula is held by hand in test ``lock-cap-hand`` (15 pF × 1.25 × 23.5382 mV/(350 kHz ×
       0.2 pF × 0.75 V) = 8.4065 µs, 152.97 µs in all)
     - ``make size KIT=sky130``, run ``sky130-20261223T231305Z``

Weaknesses found while building
-------------------------------

These cases came up while the primitives were built. None of them fails a row of the primitive
configuration, and each is carried to the part that will show it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - case
     - what was seen
     - where it goes
   * - mirror mismatch
     - A 30-sample mismatch run of the ``mirror`` bench at tt gave about 2 % σ of ratio error for
       ``yg_mirror_f2i`` (two 8/4 µm units a side), against the 1 % limit of a row that is judged
       without mismatch (``signoff sim`` with ``--samples 30``, 2026-12-22).
     - The Monte Carlo rows of the sensor (``yarrowgen:bench:mcslope``). Larger units or a lower
       gm/I_D in the mirrors are the levers.
   * - cascode bias of the pair
     - No fixed cascode gate bias keeps both M1C and M2C with 4 V_T of V_DS at all 20 points, while
       each point had a window of at least 12.5 mV (sizing run of 2026-12-22 before the repair).
     - Mended by the repair of the PTAT core: both cascode biases track (R28).
   * - wiring of the capacitor array
     - The extracted array carries about 9.8 fF of wiring a unit, 10 % above the MIM plates
       (``doc/caparray_sky130.md``). It leaves the ratio alone but raises I_PTAT.
     - Taken into the sizing as ``unit_wiring_ff``, which moved the pair from W 16 to W 17 µm.
   * - weak inversion of the VCO starving devices
     - The starving PMOS of ``yg_csinv_vco`` reaches IC 1.26 at 4I, and no practical size brings it under
       0.1 with this model (0.46 at 400/0.25 µm). The starving NMOS keeps IC under 0.1 at the tt lock
       bias (0.094 at 4I), but at ff, 85 °C the ring needs about 161 nA and the NMOS then reaches 0.112
       (gm/I_D runs over the 20 points and the ``csinv`` bench, 2026-12-22, recorded in
       ``sizing/sky130.md``). The ``csinv_lin`` row is met at tt, ss and ff.
     - The VCO of the sensor (issues 19 and 20). Its line and tempco rows show whether the PMOS in
       moderate inversion costs linearity in the loop. The stage was sized again for ``ss_hot`` (R17):
       the starving NMOS (13/0.2 µm) keeps IC under 0.1 up to 4I (worst 0.086), and the narrow starving
       PMOS (1.5/0.25 µm) is at IC 1.12 at worst. Its rise and fall times now differ (130 and 52 ns at
       tt), so the ring runs near 53/47 % duty, which the clock generator of issue 19 must take.
   * - mirror mismatch, now held
     - Most of the 2 % σ of ratio error above falls as 1/T and is trimmed away; the slope part is
       0.447 % σ for ``yg_mirror_f2i`` (R16).
     - Rows ``mirror_slope_sigma`` and ``subtractor_slope_sigma``.
   * - weak inversion of M1 at ss, 0 °C
     - M1's inversion coefficient is 0.0996 at ss, 0 °C against the limit of 0.1. With the switch
       charge counted on C_S2 and the 100 fF unit, the core's 1 % more current took M1 over the limit,
       so the unit fell to 98 fF (R29). About 0.4 % more current than the sizing counts would do the
       same (*SKY130 sizing report*, Weak inversion and the frequency plan).
     - Kept as it is. A wider pair unit would break the 4,000 µm² goal of ``yg_pair_ptat`` (3944.8 µm²
       drawn), so the sensor's own ``tempco`` rows will show whether M1 near IC 0.1 costs linearity.
   * - operating point of the subtractor bench
     - The ``subtractor`` bench sets CG so that M1's drain sits at 0.25 V, while in the core the
       tracking bias puts it near 0.15 V, and it holds the sink's drain at VDD/2 rather than at V_OUT
       of a lock.
     - The ratio error under mismatch is set by M1 and the sink, which both stay saturated, so the
       slope figure stands. The sensor's ``mcslope`` rows see the real point.
   * - core's PMOS mirror at its own point
     - ``yg_mirror_f2i`` serves the F2I and the core's 1:1 PMOS mirror, and its 40-sample row is held
       at the F2I point only. In the core its error enters V_S through ln 10.
     - The matching table of the sizing report takes the same figure divided by ln 10 (0.237 % on
       the schematic). The ``core`` bench has no mismatch row yet (issue 18).
   * - switch charge as a request value
     - The sizing counts the switch pairs' charge from the request, measured once by the ``charge``
       bench. A change of either pair's layout moves the charge without a new sizing run.
     - Rows ``switch_cs1_charge`` and ``switch_cs2_charge`` hold the extracted figures at tt within
       10 % of the request's values on both kits.

Review of the matched-unit array
--------------------------------

These cases come from the review of the pair, the mirror and the capacitor array that the repair of
the matched-unit array answers. Each signoff figure below is from ``signoff run
signoff/prims_sky130.toml`` of 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - A1
     - medium
     - ``yg::pair::draw`` (266 lines) and ``yg::mirror::draw`` (298 lines) drew the same array twice,
       and each netlist came from a loop of its own, so layout and netlist followed two sources.
     - ``yg::array::mos`` draws both from a plan and a connection table in named steps (units,
       frame, place, ring, tracks, wires, dummies, joins, labels), and writes the netlist from the
       same table. ``yg::caparray`` uses its plan, centroid, dummy-ring, placement and netlist
       steps. No proc of ``tcl/yarrowgen/`` is longer than 80 lines.
     - Tests ``netlist-several``, ``layout-devices`` and ``centroid-several`` in
       ``tests/array.test``. LVS of every pair, mirror and array cell in signoff.
   * - A2
     - high
     - ``yg::pair {kit sky130 name p5 ratio 10 units1 1000 w 17 l 2}`` drew for over two minutes and
       left ``p5_unit.mag`` and ``p5_dummy.mag`` in the output folder when it was stopped.
     - The pair refuses more than 40 units of M2, and the array more than 128 units a device, 48
       slots a row, 16 rows or 1000 µm a side. Every cell is drawn into a scratch folder and moved
       into the output folder only when it is whole.
     - Test ``refused-oversize`` in ``tests/pair.test`` (refused in under 2 s, no file), tests
       ``bound-*``, ``frame-*-bound`` and ``layout-refused-long`` in ``tests/array.test``.
   * - A3
     - low
     - ``make KIT=nokit`` stopped on a missing make rule.
     - The Makefile stops with a message that names the kits it knows.
     - Test ``make-unknown-kit`` in ``tests/kit.test``.
   * - A4
     - medium
     - Every primitive was signed off at the sensor's sizes only.
     - ``signoff/prims_sky130.toml`` holds two or three more cells of every primitive at the corners
       of its generator's range, drawn from source by ``layout/sizes_sky130.tcl``.
     - DRC, LVS and pex of every cell in signoff.
   * - A5
     - medium
     - At the large ends of their ranges, ``yg::tgpair`` (W 20 µm, L 20 µm), ``yg::csinv`` (long,
       wide devices) and ``yg::corebias`` (MIMs taller than the NMOS row) left diffusion more than
       15 µm from a tap (LU.2, LU.3). Magic's full rules and the signoff DRC found it once the more
       sizes were drawn.
     - A tap column on the switch pair's axis, a tap column in each inverter row, and the core bias's
       middle VSS band kept under the MIMs, each only where a strip lies more than 14 µm from a tap.
       Sizes that no tap can still reach are refused, naming the width. The sensor's cells are
       unchanged (their written files compared byte for byte).
     - Tests ``layout-axis-taps`` in ``tests/tgpair.test``, ``layout-drc-long`` and
       ``layout-refused-reach`` in ``tests/csinv.test``, ``layout-drc-wide`` and
       ``layout-refused-reach`` in ``tests/corebias.test``. DRC of ``yg_tgpair_long``,
       ``yg_csinv_large`` and ``yg_corebias_large`` in signoff.

SG13G2 primitives
-----------------

These rows come from drawing the five primitives and the core bias on SG13G2 with the same procs as
on SKY130. The sizing figures are from the run ``tclsh sizing/size.tcl sg13g2 -request
sizing/sg13g2.req`` (through ``make size KIT=sg13g2``) and the signoff figures from ``signoff run
signoff/prims_sg13g2.toml``, both of 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R8
     - high
     - A transmission gate on SG13G2 measured 54 kΩ at ss, 0 °C, 1.08 V, over the 20 kΩ row.
     - The SG13G2 corners take ss at 0 °C and 1.08 V, and the sizing picks the switch there
       (``wn`` 2, ``wp`` 4, ``l`` 0.15 µm). It also picks V_REF there: 0.6 V, the highest candidate
       whose four headroom margins all keep 25 mV.
     - ``tg_ron`` is 9.01 kΩ at worst on the extracted ``yg_tgpair_cs`` (ss). The *SG13G2 sizing
       report* gives R_on and 7 R_on C_S2 against the phase at ss, 0 °C, 0.9 × VDD, and the V_REF
       candidates with their margins. Tests ``vref-*`` in ``tests/sizing.test``.
   * - R12
     - high
     - At 1.08 V the M1 branch of the SG13G2 core left its PMOS devices little headroom, and V_S moved
       0.98 %/V with VDD against the core's 0.5 %/V share of the ``line`` row. Its cause was M2C's
       drain, which follows VDD through the PMOS mirror's gate.
     - The cascodes M1C and M2C take a size of their own, 0.3/7.5 µm, whose gain in moderate
       inversion lets X2 follow PG less, with a higher NMOS cascode bias to keep M1's V_DS. The pair
       area counts them at that size, and ``yg::pair`` draws them so (``cascode_w``,
       ``cascode_l``).
     - *SG13G2 sizing report*: 0.368 %/V at worst (ss, 27 °C), every device at 4 V_T or more at all
       60 points, least margin 23.9 mV. The ten earlier sizes are in *SG13G2 attempts at the line
       share* (``make attempts KIT=sg13g2``). Tests ``casc-*``, ``area-*`` and
       ``values-cascode-rows`` in ``tests/sizing.test``.
   * - R30
     - high
     - With the first SG13G2 sizes M1's V_DS was 11.0 mV off its target at ff, 85 °C, 1.1 × VDD, and
       the ``core_m1_err`` row on the drawn cells gave 11.04 mV.
     - The same cascode size raises M1C's gain, which holds M1's drain.
     - *SG13G2 sizing report*: −7.47 mV at worst. ``core_m1_err`` is 7.47 mV on the extracted pair,
       mirror and core bias (ff).
   * - R33
     - medium
     - The SG13G2 plates needed 19,523 µm² against 15,000 µm² with C_C = 15 pF.
     - C_C is 12.5 pF, held by the loop check to the time constant that 15 pF gives SKY130 at its
       fastest point (4.4 µs), C_B1 is 4 × C_S2 and C_B2 0.5 pF. I_PTAT moves to 85.6 nA with 12
       units of C_S2.
     - *SG13G2 sizing report*, Capacitors, supply and area: 14,778 µm². Tests ``loop-fastest``,
       ``loop-floor-just-under`` and ``loop-floor-just-over`` in ``tests/sizing.test``.
   * - S1
     - high
     - The array's inner tap bands on SG13G2 were tap diffusion alone, because metal1 crosses them,
       and the kit's deck refused them (LU.d1, LU.d: no tie Activ more than 6 µm beyond a Cont).
     - Where the kit's bands carry metal1, each band takes a track slot of its own between the
       tracks of the row below and those of the row above, so no wire crosses it, and it carries
       contacts and metal1 along its length like the ring.
     - Tests ``frame-band-slot``, ``layout-bands`` and ``band-gaps-*`` in ``tests/array.test``.
       DRC of every pair and mirror cell in signoff.
   * - S2
     - high
     - The pair bench held M1 as a diode at its own drain. On SG13G2, where M1's V_GS falls to about
       50 mV, that left M1 out of saturation and gave 3.2 % of ``pair_ptat_nl`` on the schematic at
       tt.
     - The bench drives G from M1C's drain through an ideal amplifier, as the core's level
       shifter does, so that M1's drain is set by its cascode on both kits.
     - ``pair_ptat_nl`` is 0.299 % on SG13G2 and 0.090 % on SKY130 in signoff (SKY130 gave 0.111 %
       with the old bench).
   * - S3
     - medium
     - The SG13G2 VCO stage at the SKY130 sizes (starving devices 10/0.2 µm) gave 5.49 % of
       ``csinv_lin`` at ss, 0 °C, 1.08 V, over the 5 % row.
     - The SG13G2 request gives the starving devices 4/0.5 µm. Shorter devices showed DIBL, and
       larger ones loaded the inner nodes (schematic runs of the ``csinv`` bench at 4/0.5, 4/1, 2/2,
       10/1 and other sizes).
     - ``csinv_lin`` is 4.03 % at worst (ss) on the extracted ``yg_csinv_vco`` in signoff.
   * - S4
     - medium
     - The kit formula of the SG13G2 MIM left out the edge capacitance of ``cap_cmim`` (CJSW =
       40 aF/µm), and the simulated C_S2 was 1.30 % above it, over the sizing's 1 %.
     - ``mim_dw_um`` is 0.053 µm, 2 CJSW/CA.
     - *SG13G2 sizing report*: −0.006 %.
   * - S5
     - medium
     - Magic's SG13G2 rule MIM.e counts a top plate's own TopMetal1 as unrelated metal. The kit's
       own ``cap_cmim`` of 2 µm with no wiring gets 4 such errors, and so do the array and the core
       bias, while the kit's KLayout MIM.e passes them.
     - No rule is left out of the own tests, so their Magic DRC cases fail on SG13G2.
     - Listed as known misses ``yarrowgen:miss:test.caparray.layout-drc`` and the four
       ``yarrowgen:miss:test.corebias.layout-drc-*`` rows. DRC of every cell in signoff.
   * - S6
     - low
     - The smallest MIM side that MIM.a allows (1.14 µm) holds no Vmim, so DRC fails MIM.h and LVS
       loses the plate.
     - ``mim_min`` is 1.54 µm on SG13G2.
     - Tests ``check-mim-minimum`` and ``check-mim-least`` in ``tests/corebias.test``, the side
       limits in ``tests/caparray.test``.
   * - S7
     - medium
     - The sizing's estimate of the pair's area undercounts the drawn cell (3829 µm² against
       4120 µm² with 0.4/8.5 µm cascodes), because the cascodes' length sets the pitch of every
       column, and the drawn cell was over the plan's 4,000 µm².
     - The cascodes are 0.3/7.5 µm, which also moves V_S less with VDD, and both primitive
       configurations hold the drawn ``yg_pair_ptat`` to 4,000 µm² as a goal.
     - The ``goals`` check of both configurations: 3944.8 µm² on SKY130, 3677.7 µm² on SG13G2. The
       0.4/8.5 µm row stands in *SG13G2 attempts at the line share*.
   * - S8
     - medium
     - The capacitor budget is checked on the MIM plates, while the drawn arrays are much larger than
       their plates: ``yg_caparray_cs`` is 4730.2 µm² on SKY130 for about 1,700 µm² of plates, and
       8842.8 µm² on SG13G2 for about 2,400 µm², where TopMetal1 lines and spaces are 1.64 µm.
     - None in this issue. The block's ``area`` row judges the drawn area once the block is laid out.
     - ``fll_sky130:*`` and ``fll_sg13g2:*`` in ``signoff/pending``. Figures from both signoff runs.
   * - S9
     - low
     - What the kit's Magic generators and start-up file do on SG13G2: the start-up file sets
       Magic's units to microns, the ``cap_cmim`` generator writes its cell in lambda units, draws
       no bottom-plate contact unless asked (``upcontact 1``), labels ports unless told not to, and
       centres its plate, so a side of an odd number of 5 nm steps (8.165 µm) comes out one step
       larger. Its MOS generator draws via1 and metal2 on every terminal unless told not to. The
       kit's deck refused none of the generators' devices, so no ``tool:`` row was needed.
     - Each proc switches Magic to internal units, the cell reader honours ``magscale``, the kit
       file passes ``upcontact 1 doports 0`` for the MIM and ``viasrc 0 viadrn 0 viagate 0`` for the
       MOS generators, and the sizing rounds MIM sides to 10 nm (8.11 µm on SG13G2, 6.92 µm on
       SKY130, both unchanged by it).
     - Tests ``rects-lambda``, ``rects-half-lambda`` and ``rects-bad-scale`` in
       ``tests/draw.test``. DRC and LVS of every cell in signoff.
