* ibias_dc: output currents, own supply current and disabled current of crenel_ibias
* Every output sinks into one node, held at vout_low and then at vout_high;
* iout_ua is printed for each output at both, isupply_ua (both supplies less
* the three outputs) at both, then ioff_ua (both supplies) with en low.
.param vsup={vdd}

Xdut ib_rx ib_tx ib_core en iovdd iovss vdd vss crenel_ibias

Viovdd iovdd 0 dc {vddio}
Viovss iovss 0 dc 0
Vvdd vdd 0 dc {vsup}
Vvss vss 0 dc 0
Ven en 0 dc {vsup}

* output node: vout_low with sel = 0, vout_high with sel = 1
Vsel sel 0 dc 0
Bout out 0 v = {vout_low} + v(sel) * ({vout_high} - {vout_low})
Vmrx ib_rx out dc 0
Vmtx ib_tx out dc 0
Vmcore ib_core out dc 0

.control
set num_threads=1
op
let irx = i(vmrx) * 1e6
let itx = i(vmtx) * 1e6
let icore = i(vmcore) * 1e6
let isup = -(i(viovdd) + i(vvdd)) * 1e6 - irx - itx - icore
echo "iout_ua = $&irx"
echo "iout_ua = $&itx"
echo "iout_ua = $&icore"
echo "isupply_ua = $&isup"
alter vsel dc = 1
op
let irx = i(vmrx) * 1e6
let itx = i(vmtx) * 1e6
let icore = i(vmcore) * 1e6
let isup = -(i(viovdd) + i(vvdd)) * 1e6 - irx - itx - icore
echo "iout_ua = $&irx"
echo "iout_ua = $&itx"
echo "iout_ua = $&icore"
echo "isupply_ua = $&isup"
alter vsel dc = 0
alter ven dc = 0
op
let ioff = -(i(viovdd) + i(vvdd)) * 1e6
echo "ioff_ua = $&ioff"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
