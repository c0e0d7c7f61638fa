* Bang-bang phase detector
.subckt bbpd ref div early vdd vss

* INPUT BUFFERS
* div is compared with ref itself, not with a bias. Both reach the latch through
* identical inverter pairs, so the two sampled edges have the same drive and
* kickback path. The offset that remains follows the difference between the
* edge rates of div and ref at the pins.
Nnd1 div_inverted div vss vss nmos_slvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=242e-9 pdej=242e-9 $ low threshold and a weak pull-up cut the delay's dependence on the input slope
Npd1 div_inverted div vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ 4 fins of load on div with Nnd1
Nnd2 div_sample div_inverted vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9 $ fanout 2 into the input pair
Npd2 div_sample div_inverted vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Nnr1 ref_inverted ref vss vss nmos_slvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=242e-9 pdej=242e-9 $ copy of the div path
Npr1 ref_inverted ref vdd vdd pmos_rvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nnr2 ref_sample ref_inverted vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Npr2 ref_sample ref_inverted vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9

* STRONGARM LATCH
Ntail tail ref vss vss nmos_lvt l=20n nfin=8 asej=8.64e-15 adej=8.64e-15 psej=512e-9 pdej=512e-9 $ twice the pair, fast turn-on at the ref edge
Ninp left div_sample tail vss nmos_lvt l=20n nfin=4 asej=0 adej=4.32e-15 psej=0 pdej=296e-9 $ 4 fins, 10 mV threshold sigma each
Ninn right ref_sample tail vss nmos_lvt l=20n nfin=4 asej=0 adej=4.32e-15 psej=0 pdej=296e-9
Nln1 set_n reset_n left vss nmos_lvt l=20n nfin=4 asej=0 adej=4.32e-15 psej=0 pdej=296e-9 $ regeneration, as strong as the pair
Nln2 reset_n set_n right vss nmos_lvt l=20n nfin=4 asej=0 adej=4.32e-15 psej=0 pdej=296e-9
Nlp1 set_n reset_n vdd vdd pmos_lvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=296e-9 pdej=296e-9 $ equal to the n side for a balanced trip
Nlp2 reset_n set_n vdd vdd pmos_lvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=296e-9 pdej=296e-9
Npc1 set_n ref vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9 $ precharge within the 2 ns low phase
Npc2 reset_n ref vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Npc3 left ref vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ precharges the stack node to avoid memory of the last decision
Npc4 right ref vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9

* SR LATCH
Nsn1 early_held set_n stack_set vss nmos_lvt l=20n nfin=2 asej=0 adej=2.16e-15 psej=0 pdej=188e-9 $ small equal loads on the latch outputs
Nsn2 stack_set late_held vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Nsp1 early_held set_n vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Nsp2 early_held late_held vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Nrn1 late_held reset_n stack_reset vss nmos_lvt l=20n nfin=2 asej=0 adej=2.16e-15 psej=0 pdej=188e-9
Nrn2 stack_reset early_held vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Nrp1 late_held reset_n vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Nrp2 late_held early_held vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9

* RETIMING FLOP
Nck1 ref_bar ref vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9 $ drives the four gates of each clock phase
Npk1 ref_bar ref vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9

* master, open while ref is high
Ntm1 early_held ref master vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9 $ pass gate stronger than the keeper
Nptm1 early_held ref_bar master vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Nmi1 master_bar master vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9 $ drives the slave pass gate
Npmi1 master_bar master vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Nmk1 master_keep master_bar vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ minimum keeper
Npmk1 master_keep master_bar vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Ntm2 master_keep ref_bar master vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nptm2 master_keep ref master vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9

* slave, open while ref is low
Nts1 master_bar ref_bar slave vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9 $ pass gate stronger than the keeper
Npts1 master_bar ref slave vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9
Nsi1 slave_bar slave vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ drives only the keeper
Npsi1 slave_bar slave vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nsk1 slave_keep slave_bar vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ minimum keeper
Npsk1 slave_keep slave_bar vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Nts2 slave_keep ref slave vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9
Npts2 slave_keep ref_bar slave vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9

* OUTPUT
Nout early slave vss vss nmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9 $ 1 fF crossing wire and one logic flop
Npout early slave vdd vdd pmos_lvt l=20n nfin=2 asej=2.16e-15 adej=2.16e-15 psej=188e-9 pdej=188e-9

* WIRE LOADS
Cw_div_inverted div_inverted vss {0.15f*wlscale*cspread}
Cw_div_sample div_sample vss {0.15f*wlscale*cspread}
Cw_ref_inverted ref_inverted vss {0.15f*wlscale*cspread}
Cw_ref_sample ref_sample vss {0.15f*wlscale*cspread}
Cw_tail tail vss {0.15f*wlscale*cspread}
Cw_left left vss {0.15f*wlscale*cspread}
Cw_right right vss {0.15f*wlscale*cspread}
Cw_set_n set_n vss {0.15f*wlscale*cspread}
Cw_reset_n reset_n vss {0.15f*wlscale*cspread}
Cw_stack_set stack_set vss {0.15f*wlscale*cspread}
Cw_stack_reset stack_reset vss {0.15f*wlscale*cspread}
Cw_early_held early_held vss {0.15f*wlscale*cspread}
Cw_late_held late_held vss {0.15f*wlscale*cspread}
Cw_ref_bar ref_bar vss {0.15f*wlscale*cspread}
Cw_master master vss {0.15f*wlscale*cspread}
Cw_master_bar master_bar vss {0.15f*wlscale*cspread}
Cw_master_keep master_keep vss {0.15f*wlscale*cspread}
Cw_slave slave vss {0.15f*wlscale*cspread}
Cw_slave_bar slave_bar vss {0.15f*wlscale*cspread}
Cw_slave_keep slave_keep vss {0.15f*wlscale*cspread}
.ends bbpd
