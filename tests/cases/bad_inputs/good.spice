* a minimal bench that must run: on-current of one nfet
V1 d 0 {vdd}
X1 d d 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
.control
op
let id = -i(V1)
echo "RESULT id_probe $&id"
.endc
