.subckt outbuf in out vdd vss

* SLICE, DELAY, DRIVE
* The output bridge is an ideal source, so the 20 fF load does not change the delay.
aslice [%vd(in vss)] [in_digital] outbuf_slicer
adelay in_digital out_digital outbuf_buffer
adrive [out_digital] [%vd(out vss)] outbuf_driver

.model outbuf_slicer adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model outbuf_buffer d_buffer(rise_delay={max(outbuf_delay-7.5p-1e-15, 1e-15)}
+ fall_delay={max(outbuf_delay-7.5p-1e-15, 1e-15)} input_load=0)
.model outbuf_driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=15p t_fall=15p)

.ends outbuf
