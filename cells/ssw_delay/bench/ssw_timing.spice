* ssw_timing: source-switch / word-line ordering of one write cycle, per trim code.
*@cells  ssw_delay row_decoder
*@figures ssw_delay order_margin_open order_margin_close wl_pulse read_wl read_sw_min
*@codes  0 1 2 3
*@shortcodes 0 3
* Read (RD pulse at 9 ns): read_wl = WL0 peak / VDD, read_sw_min = lowest SW0 / VDD over the read (switch closed).
* Chain: WEN -> ssw_delay -> OPEN, WLEN -> row_decoder (address 0) -> SW0 (row switch line), WL0 (word line).
* Per-row SW (lead decision): SW0 load = 16 switch-nfet gates (W=wsw each) + cwsw wire;
* WL0 load = 32 access gates (W=wacc each) + cwl wire.
.param wsw=0.6 cwsw=10f wacc=0.5 cwl=8f tpw=3n
.param d1v={code>1.5 ? vdd : 0}
.param d0v={(code-(code>1.5 ? 2 : 0))>0.5 ? vdd : 0}
VDD vdd 0 {vdd}
VWEN wen 0 PULSE(0 {vdd} 1n 50p 50p {tpw} 20n)
VD0 d0 0 {d0v}
VD1 d1 0 {d1v}
VA a 0 0
* read strobe after the write: WL0 must rise while SW0 (the switch gate) stays high
VRD rd 0 PULSE(0 {vdd} 9n 50p 50p 1.5n 20n)
XT wen rd d0 d1 open wlen vdd 0 ssw_delay
XD a a a a wlen open wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ sw sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 vdd 0 row_decoder
* row-0 switch line load (16 switch gates + wire)
XLSW 0 sw 0 0 sky130_fd_pr__nfet_01v8 W={16*wsw} L=0.15
CSW sw 0 {cwsw}
* word-line load of row 0
XLWL 0 wl0 0 0 sky130_fd_pr__nfet_01v8 W={32*wacc} L=0.15
CWL wl0 0 {cwl}
.control
set noaskquit
* step ceiling 10 ps (was 2 ps: 4.7x the run time; the figures moved by 0.3 ps or less, ss 1.6 V 85 C extracted)
tran 10p 11.5n
let v10 = 0.1*vdd
let v50 = 0.5*vdd
meas tran tswf  when v(sw)=v50 fall=1
meas tran twlr  when v(wlen)=v50 rise=1
meas tran tsw10 when v(sw)=v10 fall=1
meas tran twl10r when v(wl0)=v10 rise=1
meas tran twl10f when v(wl0)=v10 fall=1
meas tran tsw10r when v(sw)=v10 rise=1
meas tran twl50r when v(wl0)=v50 rise=1
meas tran twl50f when v(wl0)=v50 fall=1
let dly = twlr - tswf
let mopen = twl10r - tsw10
let mclose = tsw10r - twl10f
let pw = twl50f - twl50r
echo "RESULT ssw_delay $&dly"
echo "RESULT order_margin_open $&mopen"
echo "RESULT order_margin_close $&mclose"
echo "RESULT wl_pulse $&pw"
meas tran rwl max v(wl0) from=9.2n to=10.5n
meas tran rsw min v(sw) from=8.8n to=11.5n
meas tran vdds find v(vdd) at=1n
let rwlr = rwl/vdds
let rswr = rsw/vdds
echo "RESULT read_wl $&rwlr"
echo "RESULT read_sw_min $&rswr"
.endc
.end
