.subckt bbpd ref div early vdd vss

* SLICE
aslice [%vd(ref vss) %vd(div vss)] [ref_digital div_digital] bbpd_slicer

* SAMPLE ON REF RISING
* Both inputs are delayed by 100 ps and ref by the offset on top, which lets the offset take
* either sign up to 100 ps.
aref_shift ref_digital ref_sample bbpd_ref_shift
adiv_shift div_digital div_sample bbpd_div_shift
asample div_sample ref_sample null null decision null bbpd_sampler

* RETIME ON REF FALLING
aref_invert ref_digital ref_bar bbpd_inverter
aretime decision ref_bar null null early_digital null bbpd_retimer
adrive [early_digital] [%vd(early vss)] bbpd_driver

.model bbpd_slicer adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model bbpd_ref_shift d_buffer(rise_delay={100p+bbpd_offset} fall_delay={100p+bbpd_offset}
+ input_load=0)
.model bbpd_div_shift d_buffer(rise_delay=100p fall_delay=100p input_load=0)
.model bbpd_sampler d_dff(clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15
+ rise_delay=1e-15 fall_delay=1e-15 ic=0)
.model bbpd_inverter d_inverter(rise_delay=1e-15 fall_delay=1e-15 input_load=0)
.model bbpd_retimer d_dff(clk_delay={max(bbpd_delay-7.5p-2e-15, 1e-15)} set_delay=1e-15
+ reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15 ic=0)
.model bbpd_driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=15p t_fall=15p)

.ends bbpd
