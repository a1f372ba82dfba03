* Supply leakage of the cells with no logic
xtap vdd_tap 0 ifg_tap
xfill vdd_fill 0 ifg_fill_1
xfill4 vdd_fill4 0 ifg_fill_4
vtap vdd_tap 0 {vdd}
vfill vdd_fill 0 {vdd}
vfill4 vdd_fill4 0 {vdd}

.control
op
let tap_leakage_pw = -1e12 * v(vdd_tap) * i(vtap)
let fill_leakage_pw = -1e12 * v(vdd_fill) * i(vfill)
let fill4_leakage_pw = -1e12 * v(vdd_fill4) * i(vfill4)
print tap_leakage_pw fill_leakage_pw fill4_leakage_pw
.endc
.end
