* rx_prbs: crenel_rx on one PRBS7 period, bias from crenel_ibias
* The pads are driven straight from a PRBS7 generator (x^7 + x^6 + 1) at the
* row's rate, swing and common mode; each CML output carries cload to vss.
* The bench writes the waveforms to rx_prbs.dat and crenel link-eye reads them.
.param vsup={vdd}
.param bitrate={rate}
.param ui={1/bitrate}
.param lead=8 bits=127
.param tstop={(lead + bits + 4) * ui}

Xdut padp padn p2c_p p2c_n ib vcm iovdd_rx iovss vdd_rx vss crenel_rx
Xbias ib ib_tx ib_core en iovdd iovss vdd vss crenel_ibias

Viovdd iovdd 0 dc {vddio}
Viovdd_rx iovdd_rx 0 dc {vddio}
Viovss iovss 0 dc 0
Vvdd vdd 0 dc {vsup}
Vvdd_rx vdd_rx 0 dc {vsup}
Vvss vss 0 dc 0
Ven en 0 dc {vsup}
Vtx ib_tx 0 dc {vsup}
Vcore ib_core 0 dc {vsup}
Cp p2c_p vss {cload}
Cn p2c_n vss {cload}

* PRBS7 from a 7-stage shift register clocked at the rate; the input edge is
* 50 ps from 0 to 100%
Vclk clka 0 pulse(0 1 {ui/2} 1e-12 1e-12 {ui/2-1e-12} {ui})
Aclk [clka] [clk] clkin
.model clkin adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
Afb [q6 q7] q0 feedback
.model feedback d_xor(rise_delay=1e-12 fall_delay=1e-12)
A1 q0 clk nul nul q1 q1b stage1
A2 q1 clk nul nul q2 q2b stage
A3 q2 clk nul nul q3 q3b stage
A4 q3 clk nul nul q4 q4b stage
A5 q4 clk nul nul q5 q5b stage
A6 q5 clk nul nul q6 q6b stage
A7 q6 clk nul nul q7 q7b stage
.model stage d_dff(clk_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model stage1 d_dff(clk_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=1)
Abit [q7] [bit] edge
.model edge dac_bridge(out_low=-0.5 out_high=0.5 t_rise=50e-12 t_fall=50e-12)
Bp padp 0 v = {in_vcm} + v(bit) * {in_swing} / 2
Bn padn 0 v = {in_vcm} - v(bit) * {in_swing} / 2

* KLU reads the same figures to six digits here as the default solver and
* takes a third less CPU with extracted crenel_ibias in the deck
.option klu
.tran {ui/25} {tstop} 0 {ui/25}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let vin = v(padp) - v(padn)
let vout = v(p2c_p) - v(p2c_n)
let vcm_out = (v(p2c_p) + v(p2c_n)) / 2
let iovdd_a = -i(viovdd_rx)
let vdd_a = -i(vvdd_rx)
wrdata rx_prbs.dat vin vout vcm_out iovdd_a vdd_a
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
