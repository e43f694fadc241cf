Design review
=============

This is the project's one record of the design review of the plan ('Design
review of the crenel plan'). Each finding has a row that gives the case that
failed, its severity, the fix, and what covers it today: a test, a signoff row
or check, or a make target. Where nothing covers it yet, the row names the
step of the plan that will build it ('Crenel: architecture', section Order of
work) and its key in ``signoff/pending``.

The figures in the failing-case column are the review's, from the finding of
the same number. A ``todo:`` key leaves ``signoff/pending`` when its item is
built, and the row here is updated in the same commit.

The review graded R1 to R10, R14 to R18, R22 and R31 to R35 as serious, and
R19, R23 and R30 as minor. It gave no grade to S1 to S5, R11 to R13, R20 and
R21, so the grades given to those rows are the project's, not the review's.
The review's R24 to R29 have no rows here yet.

crenel_rx's figures below are from its extracted layout (capacitance only) in
the signoff run of 19ff2ae, unless a row says they are from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 24 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R1. Pre-driver on ``vdd`` cannot steer the HV output pair
     - At ``slow`` and -40 C an ``sg13_hv_nmos`` needs about 0.96 V of gate
       drive, so gates driven from 1.08 V leave the tail almost no headroom.
       A pair wide enough to make up for it is too slow to drive in one bit.
     - serious
     - A level shifter to ``iovdd`` and an HV pre-driver with at least 2 V of
       gate swing. ``tx_iovdd_ma`` is budgeted at 16 mA.
     - Step 8 (crenel_tx): rows ``tx_swing_mv`` and ``tx_errors`` at ``slow``
       and -40 C, and the headroom working in ``specs/crenel_tx.yaml``.
       Pending under ``todo:cell:crenel_tx``.
   * - R2. Receiver cannot take both input common modes
     - With the loads on ``vdd``, a 2.9 V common mode puts the pair's source
       above its drains, so it has no gain. At 1.2 V, ss and -40 C the
       degenerated tail is left about 0.25 V.
     - serious
     - A first stage with loads on ``iovdd``, then a level-shifting stage to
       CML on ``vdd``, with a PMOS pair added where 1.2 V needs one. The high
       common mode is ``vddio`` - 0.3 V.
     - Row ``rx_errors``: no error at either common mode, every corner and
       temperature, on the extracted layout; the headroom working is in
       ``specs/crenel_rx.yaml``.
   * - R3. Driver swing and current rows exclude each other
     - At rppd's bcs corner the back-termination is 47 ohm, so 500 mV needs
       10.6 mA of tail. The current row caps it near 11.8 mA, and a tail
       mirrored from an 80 to 120 uA bias spans 1.5 to 1, so no mirror ratio
       meets both rows.
     - serious
     - crenel_ibias makes V/R on rppd, so the tail tracks the
       back-termination. Every bench that needs a bias uses the extracted
       crenel_ibias.
     - Now: row ``ibias_iout_ua`` at every corner and temperature, and
       ``tests/test_ibias.py::test_iout_against_hand_calculation``. Step 8:
       rows ``tx_swing_mv`` and ``tx_iovdd_ma`` with crenel_ibias in the
       bench. Step 11: ``demo_tx_swing_mv`` and ``demo_iovdd_ma``. Pending
       under ``todo:cell:crenel_tx`` and ``todo:cell:crenel_demo``.
   * - R4. Clamp bench measured its own stimulus
     - A current forced for 1 us makes the on-time read about 1 us for any RC,
       so a doubled trigger resistor passes.
     - serious
     - Three benches: an HBM source for ``vclamp_v``, a supply step for
       ``ton_us`` (timed as R16 sets out), and a slow ramp for ``ramp_ma`` and
       ``leak_ua``.
     - Benches ``clamp33_esd``, ``clamp33_trigger`` and ``clamp33_ramp`` in
       ``signoff/crenel_central.toml``, and its fault ``clamp_r_times_two``
       (``tests/faults/clamp_r_times_two.patch``), which fails
       ``spec:clamp33_ton_us``. The benches' own cases are in
       ``tests/test_clamp33.py``.
   * - R5. Converter's bias had no source
     - The demonstrator's crenel_ibias fed only rx and tx, so
       crenel_cml2cmos's ``IB`` floats. Three 120 uA outputs also break a
       300 uA supply limit.
     - serious
     - A third output ``ib_core`` for the converter. ``isupply_ua`` is the
       reference's own current (at most 150 uA) and each output is judged
       apart.
     - Now: rows ``ibias_isupply_ua`` and ``ibias_iout_ua``, and
       ``tests/test_ibias.py::test_dc_bench_on_ideal_cell``. Step 10:
       crenel_cml2cmos. Step 11: ``demo_errors`` with the converter on
       ``ib_core``. Pending under ``todo:cell:crenel_cml2cmos`` and
       ``todo:cell:crenel_demo``.
   * - R6. Ring reader and the kit's supply pads
     - sg13g2_IOPadVdd's TopMetal2 supply rails are short stubs at the side
       edges. A reader that insists all pads agree rejects the kit's LEF, and
       one that merges shapes draws a rail across the pad span.
     - serious
     - A rail is a supply pin that spans the full width, read from the signal
       pads and fillers. Supply pads are checked only at those heights, and
       pad stubs are never rails.
     - ``tests/test_ring.py``: ``test_lef_passes_with_the_values_in_its_text``
       on the kit's LEF, and ``test_bad_case_fails_naming_file_and_line`` on
       a rail moved, a net missing and garbled text.
   * - R7. Heavy benches overran the time limits
     - A full rate sweep of PRBS7 at every corner cost 3 to 11 CPU-hours for
       the demonstrator alone, far past CI and signoff's 30-minute run limit.
     - serious
     - Budgets in CPU-minutes. One PRBS7 period at the target rate at each
       point, the rate search at ``typ`` only, and the demonstrator at
       ``typ`` only.
     - Now: ``make test`` (target ``stats``, ``crenel/runstats.py``) prints
       the CPU-minutes of each step, configuration and bench, tested in
       ``tests/test_runstats.py``. Rows ``rx_rate_gbps``, ``tx_rate_gbps`` and
       ``demo_*`` carry ``corners = ["typ"]`` with the reason. The heavy
       benches come at steps 7, 8 and 11.
   * - R8. KLayout LVS stand-in never gated CI
     - ``make test`` ran only pytest and signoff, so a wrong diode area passed
       in every cell with diodes. A ``tool:`` row under a signoff key that
       does not fail would have had to go.
     - serious
     - ``make test`` runs ``make lvs-klayout``. A fault changes one
       dantenna's ``p`` and must fail it. The row is keyed
       ``crenel-own:lvs-klayout:diode_perimeter``.
     - Step 7 (crenel_rx, the first cell with a diode): target
       ``lvs-klayout`` and the fault ``diode_perimeter``. Pending under
       ``todo:case:lvs-klayout`` and ``todo:fault:diode_perimeter``.
   * - R9. Diodes written with ``a`` and ``p`` alone
     - The kit's ngspice diode model sizes by ``w`` and ``l``, and signoff's
       LVS compares area only through them. A diode given only ``a`` and
       ``p`` simulates at the default size.
     - serious
     - The CDL gives ``w``, ``l``, ``a`` and ``p`` together.
     - Step 7: the KLayout stand-in on every cell with diodes, and
       ``crenel/geometry.py`` with its unit test. Step 12: the case
       ``lvsdev_dant``. Pending under ``todo:case:lvs-klayout``,
       ``todo:case:geometry`` and ``todo:case:lvsdev_dant``.
   * - R10. Memory budget per process
     - 8 GB a process with 8 parallel ngspice runs is 64 GB on a 24 GB
       machine.
     - serious
     - 16 GB for the whole run.
     - ``make test`` (target ``stats``) prints the greatest peak memory of
       any step, tested in
       ``tests/test_runstats.py::test_summary_takes_the_greatest_peak_and_sums_cpu``.
       No test fails on the figure itself.
   * - S1. Driver judged at the typical corner only
     - A level shifter that delays rising edges far more than falling ones
       keeps a fair mean delay and full swing, but an isolated bit nearly
       vanishes. Every crenel_tx row still passes.
     - serious
     - ``tx_errors`` and ``tx_eye_ui`` at every corner and temperature.
       Rising and falling delay are separate rows for every cell with a
       delay.
     - The rows are written (``tx_errors``, ``tx_eye_ui``,
       ``tx_delay_rise_ps``, ``tx_delay_fall_ps``, and the rise and fall rows
       of crenel_rx and the converters). Step 8 measures them. Pending under
       ``todo:case:review2_tx_every_corner``.
   * - S2. Supplies always moved together
     - A level shifter sized at 1.08/3.0 V can stick at 1.08/3.6 V, and slow
       MOS never met low rppd, where the bias is highest and headroom least.
     - serious
     - Six corners: ``shift_weak``, ``shift_strong`` and ``bias_high`` join
       ``typ``, ``slow`` and ``fast``.
     - ``crenel spec`` writes the six corners, tested in
       ``tests/test_spec.py``. The bench rows of crenel_term100 and
       crenel_ibias run at them in ``signoff/crenel_central.toml``, and the
       other cells take them as they are built.
   * - S3. No ESD stress on the pads
     - Primary diodes drawn at antenna size pass DRC and LVS, then a 2 kV zap
       puts 1.33 A through a sub-micron diode or into the driver's HV drains.
     - serious
     - A pad HBM bench on each rx and tx pad, both polarities, against both
       rails, with extracted crenel_clamp33. crenel_clamp33 is built before
       the pads.
     - The bench is ``crenel pad-hbm`` (``crenel/padhbm.py``), with its
       hand checks in ``tests/test_padhbm.py``. ``make kit-pad-hbm`` ran it
       on sg13g2_IOPadIn, and its figures (``reports/kit-pad-hbm.md``) are
       the binding limits of the ``hbm_*`` rows of crenel_rx and crenel_tx.
       Steps 7 and 8 run it on the pads. Pending under
       ``todo:case:review2_pad_hbm`` and the rows ``rx_hbm_*`` and
       ``tx_hbm_*``.
   * - S4. Bias enable had no level and was never switched
     - ``en`` tied to ``iovdd`` passes in the bench. In a chip, ``en`` at
       1.08 V under 3.6 V leaves an input PMOS on, and a reference enabled
       after the supplies settle may stay at zero current.
     - serious
     - ``en`` is a core-side input at ``vdd`` levels, active high and
       level-shifted in the cell. Start-up from an ``en`` edge, from a 1 ms
       ramp, and the disabled current are rows.
     - Rows ``ibias_startup_en_us``, ``ibias_startup_ramp_us`` and
       ``ibias_ioff_ua`` at every corner and temperature (benches
       ``benches/ibias_en.sp``, ``benches/ibias_ramp.sp`` and
       ``benches/ibias_dc.sp``), and ``tests/test_ibias.py``:
       ``test_startup_benches_on_late_cell``,
       ``test_startup_benches_print_run_length_when_dead``,
       ``test_startup_en_against_finer_step`` and
       ``test_dc_bench_on_ideal_cell``.
   * - S5. Core-side CML level undefined
     - crenel_rx may deliver 300 mV while crenel_cml2cmos is tested with
       600 mV at a convenient common mode. At ss and -40 C the converter
       sticks and both cells pass.
     - serious
     - One core CML standard (300 to 800 mV p-p, common mode ``vdd`` - 0.25 V
       to ``vdd`` - 0.05 V). The converter is judged at its four extremes and
       crenel_rx at the converter's ``Y``.
     - Rows ``rx_swing_mv``, ``rx_vcm_mv`` and ``rx_skew_ps`` are written
       for crenel_rx, and ``cml2cmos_rx_errors`` and ``cml2cmos_rx_duty_pct``
       (bench ``cml2cmos_rx``, both of crenel_rx's input common modes) and
       ``cml2cmos_*`` at the four extremes for crenel_cml2cmos. The
       extremes, the receiver's swing and common modes and the loads are
       ``at`` parameters of the rows, so the limits files hold them, and
       ``tests/test_benches.py`` fails on a deck that writes one as a
       literal or leaves one unused. Step 7 measures crenel_rx's rows and
       step 10 builds the converter's benches. Pending under
       ``todo:case:review2_cml_levels``.
   * - R11. No path rated for its current
     - crenel_term100 carried up to 4.5 mA through a Metal2 strap, vias and
       contacts that the process specification rates at 1.0, 3.2 and 3.3 mA
       (11 years at 105 C), and nothing measured it.
     - serious
     - Each current path is rated in its spec and sized to the process
       specification's current densities. crenel_term100 is redrawn from 5 to
       10 um (14 um since R22): 2.5 um straps, 10.5 um legs with 31 contacts
       and 25 vias a head.
       crenel_ibias's three outputs are rated at 0.12 mA.
     - ``crenel check-em`` (``crenel/checks/em.py``), run on every ring cell
       by ``make test`` through the target ``check-em``. Its tests in
       ``tests/test_em.py``: a strap, a cut set and an rppd body each just
       past and just inside its limit, the strap's needed width against the
       hand figure of 2.25 um, and bad specs, records and netlists. Row
       ``term100_em_ratio`` (bench ``term100_check_em`` in
       ``signoff/crenel_central.toml``, binding at most 1.0, stretch at most
       0.5). Fault ``term100_strap_narrow``, whose command runs ``crenel
       check-em``. Rows ``ibias_em_ratio`` and ``clamp33_em_ratio`` judge
       the other drawn cells. Each row's ``at`` holds every path's rating,
       and ``crenel check-em --bench`` takes them from signoff
       (``tests/test_em.py::test_bench_ratings_from_the_row``). Rows
       ``rx_em_ratio`` and ``tx_em_ratio`` come at steps 7 and 8.
   * - R12. CI budget did not fit a 2-core machine
     - 200 CPU-minutes is 100 minutes on 2 cores, past the 60 minutes in
       which CI must end.
     - serious
     - At most 100 CPU-minutes, with the estimate kept as a table in the plan.
     - ``.ci/run`` prints the total CPU-minutes against the budget of 100
       (``crenel/runstats.py``), and each bench's CPU-minutes from its runs'
       own CPU lines (``benches/cpu_time.sh``), never from wall time.
       ``tests/test_runstats.py::test_benches_cpu_against_the_signoff_steps_own``
       holds the benches' sum to the signoff step's measured CPU at one
       point. No test fails on the total itself.
   * - R13. Pad HBM bench needed a later clamp
     - crenel_rx's HBM rows need extracted crenel_clamp33, which was to be
       built after it.
     - minor
     - crenel_clamp33 is built before the pads.
     - The plan's order: crenel_clamp33 at step 5, crenel_rx at 7, crenel_tx
       at 8. ``crenel/plan.py`` holds the same steps, and
       ``tests/test_pending.py::test_real_todo_reasons_name_the_plan_step``
       holds every ``todo:`` reason to them.
   * - R14. Pad voltages cannot come from the antenna diode models
     - The kit's dantenna and dpantenna are reverse-only models. Forward they
       need thousands of volts to carry 1.33 A, so the HBM rows fail on every
       design.
     - serious
     - Primary diodes sized by geometry (at least 116 um of perimeter per pad
       and direction). The HBM bench uses the kit's forward ESD diode models
       and is judged against sg13g2_IOPadIn.
     - ``crenel pad-hbm`` replaces every antenna diode on a pad net, primary
       and secondary, by the kit's ``diodevss_mod`` or ``diodevdd_mod``
       scaled to its area (``tests/test_padhbm.py``). The ``hbm_*`` rows
       take their binding limits from its run on sg13g2_IOPadIn
       (``reports/kit-pad-hbm.md``). ``crenel check-esd`` sums, on each pad,
       the drawn perimeter of the primary dantenna towards ``iovss`` and of
       the dpantenna towards ``iovdd``, and prints the least; its cases fail
       at 115.9 um and with one direction missing, and pass at 116.0 um
       (``tests/test_esd.py``). On cdl/crenel_rx.cdl it prints 174.24 um,
       equal to 3 x 2 x (1.26 + 27.78) um by hand; on the kit's
       sg13g2_IOPadIn, 116.16 um. Bench ``rx_check_esd`` holds
       ``rx_diode_perimeter_um`` to 174.24 um on the extracted layout, and
       ``rx_hbm_pad_v`` and ``rx_hbm_gate_v`` read 10.33 V and 7.107 V there
       (11.903 V and 7.6046 V on the kit's pad). Open:
       ``tx_diode_perimeter_um`` and the ``tx_hbm_*`` rows (step 8).
   * - R15. Clamp limit left no room for the pads
     - With the clamp at a 6.0 V limit the pad reads about 8.1 V, and 6.0 V on
       ``iovdd`` is past the HV NMOS's drain breakdown.
     - serious
     - ``clamp33_vclamp_v`` at most 5.0 V binding and 4.0 V stretch.
     - Row ``clamp33_vclamp_v``, measured by bench ``clamp33_esd`` on the
       extracted cell, and
       ``tests/test_clamp33.py::test_vclamp_against_clamp_alone``.
   * - R16. Strong clamp collapsed the trigger bench
     - A 10 ohm step source gives at most 330 mA, so a clamp strong enough for
       the pads pulls the rail down and its gate never switches cleanly.
       ``ton_us`` read wrong with or without the fault.
     - serious
     - The trigger step comes from 0.1 ohm, ``ton_us`` is timed on the clamp
       current, and ``gate_crossings`` must be 1. The 10 ohm power-up is
       judged for no oscillation and no latch-on.
     - Rows ``clamp33_ton_us``, ``clamp33_trigger_gate_crossings`` and
       ``clamp33_ramp_gate_crossings``, the fault ``clamp_r_times_two``, and
       the stand-in cases of ``tests/test_clamp33.py``.
   * - R17. CI estimate was 118 CPU-minutes
     - The rate search's runs, the 150 C twins and the clamp fault were on no
       line of the estimate.
     - serious
     - Every run counted, the polarity fault on the ``typ`` rate row, and no
       rate search in the demonstrator. The estimate is 99.5 with no margin.
     - ``.ci/run`` prints the total CPU-minutes against 100
       (``crenel/runstats.py``).
   * - R18. HBM source was an ideal step
     - Without the standard's inductor the rail spikes within picoseconds,
       before any trigger can answer.
     - serious
     - One HBM source, 100 pF at 2 kV through 1.5 kohm and 7.5 uH, for every
       ESD bench.
     - Bench ``clamp33_esd``, whose source the title gives, with a stand-in
       case against the series RLC by hand in ``tests/test_clamp33.py``.
       Steps 7 and 8: the pad HBM benches, pending under
       ``todo:case:review2_pad_hbm``.
   * - R19. Start-up timing and the demonstrator's ``en``
     - Timed from the start of a 1 ms ramp, any design reads at least 450 us,
       and timed from its end a late start passes. The demonstrator had no
       pin for ``en``.
     - minor
     - Start-up is timed from the ramping supply's 90%. ``en`` is a
       demonstrator pin driven by its bench.
     - Now: benches ``benches/ibias_startup.sp``, ``benches/ibias_en.sp`` and
       ``benches/ibias_ramp.sp``, with rows ``ibias_startup_us``,
       ``ibias_startup_en_us`` and ``ibias_startup_ramp_us``, and
       ``tests/test_ibias.py::test_startup_benches_on_late_cell`` and
       ``test_startup_against_finer_step_and_longer_ramp``. Step 11: the
       demonstrator's ``en`` pin and its LVS. Pending under
       ``todo:cell:crenel_demo``.
   * - R20. CI must run the central cells first
     - One configuration held every ring cell, so a broken clamp and a broken
       receiver failed in the same run with no order.
     - minor
     - The central cells have their own configuration, run first.
     - ``signoff/crenel_central.toml`` (with
       ``signoff/crenel_central.limits.toml``) holds crenel_term100 and
       crenel_ibias, and the other central cells as they come. ``make test``
       runs it first and ``signoff/crenel.toml`` only when it passes. The
       converters' configuration comes at step 10, pending under
       ``todo:case:crenel_core.toml``.
   * - R21. crenel_term100's LEF has no site and little OBS
     - Read after the tech LEF and before the kit's I/O LEF, as ORFS orders
       them, the LEF gives ``ODB-0186`` (unknown site ``sg13g2_ioSite``). The
       OBS covers a small patch, so a router may use the slice.
     - serious
     - Every ring cell's LEF carries the kit's ``SITE sg13g2_ioSite`` block,
       and OBS across the whole cell width on each layer and height that the
       kit's fillers block (Metal1, Metal2, Via1 and Via2 over the full
       height, Metal3 to TopMetal1 up to 178 um, TopMetal2 from 8.5 to
       132.5 um).
     - ``crenel/lef.py`` writes both, read from the kit's LEF.
       ``tests/test_lef.py``: ``test_committed_lef_holds_the_kits_site_and_obs``,
       the failing cases of ``test_case_fails_at_its_line`` (no site block
       among them), and ``test_openroad_reads_the_ring_lefs_ahead_of_the_kits``.
       Signoff's ``rebuilt`` holds ``lef/`` to a fresh build.
   * - R22. The edge zone let a cell break the kit's spacing rules
     - Beside sg13g2_IOPadIn and sg13g2_IOPadOut16mA, crenel_ibias failed
       NW.b1 and NBL.d in the kit's DRC. The kit's NWell reaches 0.62 um past
       the cell edge, and ibias's iovdd NWell started 1.3 um inside its own,
       outside a 1 um zone that NW.d alone had set.
     - serious
     - The edge zone is derived from the kit (the farthest reach of each
       layer of a kit ring cell past its prBoundary, plus the deck's spacing
       rule to a different-net shape of ours), 2.82 um today from NBL.d.
       crenel_ibias is redrawn 21 um wide and crenel_term100 14 um wide, with
       nothing but the rails in the zone; crenel_rx keeps it too.
     - ``crenel/frame.py`` (``derive_edge``). ``tests/test_frame.py``: the
       kit's zone, a kit copy whose NWell or TopMetal2 reaches further (one
       grid step and one nanometre past), garbled and missing kit files, and
       every ring cell's edge zones against the frame's. ``crenel_abut`` in
       ``signoff/crenel.toml`` under signoff's drc, with
       ``tests/test_abut.py``.
   * - R23. Core-side pins reached only across the cell's edge
     - crenel's core pins were Metal2 alone under the cell's own Metal2 and
       Via2 OBS; a router reached them only by a Metal2 wire entering across
       the cell edge, and pins cut back under the OBS gave DRT-0073.
     - minor
     - Every core-side pin gets the kit's Metal3 stub at the top edge (0.5 um
       wide, y 179.71 to 180 um), above the Metal3 OBS and clear of the Metal3
       rails, read from the kit's LEF by ``crenel/ring.py``.
     - ``tests/test_lef.py::test_core_pins_have_the_kits_stub``. ``make
       route-test`` (``crenel/route.py``), run by ``make test``: every
       crenel pin, crenel_rx's among them, routed from a small core with no
       violation.
       ``tests/test_route.py``: a copy of the LEFs with its pins under the
       OBS fails with DRT-0073.
   * - R30. The receiver's delay margin is thin before layout
     - A study receiver met every row but reached 373 ps of delay at
       ``slow``, 125 C, at the ``vddio`` - 0.3 V common mode, against 400 ps.
     - minor
     - crenel_rx's circuit is proven on its schematic at every corner before
       it is drawn. It already has a gain stage on ``vdd`` (a thin-oxide CML
       pair behind the summing nodes), the lever the review named.
     - ``rx_delay_rise_ps`` and ``rx_delay_fall_ps``: at most 374.2 ps on
       the extracted layout (``slow``, 125 C, 2.7 V common mode), against
       307.5 ps on the schematic. The first layout read 420 ps; the summing
       nodes' wiring gave about 100 ps of it, and keeping the halves of the
       pair apart in the channels and the CML stage near the risers brought
       it to 374.
   * - R31. A pad cell that taps the substrate from both grounds fails LVS
     - sg13g2_IOPadIn ties a ``ptap1`` to ``vss`` and another to ``iovss``,
       and signoff's lvs stops with "the ports iovss and vss are shorted".
     - serious
     - In a crenel cell only ``iovss`` taps the substrate. crenel_rx's ties
       (``RTPP``, ``RTPN``) join ``iovss`` to the substrate net ``sub``, and
       every NMOS on the ``vss`` side has ``sub`` as its body; no ``ptap1``
       is on ``vss``.
     - ``cdl/crenel_rx.cdl``; signoff's lvs of crenel_rx passes with
       ``iovss`` and ``vss`` apart. crenel_abut joins ``vss`` to ``iovss``
       in its generated schematic and labels, and its lvs then fails only on
       the kit's own clamp diodes (``crenel:lvs:crenel_abut``).
   * - R32. Thin oxide behind the first stage is unbounded with the bias off
     - At ``fast``, 125 C, with ``en`` low, every first-stage output sits at
       3.6 V and a thin-oxide gate behind it sees 12 to 16 MV/cm.
     - serious
     - No thin-oxide device of crenel_rx has a terminal on a first-stage
       node. The thin-oxide devices sit on the summing diodes, the CML stage
       and its tail mirror, which stay within the fast corner's ``vdd`` of
       1.32 V in every ``rx_soa`` state, with 200 mV between the pads. A
       larger input, such as crenel_tx's 500 to 900 mV p-p, steers the whole
       tail into one summing diode and lifts ``sa`` or ``sb`` past 1.32 V.
       Rows ``rx_lv_oxide_v`` and ``tx_lv_oxide_v`` on the DC benches
       ``rx_soa`` and ``tx_soa``.
     - ``rx_lv_oxide_v/schematic``: at most 1.3173 V over 16 states at 18
       points (``crenel lv-oxide``, ``crenel/soa.py``).
       ``tests/test_rx.py``: a stand-in with a thin gate on a first-stage
       output reads 3.3 V with the bias off and 2.8 V with it on, and fails
       the row. ``tx_soa`` comes with crenel_tx (step 8).
   * - R33. The pad-net rule as written fails the kit's own pad
     - A primary ``dantenna`` joins ``padp`` to ``iovss``, so a search
       through diodes makes ``iovss`` a pad net and fails a thin-oxide NMOS
       with its body on ``iovss``, and sg13g2_IOPadIn as well.
     - serious
     - The search for pad nets stops at the four supply nets, and a body on a
       supply net is no terminal on a pad net.
     - One search, ``pad_nets`` in ``crenel/netlist.py``, serves
       ``crenel check-oxide``, ``crenel check-esd`` and ``crenel pad-hbm``;
       a ``ptap1`` or ``ntap1`` tie is a wire, so a net tied to a supply is
       a supply (``tests/test_netlist.py``). ``tests/test_oxide.py``: the
       kit's sg13g2_IOPadIn and an LV NMOS with its body on ``iovss`` beside
       a primary ``dantenna`` pass; LV gates on the pad, behind the secondary
       rppd and behind a diode to a net that is no rail fail, and so does an
       LV body that a tie puts on the pad. ``make test`` runs check-oxide on
       every CDL. Its run on the extracted layout comes with step 7, fourth
       part.
   * - R34. The kit's isolbox PCell makes one CDL fail one LVS engine
     - The PCell's ``Recog.diode`` and "isolbox" text make the kit's KLayout
       LVS extract an isolbox device that signoff's lvs has no counterpart
       for.
     - serious
     - The isolation box is drawn as layers. crenel_rx's CDL gives the tail
       mirror's isolated p-well its own net ``tw``, tied to ``ts`` by a
       ``ptap1``, and the box's well its ``ntap1`` to ``iovdd``.
     - ``crenel/isolation.py`` (``tests/test_isolation.py``). A trial cell
       with the tail in such a box matched under signoff's lvs and the kit's
       KLayout LVS, and failed both with the tail moved out. The fault
       ``tail_out_of_box`` fails ``lvs:crenel_rx`` ("port iovss also has 3
       sg13_hv_nmos body").
   * - R35. Second simulations out of the budget; no rate check at the top
     - A UI/100 rerun, a fifth-step run and a run above the found rate came
       with each target-rate bench and were on no budget line, and at
       4.0 Gb/s there is no list step above the found rate.
     - serious
     - One run at UI/125 at the found rate serves the step check, the
       delay's second simulation and the rate check, with the next list step
       failing where there is one. The heavy runs' CPU is measured from
       ngspice's own count.
     - ``tests/test_rx.py::test_ui125_run_at_the_found_rate``: at 4.0 Gb/s,
       ``typ``, 27 C, eye 0.9265 against 0.9264 UI and delays 155.4 against
       155.1 ps, both passing; 4.0 is the list's top. The bench CPU lines
       of ``.ci/run`` (``crenel/runstats.py``).
