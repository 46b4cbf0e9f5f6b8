* ugram read divider: the access and driver nfets on the side of a stored 0, with the word line, the bit line and the high node at VPWR

vbl bl 0 {vdd}
vwl wl 0 {vdd}
vhigh high 0 {vdd}

xaccess bl wl low 0 sky130_fd_pr__nfet_01v8 w={w_access} l={length}
xdriver low high 0 0 sky130_fd_pr__nfet_01v8 w={w_driver} l={length}

.control
op
let divider_node_v = v(low)
let access_current_a = -i(vbl)
print divider_node_v access_current_a
.endc

.end
