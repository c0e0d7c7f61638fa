.subckt refrx in out vdd vss

* SLICE, DELAY, DRIVE
* The output bridge puts half of its 15 ps edge onto the delay, so the buffer takes the rest.
aslice [%vd(in vss)] [in_digital] refrx_slicer
adelay in_digital out_digital refrx_buffer
adrive [out_digital] [%vd(out vss)] refrx_driver

.model refrx_slicer adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model refrx_buffer d_buffer(rise_delay={max(refrx_delay-7.5p-1e-15, 1e-15)}
+ fall_delay={max(refrx_delay-7.5p-1e-15, 1e-15)} input_load=0)
.model refrx_driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=15p t_fall=15p)

.ends refrx
