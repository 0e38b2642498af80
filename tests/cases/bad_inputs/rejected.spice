* a bench that ngspice must reject: an unknown device subcircuit
*@figures none
X1 a b sky130_fd_pr__no_such_device
.control
op
.endc
