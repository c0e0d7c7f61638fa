* Two cells for the mismatch writer's test
.subckt pair in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=4 asej=4.32e-15 $ input device
Np1 mid in vdd vdd pmos_lvt l=20n nfin=4 asej=4.32e-15
Nn2 out mid vss vss nmos_slvt l=20n nfin=64
Cw mid vss 0.15f
.ends pair

.subckt other a b vss
Nx a b vss vss nmos_rvt l=20n nfin=2
.ends other
