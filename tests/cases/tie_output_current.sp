* sg13g2_tiehi in a plain deck: the current of L_HI swept from VDD down, read at 90% of VDD
.control
pre_osdi {osdi}/psp103.osdi
pre_osdi {osdi}/psp103_nqs.osdi
.endc
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include "{netlist}"
xdut l_hi vdd vss sg13g2_tiehi
vvdd vdd 0 1.2
vvss vss 0 0
vout l_hi 0 1.2
.control
set num_threads=1
dc vout 1.2 0.96 -0.012
let sourced = i(vout)
meas dc held find sourced at=1.08
quit
.endc
.end
