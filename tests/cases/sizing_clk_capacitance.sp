* CLK capacitance of ifg_dice_dff_1 at typ, 96.6 ps clock slew and 23.4 fF on Q
* The test replaces @PDK_ROOT@ and @NETLIST@ before it runs the deck.
.control
pre_osdi @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
.endc
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16
.include "@NETLIST@"

xdut clk d q vdd vss ifg_dice_dff_1
vvdd vdd 0 1.2
vvss vss 0 0
cq q 0 23.4f

* A fast first edge stores 0, then CLK rises at 2.5 ns (Q rises) and 5.0 ns (Q falls).
* 96.6 ps from 20% to 80% is a full ramp of 161 ps.
vclk clk 0 pwl(0 0 0.3n 0 0.331n 1.2 0.631n 1.2 0.662n 0
+ 2.4195n 0 2.5805n 1.2 3.5n 1.2 3.531n 0
+ 4.9195n 0 5.0805n 1.2)
vd d 0 pwl(0 0 1.2n 0 1.231n 1.2 3.8n 1.2 3.831n 0)

.control
set num_threads=1
tran 1.25p 6n 0 5p
* Window of each edge: the ramp and 20 ps on either side
meas tran charge_rise integ i(vclk) from=2.3995n to=2.6005n
meas tran charge_fall integ i(vclk) from=4.8995n to=5.1005n
meas tran q_high find v(q) at=3.4n
meas tran q_low find v(q) at=5.9n
let clk_capacitance = -(charge_rise + charge_fall) / 2 / 1.2
print clk_capacitance
quit
.endc
.end
