* Programmable divider, four TSPC 2/3 cells with range extension
.subckt divider ck p0 p1 p2 p3 ext restart div vdd vss

* CONTROL BUFFERS
Nnrestart_in restart_n restart vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nprestart_in restart_n restart vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnrestart_out restart_buffered restart_n vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nprestart_out restart_buffered restart_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnext_in ext_n ext vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npext_in ext_n ext vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnext_out ext_buffered ext_n vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npext_out ext_buffered ext_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9

* CLOCK INPUT
* restart stops the cell-0 clock and sets the cells to the state that a div
* rising edge leaves them in (count0, count2 and count3 high, count1 low, mod
* low, sampled high), the same for every p and ext. It also sets the blank
* latch, which holds div low for that first count, so the first div rising edge
* comes on ck rising edge N after restart falls, whether ck rests high or low
* under restart. out0 is high under restart, so cell 1, sampled and the output
* flop are set with their clock high.
* The held DCO parks ck high, and a release that reached the gate then would
* clock cell 0 at once. clock_enable is cleared by restart and set only while
* ck is low, then holds through every later ck edge. clock_enable_n falls
* about 50 ps after ck (ss_hot), inside ck's low phase. If ck rests low,
* restart must fall about 80 ps (ss_hot) before the next ck rising edge.
* clock_enable = not(restart_buffered + ck.clock_enable_n)
Npenable_clock clock_enable_up ck vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ one fin for the least load on ck, at the supply so that ck couples only into held nodes
Npenable_hold clock_enable_up clock_enable_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ one fin, holds a static node
Npenable_restart clock_enable restart_buffered clock_enable_up vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9 $ one fin, clock_enable moves only at a release
Nnenable_restart clock_enable restart_buffered vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ one fin, restart is held for many ck cycles
Nnenable_hold clock_enable clock_enable_n clock_enable_down vss nmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9 $ one fin, holds a static node
Nnenable_clock clock_enable_down ck vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ one fin for the least load on ck, at the supply as above
Nnenable_n clock_enable_n clock_enable vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ one fin, drives two gates of one fin
Npenable_n clock_enable_n clock_enable vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ one fin, drives two gates of one fin
Nnclock_gatea clock_n ck clock_n_stack vss nmos_lvt l=20n nfin=2 asej=0 adej=2.16e-15 psej=0 pdej=188e-9 $ with the enable gate 6 fins of load on ck, the ring buffer
Nnclock_gateb clock_n_stack clock_enable vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Npclock_gatea clock_n ck vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Npclock_gateb clock_n clock_enable vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Nnclock_buffer clock clock_n vss vss nmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=242e-9 pdej=242e-9 $ drives the 16 clock fins of cell 0
Npclock_buffer clock clock_n vdd vdd pmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=242e-9 pdej=242e-9

* CELL 0
* Each cell holds two TSPC flops on its input clock. count toggles, or stays
* low one cycle more when mod and p are both high (the swallow), and
* mod = count.mod_in passes the end of the count down the chain.
* The device gated by x in every flop is high-threshold. x floats low while
* the clock is high and the stack above lifts it by about 0.2 V. With a
* low-threshold device y leaked away and cell 3 counted 24 instead of 16 (tt).
* Devices are one fin where no reason is given.
Ncount0pq count0_up1 count0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9 $ cell 0 runs at the full ck rate
Ncount0pm count0_up2 mod0 count0_up1 vdd pmos_lvt l=20n nfin=2 asej=0 adej=2.16e-15 psej=0 pdej=188e-9
Ncount0pp count0_up2 p0 count0_up1 vdd pmos_lvt l=20n nfin=2 asej=0 adej=2.16e-15 psej=0 pdej=188e-9
Ncount0pc count0_x clock count0_up2 vdd pmos_lvt l=20n nfin=2 asej=0 adej=2.16e-15 psej=0 pdej=188e-9
Ncount0nq count0_x count0 vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Ncount0nm count0_x mod0 count0_down vss nmos_lvt l=20n nfin=2 asej=0 adej=2.16e-15 psej=0 pdej=188e-9
Ncount0np count0_down p0 vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Ncount0py count0_y clock vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Ncount0ny count0_y count0_x count0_y_stack vss nmos_sram l=20n nfin=2 asej=0 adej=2.16e-15 psej=0 pdej=188e-9 $ high threshold, see below
Ncount0nyc count0_y_stack clock vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Ncount0pz count0 count0_y vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Ncount0nz count0 clock count0_stack vss nmos_lvt l=20n nfin=2 asej=0 adej=2.16e-15 psej=0 pdej=188e-9
Ncount0nzy count0_stack count0_y vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Ncount0pr count0 restart_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ one fin, count0 floats while its clock is stopped low
Nnout0_n out0_n count0 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npout0_n out0_n count0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
* mod is stored high-true. A TSPC output that stays high across a clock edge
* dips for a moment, and mod is low in most cycles.
Nmod0pi mod0_up1 mod1_n vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Nmod0pq mod0_up2 out0_n mod0_up1 vdd pmos_lvt l=20n nfin=2 asej=0 adej=2.16e-15 psej=0 pdej=188e-9
Nmod0pc mod0_x clock mod0_up2 vdd pmos_lvt l=20n nfin=2 asej=0 adej=2.16e-15 psej=0 pdej=188e-9
Nmod0nq mod0_x out0_n vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Nmod0ni mod0_x mod1_n vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Nmod0py mod0_y clock vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Nmod0ny mod0_y mod0_x mod0_y_stack vss nmos_sram l=20n nfin=2 asej=0 adej=2.16e-15 psej=0 pdej=188e-9
Nmod0nyc mod0_y_stack clock vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Nmod0pz mod0 mod0_y vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Nmod0nz mod0 clock mod0_stack vss nmos_lvt l=20n nfin=2 asej=0 adej=2.16e-15 psej=0 pdej=188e-9
Nmod0nzy mod0_stack mod0_y vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Nmod0nr mod0 restart_buffered vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnout0 out0 out0_n vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9 $ clocks cell 1 and both output flops
Npout0 out0 out0_n vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9

* CELL 1
Ncount1pq count1_up1 count1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount1pm count1_up2 mod1 count1_up1 vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Ncount1pp count1_up2 p1 count1_up1 vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Ncount1pc count1_x out0 count1_up2 vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Ncount1nq count1_x count1 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount1nm count1_x mod1 count1_down vss nmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Ncount1np count1_down p1 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount1py count1_y out0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount1ny count1_y count1_x count1_y_stack vss nmos_sram l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Ncount1nyc count1_y_stack out0 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount1pz count1 count1_y vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount1nz count1 out0 count1_stack vss nmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Ncount1nzy count1_stack count1_y vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount1nx count1_x restart_buffered vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ one fin, x has no pull-up while out0 is high
Ncount1py_reset count1_y restart_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ one fin, count1 is set low through y with x held low
Nnout1_n out1_n count1 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npout1_n out1_n count1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod1pi mod1_up1 mod2_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod1pq mod1_up2 out1_n mod1_up1 vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nmod1pc mod1_x out0 mod1_up2 vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nmod1nq mod1_x out1_n vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod1ni mod1_x mod2_n vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod1py mod1_y out0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod1ny mod1_y mod1_x mod1_y_stack vss nmos_sram l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nmod1nyc mod1_y_stack out0 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod1pz mod1 mod1_y vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod1nz mod1 out0 mod1_stack vss nmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nmod1nzy mod1_stack mod1_y vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod1nr mod1 restart_buffered vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod1py_reset mod1_y restart_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ one fin, mod1 is set low through y, and mod2_n holds x low
Nnmod1_n mod1_n mod1 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npmod1_n mod1_n mod1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnout1 out1 out1_n vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npout1 out1 out1_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9

* CELL 2
Ncount2pq count2_up1 count2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount2pm count2_up2 mod2 count2_up1 vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Ncount2pp count2_up2 p2 count2_up1 vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Ncount2pc count2_x out1 count2_up2 vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Ncount2nq count2_x count2 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount2nm count2_x mod2 count2_down vss nmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Ncount2np count2_down p2 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount2py count2_y out1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount2ny count2_y count2_x count2_y_stack vss nmos_sram l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Ncount2nyc count2_y_stack out1 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount2pz count2 count2_y vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount2nz count2 out1 count2_stack vss nmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Ncount2nzy count2_stack count2_y vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount2pr count2 restart_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ one fin, count2 floats while its clock out1 is low
Nnout2_n out2_n count2 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npout2_n out2_n count2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod2pi mod2_up1 mod2_in_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod2pq mod2_up2 out2_n mod2_up1 vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nmod2pc mod2_x out1 mod2_up2 vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nmod2nq mod2_x out2_n vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod2ni mod2_x mod2_in_n vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod2py mod2_y out1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod2ny mod2_y mod2_x mod2_y_stack vss nmos_sram l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nmod2nyc mod2_y_stack out1 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod2pz mod2 mod2_y vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod2nz mod2 out1 mod2_stack vss nmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nmod2nzy mod2_stack mod2_y vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod2nr mod2 restart_buffered vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnmod2_n mod2_n mod2 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npmod2_n mod2_n mod2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnout2 out2 out2_n vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npout2 out2 out2_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9

* CELL 3
* While ext is low, cell 3 is held at count3 high and mod3 low, the state it
* has just after a div edge, and its clock is gated off, so a hop to 16
* starts it from there. restart sets count3 high in both ranges. clock3 can
* be high under restart, because out2 is high and the ext latch keeps the
* last range, so count3 is set through y while clock3 is high and directly
* while it is low.
Ncount3pq count3_up1 count3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount3pm count3_up2 mod3 count3_up1 vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Ncount3pp count3_up2 p3 count3_up1 vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Ncount3pc count3_x clock3 count3_up2 vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Ncount3nq count3_x count3 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount3nm count3_x mod3 count3_down vss nmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Ncount3np count3_down p3 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount3py count3_y clock3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount3ny count3_y count3_x count3_y_stack vss nmos_sram l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Ncount3nyc count3_y_stack clock3 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount3pz count3 count3_y vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount3nz count3 clock3 count3_stack vss nmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Ncount3nzy count3_stack count3_y vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount3ph count3 ext_buffered vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ncount3pr count3 restart_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ restart sets count3 high
Ncount3nr count3_y restart_buffered count3_y_reset vss nmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9 $ y low while clock3 is high
Ncount3nrc count3_y_reset clock3 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ off while clock3 is low, to avoid a fight with the y precharge
Nnout3_n out3_n count3 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npout3_n out3_n count3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod3pq mod3_up out3_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod3pc mod3_x clock3 mod3_up vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nmod3nq mod3_x out3_n vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod3py mod3_y clock3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod3ny mod3_y mod3_x mod3_y_stack vss nmos_sram l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nmod3nyc mod3_y_stack clock3 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod3pz mod3 mod3_y vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod3nz mod3 clock3 mod3_stack vss nmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nmod3nzy mod3_stack mod3_y vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod3nh mod3 ext_n vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod3nr mod3 restart_buffered vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod3nx mod3_x restart_buffered mod3_x_reset vss nmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9 $ with y below, keeps mod3 low while clock3 is high
Nmod3nxc mod3_x_reset clock3 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nmod3py_reset mod3_y restart_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ mod3 is set low through y

* RANGE EXTENSION
* N = 8 + p0 + 2 p1 + 4 p2 with ext low (p3 unused) and
* N = 16 + p0 + 2 p1 + 4 p2 + 8 p3 with ext high.
* mod2_in_n = not(mod3 + ext_n)
Npmia mod2_in_n mod3 mod2_in_up vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Npmib mod2_in_up ext_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnmia mod2_in_n mod3 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnmib mod2_in_n ext_n vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
* ext reaches the cell-3 clock gate through a latch that is open only while
* out2 is low, so a write in mid-count cannot make a clock edge.
Nnla ext_held_n ext_buffered latch_down vss nmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nnlb latch_down out2_n vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npla ext_held_n ext_buffered latch_up vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nplb latch_up out2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnheld ext_held ext_held_n vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npheld ext_held ext_held_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnka ext_held_n ext_held keep_down vss nmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nnkb keep_down out2 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npka ext_held_n ext_held keep_up vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Npkb keep_up out2_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnclock3_gatea clock3_n out2 clock3_n_stack vss nmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nnclock3_gateb clock3_n_stack ext_held vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npclock3_gatea clock3_n out2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npclock3_gateb clock3_n ext_held vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnclock3_buffer clock3 clock3_n vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npclock3_buffer clock3 clock3_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9

* OUTPUT
* sel = count3.(out2 + ext) follows out2 in the short range, where count3 is
* held high, and count3 in the long one, and does not glitch when ext
* changes while both are high. sampled and the output flop retime it on out0
* two ck cycles after the top cell, so div has the same delay in both ranges
* and stays high for 6 to 10 ck cycles. p and ext are first read on the
* second ck rising edge after the one that raises div, so a write that lands
* before it sets the count that this div edge opens.
Nnsa sel_n count3 sel_stack vss nmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nnsb sel_stack out2 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnsc sel_stack ext_buffered vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npsa sel_n count3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npsb sel_n out2 sel_up vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=0 psej=134e-9 pdej=0
Npsc sel_up ext_buffered vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnsel sel sel_n vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npsel sel sel_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
* BLANK LATCH
* restart sets blank, and the first rise of mod1 clears it. sel and sampled
* are high at the release, and blank keeps them off div. mod1 rises after
* both have dropped and before the first div edge, for every N.
* blank = not(restart_n.(blank_n + mod1))
Nnbr blank restart_n blank_stack vss nmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nnbb blank_stack blank_n vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnbm blank_stack mod1 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npbr blank restart_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npbb blank blank_n blank_up vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Npbm blank_up mod1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnblank blank_n blank vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npblank blank_n blank vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9

Nsampledpi sampled_up sel_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nsampledpc sampled_x out0 sampled_up vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nsampledni sampled_x sel_n vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nsampledpy sampled_y out0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nsampledny sampled_y sampled_x sampled_y_stack vss nmos_sram l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nsamplednyc sampled_y_stack out0 vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nsampledpz sampled sampled_y vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nsamplednz sampled out0 sampled_stack vss nmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nsamplednzy sampled_stack sampled_y vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nsamplednr sampled_y restart_buffered vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ one fin, sampled is set high through y, whose precharge is off while out0 is high
* The output flop is static, because a TSPC dip would show on div.
* stretch_d = not((sel + sampled).blank_n)
* The blank device is three fins and the sel device two. With one fin each
* the stack slowed the path from the top cell, and fmax fell from 9.6 to
* 8.3 GHz (tt).
Npta stretch_up sel vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nptb stretch_d sampled stretch_up vdd pmos_lvt l=20n nfin=1 asej=0 adej=1.08e-15 psej=0 pdej=134e-9
Nnta stretch_d sel stretch_down vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Nntb stretch_d sampled stretch_down vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nntc stretch_down blank_n vss vss nmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=242e-9 pdej=242e-9 $ blank holds div low
Nptc stretch_d blank_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nntm master out0_n stretch_d vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nptm master out0 stretch_d vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnmaster master_n master vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npmaster master_n master vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnmaster_keep master_keep master_n vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npmaster_keep master_keep master_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nntk master out0 master_keep vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nptk master out0_n master_keep vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnts slave out0 master_n vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npts slave out0_n master_n vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnslave div_n slave vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npslave div_n slave vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnslave_keep slave_keep div_n vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npslave_keep slave_keep div_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nntl slave out0_n slave_keep vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nptl slave out0 slave_keep vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnsr slave restart_buffered vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9 $ overrides the slave keeper
Npmr master restart_n vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ one fin overrides the master keeper, two stacked fins
Nndiv div div_n vss vss nmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=242e-9 pdej=242e-9 $ drives the detector pair, the edge counter and 1 fF
Npdiv div div_n vdd vdd pmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=242e-9 pdej=242e-9

* WIRE LOADS
c_blank blank vss {0.15f*wlscale*cspread}
c_blank_n blank_n vss {0.15f*wlscale*cspread}
c_blank_stack blank_stack vss {0.15f*wlscale*cspread}
c_blank_up blank_up vss {0.15f*wlscale*cspread}
c_clock clock vss {0.15f*wlscale*cspread}
c_clock3 clock3 vss {0.15f*wlscale*cspread}
c_clock3_n clock3_n vss {0.15f*wlscale*cspread}
c_clock3_n_stack clock3_n_stack vss {0.15f*wlscale*cspread}
c_clock_enable clock_enable vss {0.15f*wlscale*cspread}
c_clock_enable_down clock_enable_down vss {0.15f*wlscale*cspread}
c_clock_enable_n clock_enable_n vss {0.15f*wlscale*cspread}
c_clock_enable_up clock_enable_up vss {0.15f*wlscale*cspread}
c_clock_n clock_n vss {0.15f*wlscale*cspread}
c_clock_n_stack clock_n_stack vss {0.15f*wlscale*cspread}
c_count0 count0 vss {0.15f*wlscale*cspread}
c_count0_down count0_down vss {0.15f*wlscale*cspread}
c_count0_stack count0_stack vss {0.15f*wlscale*cspread}
c_count0_up1 count0_up1 vss {0.15f*wlscale*cspread}
c_count0_up2 count0_up2 vss {0.15f*wlscale*cspread}
c_count0_x count0_x vss {0.15f*wlscale*cspread}
c_count0_y count0_y vss {0.15f*wlscale*cspread}
c_count0_y_stack count0_y_stack vss {0.15f*wlscale*cspread}
c_count1 count1 vss {0.15f*wlscale*cspread}
c_count1_down count1_down vss {0.15f*wlscale*cspread}
c_count1_stack count1_stack vss {0.15f*wlscale*cspread}
c_count1_up1 count1_up1 vss {0.15f*wlscale*cspread}
c_count1_up2 count1_up2 vss {0.15f*wlscale*cspread}
c_count1_x count1_x vss {0.15f*wlscale*cspread}
c_count1_y count1_y vss {0.15f*wlscale*cspread}
c_count1_y_stack count1_y_stack vss {0.15f*wlscale*cspread}
c_count2 count2 vss {0.15f*wlscale*cspread}
c_count2_down count2_down vss {0.15f*wlscale*cspread}
c_count2_stack count2_stack vss {0.15f*wlscale*cspread}
c_count2_up1 count2_up1 vss {0.15f*wlscale*cspread}
c_count2_up2 count2_up2 vss {0.15f*wlscale*cspread}
c_count2_x count2_x vss {0.15f*wlscale*cspread}
c_count2_y count2_y vss {0.15f*wlscale*cspread}
c_count2_y_stack count2_y_stack vss {0.15f*wlscale*cspread}
c_count3 count3 vss {0.15f*wlscale*cspread}
c_count3_down count3_down vss {0.15f*wlscale*cspread}
c_count3_stack count3_stack vss {0.15f*wlscale*cspread}
c_count3_up1 count3_up1 vss {0.15f*wlscale*cspread}
c_count3_up2 count3_up2 vss {0.15f*wlscale*cspread}
c_count3_x count3_x vss {0.15f*wlscale*cspread}
c_count3_y count3_y vss {0.15f*wlscale*cspread}
c_count3_y_reset count3_y_reset vss {0.15f*wlscale*cspread}
c_count3_y_stack count3_y_stack vss {0.15f*wlscale*cspread}
c_div_n div_n vss {0.15f*wlscale*cspread}
c_ext_buffered ext_buffered vss {0.15f*wlscale*cspread}
c_ext_held ext_held vss {0.15f*wlscale*cspread}
c_ext_held_n ext_held_n vss {0.15f*wlscale*cspread}
c_ext_n ext_n vss {0.15f*wlscale*cspread}
c_keep_down keep_down vss {0.15f*wlscale*cspread}
c_keep_up keep_up vss {0.15f*wlscale*cspread}
c_latch_down latch_down vss {0.15f*wlscale*cspread}
c_latch_up latch_up vss {0.15f*wlscale*cspread}
c_master master vss {0.15f*wlscale*cspread}
c_master_keep master_keep vss {0.15f*wlscale*cspread}
c_master_n master_n vss {0.15f*wlscale*cspread}
c_mod0 mod0 vss {0.15f*wlscale*cspread}
c_mod0_stack mod0_stack vss {0.15f*wlscale*cspread}
c_mod0_up1 mod0_up1 vss {0.15f*wlscale*cspread}
c_mod0_up2 mod0_up2 vss {0.15f*wlscale*cspread}
c_mod0_x mod0_x vss {0.15f*wlscale*cspread}
c_mod0_y mod0_y vss {0.15f*wlscale*cspread}
c_mod0_y_stack mod0_y_stack vss {0.15f*wlscale*cspread}
c_mod1 mod1 vss {0.15f*wlscale*cspread}
c_mod1_n mod1_n vss {0.15f*wlscale*cspread}
c_mod1_stack mod1_stack vss {0.15f*wlscale*cspread}
c_mod1_up1 mod1_up1 vss {0.15f*wlscale*cspread}
c_mod1_up2 mod1_up2 vss {0.15f*wlscale*cspread}
c_mod1_x mod1_x vss {0.15f*wlscale*cspread}
c_mod1_y mod1_y vss {0.15f*wlscale*cspread}
c_mod1_y_stack mod1_y_stack vss {0.15f*wlscale*cspread}
c_mod2 mod2 vss {0.15f*wlscale*cspread}
c_mod2_in_n mod2_in_n vss {0.15f*wlscale*cspread}
c_mod2_in_up mod2_in_up vss {0.15f*wlscale*cspread}
c_mod2_n mod2_n vss {0.15f*wlscale*cspread}
c_mod2_stack mod2_stack vss {0.15f*wlscale*cspread}
c_mod2_up1 mod2_up1 vss {0.15f*wlscale*cspread}
c_mod2_up2 mod2_up2 vss {0.15f*wlscale*cspread}
c_mod2_x mod2_x vss {0.15f*wlscale*cspread}
c_mod2_y mod2_y vss {0.15f*wlscale*cspread}
c_mod2_y_stack mod2_y_stack vss {0.15f*wlscale*cspread}
c_mod3 mod3 vss {0.15f*wlscale*cspread}
c_mod3_stack mod3_stack vss {0.15f*wlscale*cspread}
c_mod3_up mod3_up vss {0.15f*wlscale*cspread}
c_mod3_x mod3_x vss {0.15f*wlscale*cspread}
c_mod3_x_reset mod3_x_reset vss {0.15f*wlscale*cspread}
c_mod3_y mod3_y vss {0.15f*wlscale*cspread}
c_mod3_y_stack mod3_y_stack vss {0.15f*wlscale*cspread}
c_out0 out0 vss {0.15f*wlscale*cspread}
c_out0_n out0_n vss {0.15f*wlscale*cspread}
c_out1 out1 vss {0.15f*wlscale*cspread}
c_out1_n out1_n vss {0.15f*wlscale*cspread}
c_out2 out2 vss {0.15f*wlscale*cspread}
c_out2_n out2_n vss {0.15f*wlscale*cspread}
c_out3_n out3_n vss {0.15f*wlscale*cspread}
c_restart_buffered restart_buffered vss {0.15f*wlscale*cspread}
c_restart_n restart_n vss {0.15f*wlscale*cspread}
c_sampled sampled vss {0.15f*wlscale*cspread}
c_sampled_stack sampled_stack vss {0.15f*wlscale*cspread}
c_sampled_up sampled_up vss {0.15f*wlscale*cspread}
c_sampled_x sampled_x vss {0.15f*wlscale*cspread}
c_sampled_y sampled_y vss {0.15f*wlscale*cspread}
c_sampled_y_stack sampled_y_stack vss {0.15f*wlscale*cspread}
c_sel sel vss {0.15f*wlscale*cspread}
c_sel_n sel_n vss {0.15f*wlscale*cspread}
c_sel_stack sel_stack vss {0.15f*wlscale*cspread}
c_sel_up sel_up vss {0.15f*wlscale*cspread}
c_slave slave vss {0.15f*wlscale*cspread}
c_slave_keep slave_keep vss {0.15f*wlscale*cspread}
c_stretch_d stretch_d vss {0.15f*wlscale*cspread}
c_stretch_down stretch_down vss {0.15f*wlscale*cspread}
c_stretch_up stretch_up vss {0.15f*wlscale*cspread}
.ends divider
