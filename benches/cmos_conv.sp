cml_to_cmos converter at data and clock levels
.include circuits/cmos_flop.spice
.include circuits/cmos_stage1.spice
.include circuits/cmos_clocks.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, each converter on its own meters
* Every supply ramps from zero in 300 ps and the run starts from the all-zero state, as the lane
* does, because ngspice finds no operating point of the bias block with the converters at several
* corners. The stimulus and every check start 6 ns later, once vbt has settled.
.param start=6n
vcc vcc 0 pwl(0 0 300p {vcc})
vdd vdd 0 pwl(0 0 300p {vdd})
vccdata vcc vccd 0
vdddata vdd vddd 0
vccclock vcc vccc 0
vddclock vdd vddc 0
vccidle vcc vcci 0
vddidle vdd vddi 0

* the idle converter's pair emitters float once its foot lifts the tail emitter to vdd, so every
* node keeps a path to ground
.option rshunt=1e12

* tail bias line from the bias block
xbias vdd vbt vcc vdd 0 bias

* data levels, 1010 at 2 Gb/s, referred to vcc so that they ramp with it
vdatap sdp vcc pulse(-0.25 0 {start+0.2n} 30p 30p 470p 1n)
vdatan sdn vcc pulse(0 -0.25 {start+0.2n} 30p 30p 470p 1n)
rdatap sdp dp 50
rdatan sdn dn 50
xdata dp dn outd vbt vccd vddd 0 cml_to_cmos

* clock levels, 1 GHz
vclockp scp vcc pulse(-1.0 -0.75 {start+0.2n} 30p 30p 470p 1n)
vclockn scn vcc pulse(-0.75 -1.0 {start+0.2n} 30p 30p 470p 1n)
rclockp scp cp 50
rclockn scn cn 50
xclock cp cn outc vbt vccc vddc 0 cml_to_cmos series=5.33u

* data levels with long runs, 0000000101111111010 repeated
vrunp srp vcc pwl(0 -0.25 3.5n -0.25 3.53n 0 4n 0 4.03n -0.25 4.5n -0.25 4.53n 0
+ 8n 0 8.03n -0.25 8.5n -0.25 8.53n 0 9n 0 9.03n -0.25 9.5n -0.25) td={start}
vrunn srn vcc pwl(0 0 3.5n 0 3.53n -0.25 4n -0.25 4.03n 0 4.5n 0 4.53n -0.25
+ 8n -0.25 8.03n 0 8.5n 0 8.53n -0.25 9n -0.25 9.03n 0 9.5n 0) td={start}
rrunp srp rp 50
rrunn srn rn 50
xrun rp rn outr vbt vcc vdd 0 cml_to_cmos

* bias off, both inputs at vcc
xidle vcc vcc outi 0 vcci vddi 0 cml_to_cmos
xcidle outi 0 cparasitic c=10f

* loads: the data converter drives a stage input, the clock converter its lane load
xstage outd outc q0 q1 vdd 0 cmos_stage1
xrunload outr outc r0 r1 vdd 0 cmos_stage1

* six more lanes, each the clock input of a stage and what it drives
xlane1 lane1 outc vdd 0 sg13g2_inv_1
xlane2 lane2 outc vdd 0 sg13g2_inv_1
xlane3 lane3 outc vdd 0 sg13g2_inv_1
xlane4 lane4 outc vdd 0 sg13g2_inv_1
xlane5 lane5 outc vdd 0 sg13g2_inv_1
xlane6 lane6 outc vdd 0 sg13g2_inv_1
xclane1 lane1 0 cparasitic c=12f
xclane2 lane2 0 cparasitic c=12f
xclane3 lane3 0 cparasitic c=12f
xclane4 lane4 0 cparasitic c=12f
xclane5 lane5 0 cparasitic c=12f
xclane6 lane6 0 cparasitic c=12f
xclocks outc ck500 ck250 vdd vdd 0 cmos_clocks
xcwired outd 0 cparasitic c=10f
xcwirec outc 0 cparasitic c=30f
xcwirer outr 0 cparasitic c=10f

* differences for the measures
bdata ddata 0 v=v(dp)-v(dn)
bclock dclock 0 v=v(cp)-v(cn)
brun drun 0 v=v(rp)-v(rn)
bvcedata vcedata 0 v=max(v(xdata.colln),v(xdata.collp))-v(xdata.emitter)
bvceclock vceclock 0 v=max(v(xclock.colln),v(xclock.collp))-v(xclock.emitter)
bvcetail vcetail 0 v=v(xdata.tail)-v(xdata.tailemitter)
bvcefollower vcefollower 0 v=v(vccc)-min(v(xclock.shiftn),v(xclock.shiftp))
bvbcdata vbcdata 0 v=max(v(dp)-v(xdata.colln),v(dn)-v(xdata.collp))
bvbctail vbctail 0 v=v(vbt)-v(xclock.tail)

.tran 2p {start+12n} uic

* delay from the input crossing to the output at vdd/2
.meas tran data_rise trig v(ddata) val=0 rise=6 td={start} targ v(outd) val='vdd/2' rise=6 td={start}
.meas tran data_fall trig v(ddata) val=0 fall=6 td={start} targ v(outd) val='vdd/2' fall=6 td={start}
.meas tran clock_rise trig v(dclock) val=0 rise=6 td={start} targ v(outc) val='vdd/2' rise=6 td={start}
.meas tran clock_fall trig v(dclock) val=0 fall=6 td={start} targ v(outc) val='vdd/2' fall=6 td={start}
.meas tran data_delay_ps param='0.5e12*(data_rise+data_fall)'
.meas tran clock_delay_ps param='0.5e12*(clock_rise+clock_fall)'
.meas tran clock_skew_ps param='clock_delay_ps-data_delay_ps'

* duty cycle at 1 GHz
.meas tran data_up when v(outd)='vdd/2' rise=8 td={start}
.meas tran data_down when v(outd)='vdd/2' fall=8 td={start}
.meas tran data_next when v(outd)='vdd/2' rise=9 td={start}
.meas tran data_duty_pct param='100*(data_down-data_up)/(data_next-data_up)'
.meas tran clock_up when v(outc)='vdd/2' rise=8 td={start}
.meas tran clock_down when v(outc)='vdd/2' fall=8 td={start}
.meas tran clock_next when v(outc)='vdd/2' rise=9 td={start}
.meas tran clock_duty_pct param='100*(clock_down-clock_up)/(clock_next-clock_up)'

* pattern dependence: edges after seven equal bits against edges after one
.meas tran run_rise_long trig v(drun) val=0 rise=1 td={start} targ v(outr) val='vdd/2' rise=1 td={start}
.meas tran run_fall_short trig v(drun) val=0 fall=1 td={start} targ v(outr) val='vdd/2' fall=1 td={start}
.meas tran run_rise_short trig v(drun) val=0 rise=2 td={start} targ v(outr) val='vdd/2' rise=2 td={start}
.meas tran run_fall_long trig v(drun) val=0 fall=2 td={start} targ v(outr) val='vdd/2' fall=2 td={start}
.meas tran pattern_spread_ps param='1e12*(max(max(run_rise_long,run_fall_short),max(run_rise_short,run_fall_long))-min(min(run_rise_long,run_fall_short),min(run_rise_short,run_fall_long)))'

* currents of one converter, averaged over whole periods
.meas tran vcc_data_avg avg i(vccdata) from={start+4n} to={start+12n}
.meas tran vdd_data_avg avg i(vdddata) from={start+4n} to={start+12n}
.meas tran vcc_data_ua param='1e6*vcc_data_avg'
.meas tran vdd_data_ua param='1e6*vdd_data_avg'
.meas tran vdd_clock_avg avg i(vddclock) from={start+4n} to={start+12n}
.meas tran vdd_clock_ua param='1e6*vdd_clock_avg'
.meas tran power_data_uw param='1e6*(vcc_data_avg*vcc+vdd_data_avg*vdd)'
.meas tran vcc_idle_avg avg i(vccidle) from={start+4n} to={start+12n}
.meas tran vdd_idle_avg avg i(vddidle) from={start+4n} to={start+12n}
.meas tran power_idle_uw param='1e6*(vcc_idle_avg*vcc+vdd_idle_avg*vdd)'

* bias line, settled before the stimulus starts
.meas tran vbt_start find v(vbt) at={start}
.meas tran vbt_end find v(vbt) at={start+11n}

* safe operating area
.meas tran vce_input_data max v(vcedata) from={start}
.meas tran vce_input_clock max v(vceclock) from={start}
.meas tran vce_tail_data max v(vcetail) from={start}
.meas tran vce_follower_clock max v(vcefollower) from={start}
.meas tran vbc_input_data max v(vbcdata) from={start}
.meas tran vbc_tail_clock max v(vbctail) from={start}
.meas tran gate_data max v(xdata.gatep) from={start}
.meas tran gate_clock_min min v(xclock.gatep) from={start}
.meas tran gate_idle max v(xidle.gatep) from={start}
.end
