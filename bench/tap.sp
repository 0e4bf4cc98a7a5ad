* sh_tap between the rails: no path from VPWR to VGND, and the charge its rails take

vdd vpwr 0 pwl(0 0 1n 0 1.2n {vdd})
vss vgnd 0 0
xtap vgnd vpwr sh_tap

.tran 1p 3n
.meas tran i_rail avg i(vdd) from=2.5n to=3n
.meas tran q_rail integ i(vdd) from=0.9n to=2n
.meas tran leak_na param='abs(i_rail) * 1e9'
.meas tran rail_cap_ff param='abs(q_rail) / vdd * 1e15'

.end
