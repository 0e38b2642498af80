* rowdec_wl: word-line and switch-line timing of row 0 of the 16-row decoder.
*@cells  row_decoder
*@figures wl_delay wl_rise wl_fall addr_delay sw_fall_delay sw_fall
*@codes  -
* Phase 1 (address 0 held): WLEN pulses -> WL0: wl_delay (WLEN 50% -> WL0 50%), wl_rise / wl_fall (10-90%).
*                           OPEN pulses -> SW0 falls: sw_fall_delay (OPEN 50% -> SW0 50%), sw_fall (90-10%).
* Phase 2 (WLEN high): address goes 1 -> 0 (A0 falls): addr_delay (A0 50% -> WL0 50%).
* Loads: WL0 = 32 access-gate nfets (W = wacc each) + cwl wire; SW0 = 16 switch gates (W = wsw) + cwsw.
.param wacc=0.5 cwl=8f wsw=0.6 cwsw=10f
VDD vdd 0 {vdd}
VA0 a0 0 PWL(0 0 6n 0 6.05n {vdd} 9n {vdd} 9.05n 0)
VWLEN wlen 0 PWL(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 8n 0 8.05n {vdd})
VOPEN open 0 PWL(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
XD a0 0 0 0 wlen open wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 vdd 0 row_decoder
XLWL 0 wl0 0 0 sky130_fd_pr__nfet_01v8 W={32*wacc} L=0.15
CWL wl0 0 {cwl}
XLSW 0 sw0 0 0 sky130_fd_pr__nfet_01v8 W={16*wsw} L=0.15
CSW sw0 0 {cwsw}
.control
set noaskquit
* step ceiling 10 ps (was 2 ps: 3.5x the run time; the six figures moved by 0.4 ps or less, ss 1.6 V 85 C extracted)
tran 10p 12n
let v10 = 0.1*vdd
let v50 = 0.5*vdd
let v90 = 0.9*vdd
meas tran ten  when v(wlen)=v50 rise=1
meas tran twl  when v(wl0)=v50 rise=1
meas tran tr1  when v(wl0)=v10 rise=1
meas tran tr9  when v(wl0)=v90 rise=1
meas tran tf9  when v(wl0)=v90 fall=1
meas tran tf1  when v(wl0)=v10 fall=1
meas tran top  when v(open)=v50 rise=1
meas tran tsw  when v(sw0)=v50 fall=1
meas tran ts9  when v(sw0)=v90 fall=1
meas tran ts1  when v(sw0)=v10 fall=1
meas tran ta   when v(a0)=v50 fall=1
meas tran twl2 when v(wl0)=v50 rise=2
let d1 = twl - ten
let d2 = tr9 - tr1
let d3 = tf1 - tf9
let d4 = twl2 - ta
let d5 = tsw - top
let d6 = ts1 - ts9
echo "RESULT wl_delay $&d1"
echo "RESULT wl_rise $&d2"
echo "RESULT wl_fall $&d3"
echo "RESULT addr_delay $&d4"
echo "RESULT sw_fall_delay $&d5"
echo "RESULT sw_fall $&d6"
.endc
.end
