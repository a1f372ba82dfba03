* ifg_tiehi in a plain deck: 1000 fC pulled out of n3 at 100 ps, 1 fF on L_HI, the least L_HI after the strike
* The test writes the kit's ngspice folder over KITROOT and the extracted netlist's path over NETLISTPATH
.control
pre_osdi KITROOT/osdi/psp103.osdi
pre_osdi KITROOT/osdi/psp103_nqs.osdi
.endc
.lib KITROOT/models/cornerMOSlv.lib mos_tt
.temp 27
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16 trtol=1
.include "NETLISTPATH"
xdut l_hi vdd vss ifg_tiehi
vvdd vdd 0 1.2
vvss vss 0 0
cload l_hi 0 1f
* 1 pC over (exp(-t/200p) - exp(-t/20p)) / 180p, into ground from n3
bstrike xdut.n3 0 i = 1e-12 * (exp(-(time - 100e-12) / 200e-12) - exp(-(time - 100e-12) / 20e-12)) / 180e-12 * u(time - 100e-12)
.tran 0.5p 3.1n 0 2p
.meas tran least min v(l_hi) from=100p to=3.1n
.control
set num_threads=1
run
print least
quit
.endc
.end
