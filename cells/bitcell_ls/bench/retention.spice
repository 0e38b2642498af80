* retention: floating-node retention of bitcell_ls with the switch open and WL low (a cell of the selected row
* while SW is open, before WL rises / after it falls), both stored states.
*@cells  bitcell_ls
*@figures retention_time retention_ratio retention_min_diff
* Bitlines: held by an nMOS load (W=1 L=0.15, gate and drain at VDD) on cbl, as during the precharge phase.
* One transient: cells settle with the switch closed for 1 ns, SW falls at 1 ns and stays low for tsim.
* The floating low node (and S) charge up by leakage; flip = sign change of the stored differential.
* retention_min_diff = smallest stored differential seen while the switch is open (V, X1 and X2);
* retention_ratio = (time to flip, or tsim when none) / tpulse, tpulse = the longest switch-open pulse (spec >= 2).
.param tsim=200n tpulse=4n cbl=20f
.csparam tsim={tsim}
.csparam tpulse={tpulse}
VDD vdd 0 {vdd}
XLD vdd vdd bls 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
CBL bls 0 {cbl}
VWL wl 0 0
VSW sw 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
X1 bls bls wl sw vdd 0 bitcell_ls
X2 bls bls wl sw vdd 0 bitcell_ls
.ic v(x1.q)={vdd} v(x1.qb)=0 v(x2.q)=0 v(x2.qb)={vdd} v(bls)=1.0
.control
set noaskquit
save v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(bls)
let ts = tsim + 1.1e-9
tran 0.2n $&ts uic
let d1 = v(x1.q) - v(x1.qb)
let d2 = v(x2.qb) - v(x2.q)
let dmin1 = vecmin(d1)
let dmin2 = vecmin(d2)
let dmin = dmin1
if dmin2 lt dmin1
  let dmin = dmin2
end
echo "RESULT retention_min_diff $&dmin"
let tflip = tsim
if dmin1 lt 0
  meas tran tf1 when d1=0 fall=1
  let tflip = tf1 - 1.1e-9
end
if dmin2 lt 0
  meas tran tf2 when d2=0 fall=1
  if tf2 - 1.1e-9 lt tflip
    let tflip = tf2 - 1.1e-9
  end
end
let ratio = tflip/tpulse
echo "RESULT retention_time $&tflip"
echo "RESULT retention_ratio $&ratio"
.endc
