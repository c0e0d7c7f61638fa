* Reference receiver
.subckt refrx in out vdd vss

* INPUT STAGE
Nn1 stage1 in vss vss nmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=242e-9 pdej=242e-9 $ wide first stage, the slow 50 ps input edge sets its noise
Np1 stage1 in vdd vdd pmos_lvt l=20n nfin=3 asej=3.24e-15 adej=3.24e-15 psej=242e-9 pdej=242e-9 $ equal fins put the trip point near vdd/2

* TAPER
Nn2 stage2 stage1 vss vss nmos_lvt l=20n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=404e-9 pdej=404e-9 $ fanout 2
Np2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin=6 asej=6.48e-15 adej=6.48e-15 psej=404e-9 pdej=404e-9
Nn3 stage3 stage2 vss vss nmos_lvt l=20n nfin=12 asej=12.96e-15 adej=12.96e-15 psej=728e-9 pdej=728e-9 $ fanout 2
Np3 stage3 stage2 vdd vdd pmos_lvt l=20n nfin=12 asej=12.96e-15 adej=12.96e-15 psej=728e-9 pdej=728e-9

* CLOCK DRIVER
* The ref edge is kept near the divider's div edge rather than as fast as
* possible, because the detector's offset grows with the slope difference
* between its two inputs.
Nn4 out stage3 vss vss nmos_lvt l=20n nfin=24 asej=25.92e-15 adej=25.92e-15 psej=1376e-9 pdej=1376e-9 $ about 6 fF of detector and clock tree, fanout 2.5
Np4 out stage3 vdd vdd pmos_lvt l=20n nfin=24 asej=25.92e-15 adej=25.92e-15 psej=1376e-9 pdej=1376e-9

* WIRE LOADS
Cw_stage1 stage1 vss {0.15f*wlscale*cspread}
Cw_stage2 stage2 vss {0.15f*wlscale*cspread}
Cw_stage3 stage3 vss {0.15f*wlscale*cspread}
.ends refrx
