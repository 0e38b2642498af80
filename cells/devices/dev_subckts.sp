* dev_subckts.sp -- test fixtures shared by the device benches (memwrite-swing-tile)
* Every fixture holds one device and reports its current through H sources:
*   v(X.nsq) = |Id| * L/W   (A per square, for constant-current VTH and slope)
*   v(X.npu) = |Id| / W     (A per um of width, for Ion/Ioff; in AC: complex I/W)
* Diffusion geometry: each drain and source is one contacted strip ldiff long
* (licon 0.17 + 0.055 to gate + 0.06 enclosure = 0.285, rounded up to 0.29 um),
* AD=AS=W*ldiff um2, PD=PS=2*(W+ldiff) um (gate edge included, BSIM4 permod=1).
.param ldiff=0.29 vlin=0.05

* nfet, Vds=vlin, source at v(vs), body 0, Vgs = v(sw)
.subckt nlin sw vs w=1 l=0.15
Eg g 0 vol='v(vs)+v(sw)'
Ed dd 0 vol='v(vs)+vlin'
Vx dd d 0
Hq nsq 0 Vx {l/w}
Hu npu 0 Vx {1/w}
X1 d g vs 0 sky130_fd_pr__nfet_01v8 W={w} L={l} AD={w*ldiff} AS={w*ldiff} PD={2*(w+ldiff)} PS={2*(w+ldiff)}
.ends

* pfet, |Vds|=vlin, source = body = v(vdd) (Vsb=0), |Vgs| = v(sw)
.subckt plin sw vdd w=1 l=0.15
Eg g 0 vol='v(vdd)-v(sw)'
Ed dd 0 vol='v(vdd)-vlin'
Vx d dd 0
Hq nsq 0 Vx {l/w}
Hu npu 0 Vx {1/w}
X1 d g vdd vdd sky130_fd_pr__pfet_01v8 W={w} L={l} AD={w*ldiff} AS={w*ldiff} PD={2*(w+ldiff)} PS={2*(w+ldiff)}
.ends

* nfet, Vds = v(vdd), source = body = 0, Vgs = v(sw)
.subckt nsat sw vdd w=1 l=0.15
Vx vdd d 0
Hq nsq 0 Vx {l/w}
Hu npu 0 Vx {1/w}
X1 d sw 0 0 sky130_fd_pr__nfet_01v8 W={w} L={l} AD={w*ldiff} AS={w*ldiff} PD={2*(w+ldiff)} PS={2*(w+ldiff)}
.ends

* pfet, |Vds| = v(vdd) (drain at 0), source = body = v(vdd), |Vgs| = v(sw)
.subckt psat sw vdd w=1 l=0.15
Eg g 0 vol='v(vdd)-v(sw)'
Vx d 0 0
Hq nsq 0 Vx {l/w}
Hu npu 0 Vx {1/w}
X1 d g vdd vdd sky130_fd_pr__pfet_01v8 W={w} L={l} AD={w*ldiff} AS={w*ldiff} PD={2*(w+ldiff)} PS={2*(w+ldiff)}
.ends

* nfet gate capacitance: gate at v(vdd) + ac 1, drain = source = body = 0
.subckt ncg vdd w=1 l=0.15
Vac g vdd dc 0 ac 1
Hu npu 0 Vac {1/w}
X1 0 g 0 0 sky130_fd_pr__nfet_01v8 W={w} L={l} AD={w*ldiff} AS={w*ldiff} PD={2*(w+ldiff)} PS={2*(w+ldiff)}
.ends

* pfet gate capacitance: gate at 0 + ac 1, drain = source = body = v(vdd)
.subckt pcg vdd w=1 l=0.15
Vac g 0 dc 0 ac 1
Hu npu 0 Vac {1/w}
X1 vdd g vdd vdd sky130_fd_pr__pfet_01v8 W={w} L={l} AD={w*ldiff} AS={w*ldiff} PD={2*(w+ldiff)} PS={2*(w+ldiff)}
.ends

* nfet off-state drain capacitance: drain at v(vb) + ac 1, gate = source = body = 0;
* ad is the drain area (0 removes the junction), pd its perimeter
.subckt ncd vb w=1 l=0.15 ad=0 pd=0
Vac d vb dc 0 ac 1
Hu npu 0 Vac {1/w}
X1 d 0 0 0 sky130_fd_pr__nfet_01v8 W={w} L={l} AD={ad} AS={w*ldiff} PD={pd} PS={2*(w+ldiff)}
.ends

* pfet off-state drain capacitance: drain at v(vdd)-v(vb) + ac 1 (|Vdb| = v(vb)),
* gate = source = body = v(vdd)
.subckt pcd vb vdd w=1 l=0.15 ad=0 pd=0
Ed dd 0 vol='v(vdd)-v(vb)'
Vac d dd dc 0 ac 1
Hu npu 0 Vac {1/w}
X1 d vdd vdd vdd sky130_fd_pr__pfet_01v8 W={w} L={l} AD={ad} AS={w*ldiff} PD={pd} PS={2*(w+ldiff)}
.ends
