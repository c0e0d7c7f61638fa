DCO testbench, codes stepped with the ring running
.include @HEADER@
.include @NETLIST@
.include clock_load.sp
.include codes.sp
.include state.sp

* SUPPLIES
* The clock load and the code drivers have their own supplies, so i(vdd) is the DCO alone.
* The DCO supply net is not named vdd because ngspice disconnects a node that shares its name
* with a .param when it stands past the 100th node of an instance line.
vdd vdd_dco 0 {vdd+supply_offset}
vss vss 0 0
vload vdd_load 0 {vdd}

* DCO
xdco band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22
+ fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36
+ fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50
+ fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 fine64
+ fine65 fine66 fine67 fine68 fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78
+ fine79 fine80 fine81 fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92
+ fine93 fine94 fine95 fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104 fine105
+ fine106 fine107 fine108 fine109 fine110 fine111 fine112 fine113 fine114 fine115 fine116 fine117
+ fine118 fine119 fine120 fine121 fine122 fine123 fine124 fine125 fine126 fine127 fine128 fine129
+ fine130 fine131 fine132 fine133 fine134 fine135 fine136 fine137 fine138 fine139 fine140 fine141
+ fine142 fine143 fine144 fine145 fine146 fine147 fine148 fine149 fine150 fine151 fine152 fine153
+ fine154 fine155 fine156 fine157 fine158 fine159 fine160 fine161 fine162 fine163 fine164 fine165
+ fine166 fine167 fine168 fine169 fine170 fine171 fine172 fine173 fine174 fine175 fine176 fine177
+ fine178 fine179 fine180 fine181 fine182 fine183 fine184 fine185 fine186 fine187 fine188 fine189
+ fine190 fine191 en ck vdd_dco vss dco

* CLOCK LOAD
* One kit INVx1 (3 + 3 LVT fins) stands for the divider's first clock input and the output
* buffer's first stage.
xload vss vdd_load ck ck_load INVx1_ASAP7_75t_L
cw_ck ck vss {2f*wlscale*cspread}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The varactors' internal nodes stall Newton at ff_cold (137 s of CPU for 2 ns), which 1 Gohm from
* every node to ground cures. That shunt slows the default solver sevenfold at ss_hot, and KLU
* runs both corners in about 6 s. The shunt draws under 1 nA a node, which no figure can see.
option method=trap rshunt=1e9 klu
@SAVE@
tran @STEP@ @STOP@ 0 @STEP@
rusage traniter tranpoints
wrdata wave.txt v(ck) i(vdd) v(en)@WAVE@
@PLATES@
@RAW@
.endc

.end
