* dev_cap.sp -- AC bench: gate and drain capacitance per um of width
* The driver's wrapper supplies: .lib <corner>, and control variables temps, vdds.
* Result lines on stdout: RES <figure> <device> <temp> <vdd> <value>   [F/um]
*   cgg      : Cgg at |Vgs| = VDD, Vds = 0, Vsb = 0 (device on; oxide + overlap + fringe)
*   cdd0/cddv: drain capacitance of the off device (|Vgs| = 0) at |Vdb| = 0 / VDD,
*              junction (AD/PD from dev_subckts.sp) + gate overlap/fringe
*   cj0/cjv  : junction part only = cdd with junction - cdd with AD=PD=0
.include dev_subckts.sp

Vvdd vdd 0 1.8
Vzero z 0 0
Xn042g vdd ncg w=0.42 l=0.15
Xn064g vdd ncg w=0.64 l=0.15
Xn100g vdd ncg w=1.0  l=0.15
Xp042g vdd pcg w=0.42 l=0.15
* drain fixtures: suffix j = with junction, o = junction removed; 0 / v = |Vdb| 0 / VDD
Xn042j0 z   ncd w=0.42 l=0.15 ad={0.42*ldiff} pd={2*(0.42+ldiff)}
Xn042o0 z   ncd w=0.42 l=0.15
Xn042jv vdd ncd w=0.42 l=0.15 ad={0.42*ldiff} pd={2*(0.42+ldiff)}
Xn042ov vdd ncd w=0.42 l=0.15
Xn064j0 z   ncd w=0.64 l=0.15 ad={0.64*ldiff} pd={2*(0.64+ldiff)}
Xn064o0 z   ncd w=0.64 l=0.15
Xn064jv vdd ncd w=0.64 l=0.15 ad={0.64*ldiff} pd={2*(0.64+ldiff)}
Xn064ov vdd ncd w=0.64 l=0.15
Xn100j0 z   ncd w=1.0 l=0.15 ad={1.0*ldiff} pd={2*(1.0+ldiff)}
Xn100o0 z   ncd w=1.0 l=0.15
Xn100jv vdd ncd w=1.0 l=0.15 ad={1.0*ldiff} pd={2*(1.0+ldiff)}
Xn100ov vdd ncd w=1.0 l=0.15
Xp042j0 z   vdd pcd w=0.42 l=0.15 ad={0.42*ldiff} pd={2*(0.42+ldiff)}
Xp042o0 z   vdd pcd w=0.42 l=0.15
Xp042jv vdd vdd pcd w=0.42 l=0.15 ad={0.42*ldiff} pd={2*(0.42+ldiff)}
Xp042ov vdd vdd pcd w=0.42 l=0.15

.option gmin=1e-15
.control
let w2pi = 2*pi*1e6
foreach t $temps
  option temp=$t
  foreach vdd $vdds
    alter vvdd dc=$vdd
    ac lin 1 1e6 1e6
    foreach d n042 n064 n100 p042
      let cgg = abs(imag(v(x{$d}g.npu)))/w2pi
      let cdd0 = abs(imag(v(x{$d}j0.npu)))/w2pi
      let cddv = abs(imag(v(x{$d}jv.npu)))/w2pi
      let cj0 = cdd0 - abs(imag(v(x{$d}o0.npu)))/w2pi
      let cjv = cddv - abs(imag(v(x{$d}ov.npu)))/w2pi
      echo "RES cgg $d $t $vdd $&cgg"
      echo "RES cdd0 $d $t $vdd $&cdd0"
      echo "RES cddv $d $t $vdd $&cddv"
      echo "RES cj0 $d $t $vdd $&cj0"
      echo "RES cjv $d $t $vdd $&cjv"
    end
  end
end
.endc
