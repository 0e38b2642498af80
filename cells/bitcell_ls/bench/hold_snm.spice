* hold_snm: static noise margin of bitcell_ls, hold: WL low, switch closed, bitlines at the nMOS precharge level (spec >= 150 mV).
*@cells  bitcell_ls
*@figures hold_snm
* Method: Seevinck rotated axes (u = (x-y)/sqrt2, v = (x+y)/sqrt2) on two half cells; each half is one
* inverter of the cell with its own copy of the source switch (closed) and its access device. Each half has its
* own S node, so the current of the other pull-down does not lift S: this is the conservative textbook SNM.
* (Driving Q of a real full instance by name, x1.q, was tried: the shared S then helps and gives ~2.6x larger
* values, e.g. 0.234 vs 0.089 V at sf 1.8 V 27 C; not used, since it mixes the noise source into the PD drain.)
* SIZES: not copied by hand. A real instance XREF of the cell (whichever view the driver includes) is loaded; at
* the schematic view the control block reads W/L of XREF's devices (@m.xref.xpdl... ) and sets the half-cell
* parameters with alterparam + reset (re-parse, so the model bins follow). The extracted netlist names its devices
* X0..Xn, so there the .param block below is the fallback: it equals the schematic, which LVS ties to the layout
* (the DC SNM depends only on the devices). A schematic mis-size therefore moves this figure.
* Bitline level: nMOS load (W=1 L=0.15, gate/drain VDD) charging cbl from 0 V for 5 ns.
* SNM = min over the two lobes of (largest v-distance between the curves)/sqrt2.
.param cbl=20f
.param bc_wpu=0.42 bc_lpu=0.5 bc_wpd=1.0 bc_wax=1.0 bc_wsw=1.2
.csparam bc_wpu={bc_wpu} bc_lpu={bc_lpu} bc_wpd={bc_wpd} bc_wax={bc_wax} bc_wsw={bc_wsw}
.subckt bitcell_ls_half in out bl wl sw vdd vss
XPU out in vdd vdd sky130_fd_pr__pfet_01v8 W={bc_wpu} L={bc_lpu}
XPD out in s   vss sky130_fd_pr__nfet_01v8 W={bc_wpd} L=0.15
XAX bl  wl out vss sky130_fd_pr__nfet_01v8 W={bc_wax} L=0.15
XSW s   sw vss vss sky130_fd_pr__nfet_01v8 W={bc_wsw} L=0.15
.ends bitcell_ls_half
VDD vdd 0 {vdd}
VWL wl 0 0
VSW sw 0 {vdd}
VBLS bl 0 1.2
VU u 0 0
XLD vdd vdd pc 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
CPC pc 0 {cbl}
XREF bl bl wl sw vdd 0 bitcell_ls
XH1 x1 y1 bl wl sw vdd 0 bitcell_ls_half
B1 x1 0 V=v(y1)+1.41421356*v(u)
XH2 y2 x2 bl wl sw vdd 0 bitcell_ls_half
B2 y2 0 V=v(x2)-1.41421356*v(u)
.ic v(pc)=0
.control
set noaskquit
tran 20p 5n
let vp = v(pc)[length(v(pc))-1]
set vpre = "$&vp"
* sizes from the real instance (schematic view); unchanged fallback at the extracted view
let szok = 0
let wpu = bc_wpu
let lpu = bc_lpu
let wpd = bc_wpd
let wax = bc_wax
let wsw = bc_wsw
if length(@m.xref.xpul.msky130_fd_pr__pfet_01v8[w]) gt 0
  let wpu = @m.xref.xpul.msky130_fd_pr__pfet_01v8[w]*1e6
  let lpu = @m.xref.xpul.msky130_fd_pr__pfet_01v8[l]*1e6
  let wpd = @m.xref.xpdl.msky130_fd_pr__nfet_01v8[w]*1e6
  let wax = @m.xref.xaxl.msky130_fd_pr__nfet_01v8[w]*1e6
  let wsw = @m.xref.xsw.msky130_fd_pr__nfet_01v8[w]*1e6
  let szok = 1
end
echo "sizes from instance $&szok: PU $&wpu/$&lpu PD $&wpd AX $&wax SW $&wsw"
alterparam bc_wpu = $&wpu
alterparam bc_lpu = $&lpu
alterparam bc_wpd = $&wpd
alterparam bc_wax = $&wax
alterparam bc_wsw = $&wsw
reset
alter VBLS dc = $vpre
let vmax = vdd/1.41421356
let vmin = -vmax
set vm = "$&vmax"
set vn = "$&vmin"
dc VU $vn $vm 0.002
let v1 = (v(x1)+v(y1))/1.41421356
let v2 = (v(x2)+v(y2))/1.41421356
let d = v2 - v1
let inb = (v(x1) ge -0.001)*(v(x1) le vdd+0.001)*(v(y2) ge -0.001)*(v(y2) le vdd+0.001)
let pos = (v(u) gt 0)*inb
let neg = (v(u) lt 0)*inb
let lobe1 = vecmax(d*pos)/1.41421356
let lobe2 = vecmax(-d*neg)/1.41421356
let snm = lobe1
if lobe2 lt lobe1
  let snm = lobe2
end
echo "RESULT hold_snm $&snm"
wrdata {$outdir}/butterfly.txt v(x1) v(y1) v(x2) v(y2)
.endc
