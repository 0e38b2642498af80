* precharge.sp -- nMOS-load precharge creep: load gate = drain = VDD, body 0,
* source drives the bitline cap cbl, which starts at 0 V.
* The driver's wrapper supplies: .lib <corner>, and control variables temps, vdds.
* Result lines on stdout: RES vbl<t>ns nload <temp> <vdd> <v(bl) at t>   [V]
.include dev_subckts.sp
.param wload=1.0 lload=0.15 cbl=50f

Vvdd vdd 0 1.8
Xload vdd vdd bl 0 sky130_fd_pr__nfet_01v8 W={wload} L={lload}
+ AD={wload*ldiff} AS={wload*ldiff} PD={2*(wload+ldiff)} PS={2*(wload+ldiff)}
Cbl bl 0 {cbl}
.ic v(bl)=0

.option gmin=1e-15
.control
foreach t $temps
  option temp=$t
  foreach vdd $vdds
    alter vvdd dc=$vdd
    tran 10p 50n 0 10p uic
    foreach tp 1 2 5 10 20 50
      let vbl = -999
      meas tran vbl find v(bl) at={$tp}n
      echo "RES vbl{$tp}ns nload $t $vdd $&vbl"
    end
  end
end
.endc
