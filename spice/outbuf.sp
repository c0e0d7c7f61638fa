* Output clock buffer
.subckt outbuf in out vdd vss

* INPUT STAGE
Nn1 stage1 in vss vss nmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ two fins of load on the DCO buffer
Np1 stage1 in vdd vdd pmos_lvt l=20n nfin=1 asej=1.08e-15 adej=1.08e-15 psej=134e-9 pdej=134e-9 $ equal fins put the trip point near vdd/2

* TAPER
Nn2 stage2 stage1 vss vss nmos_lvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=296e-9 pdej=296e-9 $ fanout 4
Np2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin=4 asej=4.32e-15 adej=4.32e-15 psej=296e-9 pdej=296e-9
Nn3 stage3 stage2 vss vss nmos_lvt l=20n nfin=12 asej=12.96e-15 adej=12.96e-15 psej=728e-9 pdej=728e-9 $ fanout 3
Np3 stage3 stage2 vdd vdd pmos_lvt l=20n nfin=12 asej=12.96e-15 adej=12.96e-15 psej=728e-9 pdej=728e-9

* OUTPUT DRIVER
Nn4 out stage3 vss vss nmos_lvt l=20n nfin=40 asej=43.2e-15 adej=43.2e-15 psej=2240e-9 pdej=2240e-9 $ 20 fF pad load plus wire, fanout about 5
Np4 out stage3 vdd vdd pmos_lvt l=20n nfin=40 asej=43.2e-15 adej=43.2e-15 psej=2240e-9 pdej=2240e-9

* WIRE LOADS
Cw_stage1 stage1 vss {0.15f*wlscale*cspread}
Cw_stage2 stage2 vss {0.15f*wlscale*cspread}
Cw_stage3 stage3 vss {0.15f*wlscale*cspread}
.ends outbuf
