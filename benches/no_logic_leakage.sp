* Supply leakage of the cells with no logic
xtap vdd_tap 0 ifg_tap
xfill vdd_fill 0 ifg_fill_1
vtap vdd_tap 0 {vdd}
vfill vdd_fill 0 {vdd}

.control
op
let tap_leakage_pw = -1e12 * v(vdd_tap) * i(vtap)
let fill_leakage_pw = -1e12 * v(vdd_fill) * i(vfill)
print tap_leakage_pw fill_leakage_pw
.endc
.end
