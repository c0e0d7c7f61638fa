.subckt divider ck p0 p1 p2 p3 ext restart div vdd vss

* SLICE
aslice [%vd(ck vss) %vd(p0 vss) %vd(p1 vss) %vd(p2 vss) %vd(p3 vss) %vd(ext vss)
+ %vd(restart vss)] [clock n0 n1 n2 select_p3 n4 hold] divider_slicer

* MODULUS
* The count runs from N down to 1 and N needs no adder: 8 + p is 01ppp and 16 + p is 1pppp.
an3 [~n4 select_p3] n3 divider_or

* DOWN COUNTER
* The count ends at 1 or 0. Every flop powers up at 0, so the first ck edge of a run loads N
* and raises div even when restart is never used.
aend [~count1 ~count2 ~count3 ~count4] last divider_and

aborrow2 [count_bar0 count_bar1] borrow2 divider_and
aborrow3 [count_bar0 count_bar1 count_bar2] borrow3 divider_and
aborrow4 [count_bar0 count_bar1 count_bar2 count_bar3] borrow4 divider_and
adown1 [count1 count0] down1 divider_xnor
adown2 [count2 borrow2] down2 divider_xor
adown3 [count3 borrow3] down3 divider_xor
adown4 [count4 borrow4] down4 divider_xor

aload0 [last n0] load0 divider_and
aload1 [last n1] load1 divider_and
aload2 [last n2] load2 divider_and
aload3 [last n3] load3 divider_and
aload4 [last n4] load4 divider_and
akeep0 [~last count_bar0] keep0 divider_and
akeep1 [~last down1] keep1 divider_and
akeep2 [~last down2] keep2 divider_and
akeep3 [~last down3] keep3 divider_and
akeep4 [~last down4] keep4 divider_and
anext0 [load0 keep0] next0 divider_or
anext1 [load1 keep1] next1 divider_or
anext2 [load2 keep2] next2 divider_or
anext3 [load3 keep3] next3 divider_or
anext4 [load4 keep4] next4 divider_or

* restart loads N at once, so the first div rising edge comes on ck edge N after the
* release, as in the transistor divider.
aset0 [hold n0] set0 divider_and
aset1 [hold n1] set1 divider_and
aset2 [hold n2] set2 divider_and
aset3 [hold n3] set3 divider_and
aset4 [hold n4] set4 divider_and
aclear0 [hold ~n0] clear0 divider_and
aclear1 [hold ~n1] clear1 divider_and
aclear2 [hold ~n2] clear2 divider_and
aclear3 [hold ~n3] clear3 divider_and
aclear4 [hold ~n4] clear4 divider_and
acount0 next0 clock set0 clear0 count0 count_bar0 divider_flop
acount1 next1 clock set1 clear1 count1 count_bar1 divider_flop
acount2 next2 clock set2 clear2 count2 count_bar2 divider_flop
acount3 next3 clock set3 clear3 count3 count_bar3 divider_flop
acount4 next4 clock set4 clear4 count4 count_bar4 divider_flop

* HALF COUNT
* N/2 is kept from the last load, so a new N cannot move the falling edge of the current count.
ahalf_load0 [last n1] half_load0 divider_and
ahalf_load1 [last n2] half_load1 divider_and
ahalf_load2 [last n3] half_load2 divider_and
ahalf_load3 [last n4] half_load3 divider_and
ahalf_keep0 [~last half0] half_keep0 divider_and
ahalf_keep1 [~last half1] half_keep1 divider_and
ahalf_keep2 [~last half2] half_keep2 divider_and
ahalf_keep3 [~last half3] half_keep3 divider_and
ahalf_next0 [half_load0 half_keep0] half_next0 divider_or
ahalf_next1 [half_load1 half_keep1] half_next1 divider_or
ahalf_next2 [half_load2 half_keep2] half_next2 divider_or
ahalf_next3 [half_load3 half_keep3] half_next3 divider_or
ahalf_set0 [hold n1] half_set0 divider_and
ahalf_set1 [hold n2] half_set1 divider_and
ahalf_set2 [hold n3] half_set2 divider_and
ahalf_set3 [hold n4] half_set3 divider_and
ahalf_clear0 [hold ~n1] half_clear0 divider_and
ahalf_clear1 [hold ~n2] half_clear1 divider_and
ahalf_clear2 [hold ~n3] half_clear2 divider_and
ahalf_clear3 [hold ~n4] half_clear3 divider_and
ahalf0 half_next0 clock half_set0 half_clear0 half0 null divider_flop
ahalf1 half_next1 clock half_set1 half_clear1 half1 null divider_flop
ahalf2 half_next2 clock half_set2 half_clear2 half2 null divider_flop
ahalf3 half_next3 clock half_set3 half_clear3 half3 null divider_flop

* OUTPUT
* div rises on the load and falls when the count reaches N/2.
amatch0 [count_bar0 half0] match0 divider_xnor
amatch1 [down1 half1] match1 divider_xnor
amatch2 [down2 half2] match2 divider_xnor
amatch3 [down3 half3] match3 divider_xnor
amatch [match0 match1 match2 match3 ~down4] match divider_and
adiv_keep [divided ~match] divided_keep divider_and
adiv_next [last divided_keep] divided_next divider_or
adivided divided_next clock null hold divided null divider_output_flop
adrive [divided] [%vd(div vss)] divider_driver

.model divider_slicer adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15
+ fall_delay=1e-15)
.model divider_and d_and(rise_delay=1e-15 fall_delay=1e-15 input_load=0)
.model divider_or d_or(rise_delay=1e-15 fall_delay=1e-15 input_load=0)
.model divider_xor d_xor(rise_delay=1e-15 fall_delay=1e-15 input_load=0)
.model divider_xnor d_xnor(rise_delay=1e-15 fall_delay=1e-15 input_load=0)
.model divider_flop d_dff(clk_delay=1p set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15
+ fall_delay=1e-15 ic=0)
.model divider_output_flop d_dff(clk_delay={max(divider_delay-7.5p-2e-15, 1e-15)}
+ set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15 ic=0)
.model divider_driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise=15p t_fall=15p)

.ends divider
