# Review table

For each finding of the 'Design review of the crenel plan', this table names the test or run that covers it in the repository as it stands after step 2 of the plan's 'Order of work', or the step of that order that will build it. The repository holds the ring reader and its tests (`tests/test_ring.py`), the frame (`crenel/frame.py`), the spec generator (`crenel spec`) with every row of the plan's specification, the cells crenel_term100 and crenel_ibias with their signoff run (`signoff/crenel.toml`; benches `benches/term100_dc.sp` and `benches/ibias_*.sp`), the pending list with its test (`tests/test_pending.py`) and `.ci/run`. Nothing else of the plan is built; what is not built stands in `signoff/pending` under a `todo:` key, and each row not yet measured under its signoff key.

| finding | covered now by | built by (order of work) | pending rows |
|---|---|---|---|
| Design review of the crenel plan, finding R1 (driver's pre-driver on `vdd`) | nothing: crenel_tx is not built | step 5: the tx bench at `slow`, -40 C (swing and errors rows), and the headroom working in `specs/crenel_tx.yaml` | `todo:cell:crenel_tx` |
| Design review of the crenel plan, finding R2 (receiver at both input common modes) | nothing: crenel_rx is not built | step 4, second part: `rx_errors` at 1.2 V and at `vddio` - 0.3 V, every corner and temperature, and the headroom working in `specs/crenel_rx.yaml` | `todo:cell:crenel_rx` |
| Design review of the crenel plan, finding R3 (driver's swing and current rows) | crenel_ibias (step 2, built): each output is five times a PTAT current (nf VT ln 8 over rppd R0) plus five times a CTAT one (Q1's Vbe over rppd R1), so it follows 1/rsh of rppd as the termination does; `ibias_iout_ua` at every corner and temperature, and `tests/test_ibias.py` (iout against a hand calculation from the drawn rppd) | step 5: the tx swing and current rows with the extracted crenel_ibias in the bench; step 9: `demo_tx_swing_mv`, `demo_iovdd_ma` | `todo:cell:crenel_tx`, `todo:cell:crenel_demo` |
| Design review of the crenel plan, finding R4 (clamp bench measured its own stimulus) | nothing: crenel_clamp33 is not built | step 6: the clamp's three benches (`esd`, `trigger`, `ramp`); the fault `clamp_r_times_two` must fail `spec:clamp33_ton_us` | `todo:cell:crenel_clamp33`, `todo:fault:clamp_r_times_two` |
| Design review of the crenel plan, finding R5 (converter's bias, bias supply limit) | crenel_ibias (step 2, built): the third output `ib_core`; `ibias_isupply_ua` judges the reference's own current (both supplies less the three outputs, at most 150 uA) and `ibias_iout_ua` each output apart, at 0.9 V and at `vddio` - 1.0 V | step 8: crenel_cml2cmos; step 9: `demo_errors` with the converter fed by `ib_core` | `todo:cell:crenel_cml2cmos`, `todo:cell:crenel_demo` |
| Design review of the crenel plan, finding R6 (ring reader and the kit's supply pads) | `tests/test_ring.py`: the kit's sg13g2_io LEF must pass; copies with a rail moved, a rail net missing, and garbled text must fail, naming the file and line | step 1 (built) | none |
| Design review of the crenel plan, finding R7 (heavy benches against the budgets) | `.ci/run` prints the CPU-minutes of each configuration and each bench; the figures are compared with the budget (200 CPU-minutes for CI) at review, and no test fails on them. The only bench now is `benches/term100_dc.sp`, a DC bench | steps 4, 5 and 9: the heavy benches (rx, tx, demo), each one PRBS7 period at the target rate, the rate search at `typ` only, the demonstrator at `typ` only; `.ci/run` prints their CPU-minutes too, for review against the budget of 3 CPU-minutes a corner-temperature point | `todo:cell:crenel_rx`, `todo:cell:crenel_tx`, `todo:cell:crenel_demo` |
| Design review of the crenel plan, finding R8 (KLayout LVS stand-in gating CI) | nothing: no cell has a diode yet (crenel_term100's CDL holds two rppd and one ptap1) | step 4: `make lvs-klayout`, run by `make test`; the fault `diode_perimeter` with `command = "make lvs-klayout"`; the `tool:` row under `crenel-own:lvs-klayout:diode_perimeter`, added with the first cell that has a diode | `todo:case:lvs-klayout`, `todo:fault:diode_perimeter` |
| Design review of the crenel plan, finding R9 (diodes written with `a` and `p` alone) | nothing: no cell has a diode yet | step 4: the KLayout stand-in on every cell with diodes and the geometry helper `crenel/geometry.py` with its unit test (608.400f, 3.12u); step 10: the case `lvsdev_dant` | `todo:case:lvs-klayout`, `todo:case:geometry`, `todo:case:lvsdev_dant` |
| Design review of the crenel plan, finding R10 (memory budget for the whole run) | `.ci/run` prints the run's peak memory; it is compared with the 16 GB budget at review, and no test fails on it | step 1 (built) | none |

`tests/test_pending.py` fails when a `todo:` row names an item that exists, or when an item of the plan (`crenel/plan.py`) is neither built nor listed, so the rows named in the last column leave `signoff/pending` as their items are built; this table is edited in the same change.
