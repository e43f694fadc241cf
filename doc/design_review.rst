Second review of the crenel plan
================================

Cases found by reading the plan ('Crenel: architecture') and its first-release
specification; nothing was simulated for them. Each case below held for the
plan as written. When the cases were written, none of the parts they concern
was built (only crenel_term100 was), so no simulation could show them; each
rule goes into the part's description when the part is built, and until then
stands in ``signoff/pending`` as a ``todo:case:review2_*`` row, checked by
``tests/test_pending.py`` through ``crenel/plan.py``. Case 4 is now built.

1. The driver is judged at 1.25 Gb/s only at the typical corner
---------------------------------------------------------------

The plan gives crenel_tx a rate row at ``typ`` only, and at ``slow`` and
``fast`` only settled swing, a mean delay and currents. A level shifter that
delays rising edges by 100 ps and falling ones by 800 ps has a mean of 450 ps
(within 500 ps) and long runs still reach full swing, yet an isolated bit is
nearly lost: every row passes and the link fails.

Rule for crenel_tx: binding rows at 1.25 Gb/s at every corner and
temperature, bit errors 0 and a horizontal eye of at least 0.5 UI at the far
end; rising and falling delay limited apart. Pending:
``todo:case:review2_tx_every_corner``.

2. The corners always move both supplies together
-------------------------------------------------

The plan's corners are ``typ`` (1.2/3.3 V), ``slow`` (ss, 1.08/3.0 V, res
wcs) and ``fast`` (ff, 1.32/3.6 V, res bcs). The supplies are independent in a
chip, so a level shifter whose 1.08 V NMOS gates must overcome HV PMOS with
3.6 V of drive is never run at its worst, and ss MOS never meets low rppd,
where a V/R bias current is highest and tail headroom least.

Rule for crenel_ibias, crenel_rx and crenel_tx: binding corners ss and ff at
vdd/iovdd 1.08/3.6 V and 1.32/3.0 V, and ss at 1.08/3.0 V with resistors at
bcs. crenel_term100 holds no MOS; its rows already run at both rppd extremes
(bcs at ``fast``, wcs at ``slow``). Pending: ``todo:case:review2_split_supplies``.

3. Nothing stresses the receiver's and driver's pads with ESD
-------------------------------------------------------------

The plan's HBM source is applied only to the supply clamps' rails. No row
stresses ``padp`` or ``padn`` or sizes the primary diodes, so diodes drawn at
the antenna size pass DRC and LVS and help speed, while a 2 kV strike puts
about 1.33 A through them or into the driver's HV drains and back-termination.

Rule for crenel_rx and crenel_tx: binding HBM rows for each pad, both
polarities, against ``iovdd`` and ``iovss`` with the clamp present, limiting
pad and gate voltages and the diode current per drawn width. Pending:
``todo:case:review2_pad_hbm``.

4. The bias cell's enable has no level, and no row switches it
--------------------------------------------------------------

``en`` is a core-side pin of a cell on ``iovdd``; the plan states neither its
level nor a row that toggles it. Driven from 1.2 V logic against a 3.6 V
supply, an input PMOS keeps 2.5 V of gate drive, and a self-biased reference
enabled after the supplies settle has no supply edge to leave its zero-current
state.

Rule for crenel_ibias: ``en`` active high at ``vdd`` levels; binding rows for
start-up from an ``en`` edge with settled supplies, start-up on a slow supply
ramp, and the disabled current, at 1.08/3.6 V too.

Built with crenel_ibias: ``en`` drives an inverter on ``vdd`` and an HV latch on
``iovdd``, and the start-up circuit senses the core current rather than a
supply edge. The rows ``ibias_startup_en_us``, ``ibias_startup_ramp_us`` and
``ibias_ioff_ua`` are judged at every corner and temperature of the limits
file. The 1.08/3.6 V point waits for the split-supply corners, which stay
pending under ``todo:case:review2_split_supplies``.

5. The converter's CML input level is undefined
-----------------------------------------------

crenel_rx may deliver 300 mV differential, but crenel_cml2cmos's delay and
duty rows name no input swing or common mode, and the receiver's rows are
judged at its own output. The demonstrator checks the converted data at
``typ`` only, so a receive path stuck at ss, -40 C and 1.08 V passes both
cells.

Rule for the converters and the demonstrator: one CML swing and common-mode
range for every cell; crenel_cml2cmos judged at the limits of that range;
errors and duty at ``Y`` when driven by the extracted crenel_rx, at every
corner and temperature. Pending: ``todo:case:review2_cml_levels``.
