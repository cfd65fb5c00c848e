* trial deck
x1 a b vf 0 inv_unit
xb a 0 0 vf vf c sky130_fd_sc_hd__buf_2
vf vf 0 {vdd}
r1 a b 1meg
.control
op
print v(a) v(c)
echo "pm_deg = 60"
.endc
.end
