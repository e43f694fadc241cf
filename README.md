# crenel

High-speed differential I/O cells for the IHP SG13G2 pad ring, placed beside
the kit's `sg13g2_io`: receiver and driver pads for CML and LVDS-like links
that leave the die, their bias, clamps, termination and converters, meant to
hold their figures from -40 to 125 C after extraction. Ring cells have the
height, rails and site of `sg13g2_io` and abut its pads; each cell comes with
its layout generator, hand-written CDL, LEF, benches and specification.

Built so far: `crenel_term100`, the 100 ohm differential termination with a
centre tap (a 14 um ring slice), and `crenel_ibias`, the current reference
that feeds the pads and converters (three 100 uA outputs that follow rppd, an
enable at `vdd` levels, 21 um wide), and `crenel_clamp33`, the RC-triggered
`iovdd`-`iovss` rail clamp (a 2016 um HV NMOS, 28 um wide), and the receiver
pad `crenel_rx` (two pad pitches, 160 um, as wide as two sg13g2_IOPadIn).
Every cell's specification is written
in `specs/`; what is not built or not yet measured is on the pending list,
`signoff/pending`, with its reason.

## Set-up and use

    make         # venv, layouts (build/gds), LEF (build/lef), reports, limits, signoff, datasheets
    make test    # the tests (pytest, a worker on each core), signoff on every
                 # configuration, the datasheets against that run, then the pending list

Both need the tools of this machine on PATH: KLayout's Python module and
ngspice, Magic and netgen (through signoff), OpenROAD (`openroad`, for the
routing test, with the ORFS platform `ihp-sg13g2` under `$FLOW_HOME`), the kit
under `$PDK_ROOT` (`ihp-sg13g2`), and **`signoff`**, the project's sign-off
command. Python
packages (`requirements.txt`) go into `.venv`; `.ci/run` also installs the
Debian packages it uses.

## Sign-off

`signoff run signoff/crenel_central.toml` judges the central cells
(crenel_term100, crenel_ibias, crenel_clamp33 and crenel_rx so far;
crenel_tx joins it when it is drawn): the kit's DRC, LVS, extraction, the
LEF abstracts, the specification rows on the extracted netlists at every corner
and temperature, and the committed views against rebuilt ones. Magic's
resistance extraction stops on any antenna diode, so crenel_rx (and
crenel_abut) are extracted with capacitance only; the wire resistance of the
pads' paths is held by a test instead (on the pending list).
`signoff/crenel.toml` holds `crenel_abut`, the other ring cells and the
demonstrator; of these only `crenel_abut` is drawn yet, so its run judges that
cell's DRC and the others' specification rows, each on the pending list. `make` and `make test` run the central cells first and the
others only when that run exits 0.

Signoff's **last line is the verdict**, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means every failing item is on the pending list; `make test`
fails on `SIGNOFF FAIL` or `ERROR`.

Every binding row runs at six corners and at -40, 27 and 125 C. The 150 C
twin of each row runs at typ only and is information.

Every other condition of a row is a parameter in the row's `at`, so the limits
file holds it: a bench's drive, loads and source (the HBM source of 100 pF at
2 kV through 1.5 kohm and 7.5 uH, crenel_ibias's two output voltages of 0.9 V
and `vddio` - 1.0 V, the receiver's swing and two input common modes), and the
rated current of each path that `crenel check-em` judges. A spec gives them
under `conditions`, one block a bench, and `crenel spec` writes them into each
of the bench's rows; a list of values is a run for each value. A deck takes
them as `{name}`, a command as `SIGNOFF_<NAME>`. `tests/test_benches.py`
fails on a deck that leaves one unused or writes its value as a literal.

| corner | process | vdd (V) | vddio (V) | res, cap |
|---|---|---|---|---|
| typ | tt | 1.2 | 3.3 | typical |
| slow | ss | 1.08 | 3.0 | wcs |
| fast | ff | 1.32 | 3.6 | bcs |
| shift_weak | sf | 1.08 | 3.6 | wcs |
| shift_strong | fs | 1.32 | 3.0 | bcs |
| bias_high | ss | 1.08 | 3.0 | bcs |

`.ci/run` ends with the whole run's CPU-minutes against the CI budget of
100 CPU-minutes, and says "over budget" when the run went past it. Each bench's
CPU-minutes come from its runs' own accounting: a deck ends with
`shell sh $ROOT/benches/cpu_time.sh`, which prints the CPU time that the
kernel counted for the ngspice process running it, and a command prints its
own. ngspice 45 reports only wall time here, under every name it gives a time.

## The frame and the ring's edges

Every ring cell is drawn on one frame (`crenel/frame.py`): the rails that
`crenel/ring.py` reads from the kit's sg13g2_io LEF, the outline on
prBoundary, and an edge zone along each side edge in which the cell holds
nothing but the rails. The zone's width is derived from the kit whenever a
cell is drawn. For each layer, we take the farthest that any kit ring cell
(every sg13g2_io macro but the corner) reaches past a side edge of its
prBoundary, read from the kit's GDS, and add the kit's spacing rule from that
layer to a different-net shape of ours, with the values from the deck's own
rule table. The largest sum, rounded up to the 5 nm grid, is the zone.
Today that is 2.82 um: the kit's NWell reaches 0.62 um past the edge, and
NBL.d asks 2.2 um from it to an nBuLay of ours. NW.b1 (1.8 um between NWells
of different nets) gives 2.42 um. `crenel ring` prints the zone and where it
comes from.

A core-side pin is Metal2 from the cell's wiring up to the top edge, with a
Via2 and a Metal3 stub of the kit's size at the top (0.5 um wide, y 179.71 to
180 um, as on sg13g2_IOPadIn's `p2c`). The stub lies above the Metal3 OBS, so
a router reaches the pin from the core without crossing the cell's edge.

`crenel_abut`, a cell of `signoff/crenel.toml`, sets each side edge of every
drawn ring cell against each side edge of every kit ring cell and of every
drawn ring cell, and signoff holds it to the kit's DRC. Kit edges that are
equal where they can meet a shape of ours (per layer, the deck's widest
spacing from that layer less what our zone keeps clear) form one group, and
the group's smallest cell stands for it: the 42 edges of the kit fall into 8
groups, and the list written in `crenel/cells/crenel_abut.py` gives 69
junctions in 10 rows for the three drawn ring cells. `tests/test_abut.py` recomputes the groups from the
kit's GDS. A new ring cell joins the list when it is drawn. Signoff cannot
run LVS on the kit's pads (see the pending list). `make route-test`
places the drawn ring cells among the kit's pads in all four rows of a small
die with OpenROAD's pad commands, connects each core-side pin to a cell of a
small core and routes them with the global and detailed router. It fails on an
unrouted net, a pin-access error or a violation left by the router.

## Current paths

A cell's spec names each path that carries a signal or bias current: the pin,
the device terminal it feeds (a CDL element and node, as `RP.1`) and its rated
current. The generator records the regions that carry each path's whole
current, and `crenel check-em` (run by `make test` on every ring cell) measures
them in the GDS: the narrowest cross-section of each metal segment across its
flow, the cuts of each contact or via set, and the width of each rppd body. It
judges them against the maximum current densities of the SG13G2 Process
Specification (sections 2.8 Rppd and 2.15 Maximum Current Densities, 11 years
at 105 C) and, as a goal for 125 C, against half of them. It prints one line a
region and exits non-zero on any miss of the process values. crenel_term100's
three pins are rated at 4.5 mA, an LVDS driver's highest loop current.
crenel_ibias's outputs are rated at 0.12 mA. crenel_clamp33's paths run from
the `iovdd` and `iovss` rails to one drain and one source strip of its clamp
NMOS, rated at 0.1 mA each, above its leakage and power-up current. Each
cell's `em_ratio` row (`term100_em_ratio`, `ibias_em_ratio`,
`clamp33_em_ratio`) carries the worst region's current over its process value
into signoff and the datasheet. Its `at` holds every path's rating as
`PIN_rated_ma`, and in signoff's bench `crenel check-em --bench` takes the
ratings from there (`SIGNOFF_PIN_RATED_MA`) and fails where one is missing or
differs from the spec.

## The rail clamp

crenel_clamp33 holds `iovdd` to `iovss` during an ESD event. An rppd (32 legs
in series, about 895 kohm) charges an HV MOS capacitor, and while that node is
low a chain of three HV inverters holds the gate of a 2016/0.45 um
`sg13_hv_nmos` at the rail. The specification's sizing comment gives the
working. Three benches judge it. `clamp33_esd` drives a 2 kV HBM zap (100 pF,
1.5 kohm, 7.5 uH) into `iovdd`. The HBM source's 2 kV step rises in 1 ns into
the uncharged 100 pF. A faster edge, with nothing on `iovdd` but the cell,
passes 5.0 V on a first spike before the trigger chain turns the clamp on.
`clamp33_trigger` steps the rail to `vddio` from 0.1 ohm and times the clamp's
current. `clamp33_ramp` is a 10 us power-up through 10 ohm that must not turn
the clamp on. The fault `clamp_r_times_two` doubles the trigger resistor and
must fail `clamp33_ton_us`. `make kit-clamp` runs the clamp of the kit's
sg13g2_IOPadIOVdd on the same HBM bench and writes `reports/kit-clamp33.md`,
which the datasheet quotes.

## Pad ESD

`crenel pad-hbm` zaps each pad pin of a pad cell with the same HBM source,
both signs, against `iovss` and against `iovdd`, one ngspice run a zap. The
pad cell's `iovdd` and `iovss` reach extracted crenel_clamp33 through 1 ohm of
rail each, and the rail not zapped against floats. It prints `hbm_pad_v`, the
peak pad voltage, and `hbm_gate_v`, the peak voltage across any gate oxide of
a MOS on a pad net. The kit's dantenna and dpantenna models are fitted for
reverse bias only, so every antenna diode on a pad net, primary and secondary,
is replaced by the kit's forward ESD model (`diodevss_mod`, `diodevdd_mod` of
`sg13g2_esd.lib`) of the same area. Pad nets are found as `crenel
check-oxide` finds them (below).

`make kit-pad-hbm` runs it once on the kit's own sg13g2_IOPadIn and writes
`reports/kit-pad-hbm.md` (about 7 CPU-minutes, outside `make test`, because it
also checks each zap at a step four times finer). Its worst figures are the
binding limits of the `hbm_pad_v` and `hbm_gate_v` rows of crenel_rx and
crenel_tx, so that our pads are held to be no worse than the kit's, and the
rows' `about` names that run. crenel_rx runs the same command as its bench
`rx_hbm` (crenel_tx will too), with each diode's forward model sized by the
CDL's `a` and `p`.

## Netlist checks

Every command that reads a netlist (check-em, check-oxide, check-esd,
kit-clamp, pad-hbm, lv-oxide) reads it through `crenel/netlist.py`, and the
kit's corner deck head and the ngspice runner are in `crenel/ngspice.py`.

A pad net is a net that a bond-pad pin reaches through resistors (their two
ends), diodes and `ptap1` or `ntap1` ties, which are wires. The search stops
at `iovdd`, `iovss`, `vdd` and `vss` and at any net tied to one of them, so a
supply is never a pad net. A bond-pad pin is a port whose name begins with
`pad`, on the cell or on any subcircuit inside it (the kit's pads in
`crenel_abut`). In crenel_rx the pad nets are `padp`, `padn`, `vcm` and the
secondary nodes `gp` and `gn`.

`crenel check-oxide` (run by `make test` on every CDL in `cdl/`) fails on
any MOS with a drain, gate, source or body on a pad net that is not
`sg13_hv_*`. A body counts because a well that a tie puts on the pad puts the
pad's voltage across the gate oxide. The kit's sg13g2_IOPadIn passes it
(`tests/test_oxide.py`).

`crenel check-esd` prints, for each pad of a cell, the drawn perimeter of the
primary `dantenna` from the pad to `iovss` and of the `dpantenna` from the pad
to `iovdd`, read from each diode's `p` times `m` (from `w` and `l` where a
netlist gives neither `a` nor `p`, as the kit's does), and the least of them
as `diode_perimeter_um`. Diodes behind the secondary rppd are not primary.
signoff runs it as the bench `rx_check_esd` and holds the figure to 116 um,
the perimeter of the kit's sg13g2_DCNDiode and sg13g2_DCPDiode (the kit's
sg13g2_IOPadIn reads 116.16 um). crenel_rx has three 1.26 x 27.78 um stripes
a pad and direction, 174.24 um.

## The receiver pad

crenel_rx terminates the pair in 100 ohm with a centre tap on `vcm`, clamps
each pad with three 1.26 x 27.78 um diodes to each rail and a 590 ohm
secondary rppd with small diodes, and receives with a complementary first
stage on `iovdd`. Below `vref` (0.6 of `iovdd`) a switch hands the 400 uA
tail from the NMOS pair to a PMOS pair, so one pair carries the current at
either input common mode. Both pairs sum into two thin-oxide diodes, which
drive a CML stage on `vdd` (400 uA into 900 ohm loads). Every current comes
from `ib` (crenel_ibias's `ib_rx`) through a mirror in an isolated p-well.
`specs/crenel_rx.yaml` gives the working and the headroom at the corners.

| pin | side | what |
|---|---|---|
| `padp`, `padn` | bottom | the pads |
| `p2c_p`, `p2c_n` | top | CML to the core, `p2c_p` high when `padp` is above `padn` |
| `ib` | top | bias input, 100 uA from crenel_ibias's `ib_rx` |
| `vcm` | top | the termination's centre tap |

Its benches drive it with extracted crenel_ibias as the bias source:

| bench | what it runs | figures |
|---|---|---|
| `rx_dc` | 3.5 mA through the termination | `rterm_ohm` |
| `rx_prbs` | one PRBS7 period at 1.25 Gb/s, 200 mV, each input common mode; `crenel link-eye` reads the waveforms | `errors`, `eye_ui`, `delay_rise_ps`, `delay_fall_ps`, `skew_ps`, `swing_mv`, `vcm_mv`, `iovdd_ma`, `vdd_ma` |
| `rx_rate` | `crenel link-rate`: bisection over 1.25 to 4.0 Gb/s from 2.0, at typ | `rate_gbps` |
| `rx_soa` | DC states: bias on and off, `vdd` on and off, pads from 0 to `vddio`; `crenel lv-oxide` reads every node | `lv_oxide_v` |
| `rx_hbm` | `crenel pad-hbm` | `hbm_pad_v`, `hbm_gate_v` |
| `rx_check_esd` | `crenel check-esd` on the cell's netlist | `diode_perimeter_um` |

The PRBS7 generator is a seven-stage shift register of XSPICE flip-flops in
the deck. Errors are counted at each bit's centre after the latency that best
aligns the output's crossings with the input's, whatever their direction, so
an inverted receiver reads 127. The delays are means over the pattern's
rising and falling edges; the eye is the unit interval less the spread of
every crossing's delay. The pads' 50 ps edges are written in the deck, since
the locked rows give no input edge (on the pending list).

The layout is two pad pitches, 160 x 180 um. Each pitch holds its pad's
protection at the bottom (`crenel/esd.py`): the pad pin at the kit's span,
three dpantenna stripes in an NWell with a closed ntap1 ring on `iovdd`, three
dantenna stripes in a closed ptap1 ring on `iovss`, and the secondary rppd
with its diodes, each group in its own ring. The termination (drawn by
crenel_term100's leg generator) sits between the two pads' straps, with `vcm`
running straight up the middle. Above it the NMOS pair sits in a ptap1 ring
and the PMOS pair in an NWell of its own with an ntap1 ring on `sp`. The
loads, the PMOS tail and the bias mirror share one NWell under the `iovdd`
rails, and the CML stage sits under the `iovss` rail. The tail mirror (MB0,
MNT, MB2) is in a p-well isolated by nBuLay and an NWell ring, drawn as
layers by `crenel/isolation.py` rather than with the kit's isolbox PCell. Only
`iovss` taps the substrate. Rows are joined by Metal1 tracks in channels
between them and Metal2 drops from each diffusion, with the two halves of the
pair kept apart (`sp` runs between `sa` and `sb`).

One bench at one point, while working: `signoff sim
signoff/crenel_central.toml rx_prbs --corner slow --at temp=125 --at
in_vcm=1.2` (add `--schematic` for every cell's CDL).

## Layout of the repository

    crenel/          ring.py (reads the sg13g2_io LEF), frame.py (rails, outline,
                     edge zone), builder.py (drawing steps the generators share),
                     spec.py, lef.py, layout.py, report.py, datasheet.py,
                     kitclamp.py (`crenel kit-clamp`), padhbm.py (`crenel
                     pad-hbm`), link.py (`crenel link-eye`, `crenel
                     link-rate`), soa.py (`crenel lv-oxide`), geometry.py
                     (diode area and perimeter), netlist.py (SPICE and CDL
                     netlists, flattening, pad nets), ngspice.py (the kit's
                     corner deck head, the runner), wrdata.py (ngspice's
                     waveform files), benches.py (decks against
                     their rows' conditions), checks/ (em.py, oxide.py,
                     esd.py: `crenel check-em`, `check-oxide`, `check-esd`),
                     cells/ (one generator a cell), cli.py (the `crenel`
                     command)
    specs/           one YAML specification a cell; `crenel spec` writes
                     signoff/crenel_central.limits.toml (central cells),
                     signoff/crenel.limits.toml (other ring cells, demonstrator)
                     and signoff/crenel_core.limits.toml (converters) from them
    cdl/  lef/  benches/  reports/
    datasheets/      one page a cell, generated from a signoff run (below)
    signoff/         configurations, generated limits, pending
    tests/           test_*.py; cases/ (inputs written here), fixtures/, faults/
    doc/design_review.rst   the design review of the plan: one row a finding,
                     with its fix and the test or step that covers it

After a layout change, `make lef-update` copies the new abstracts into `lef/`
and `make reports` rewrites `reports/drawing-paths.md`; commit both.

## Datasheets

Each cell's datasheet, `datasheets/CELL.md`, is written by `crenel datasheet`
from the measured values of one signoff run (`spec/values.csv`) and the
cell's spec. For every figure it gives the worst value over the six corners at
-40, 27 and 125 C, the typ corner's value beside it, the limit and whether it
is met, and the typ corner at 150 C for information. The page names its run:
the configuration, the commit, the date and signoff's verdict line, and lists
the corners. A configuration whose `[library]` lists no cell has no page.

`make datasheets` runs signoff and rewrites the pages. Commit them from a run
of a clean tree, so that the page names a commit that holds the whole design.
`make test` builds the pages again from its own run into `build/datasheets`
and fails where a committed figure no longer matches. The numbers may differ
by one unit in their last printed digit.
