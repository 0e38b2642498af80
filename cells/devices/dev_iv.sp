* dev_iv.sp -- DC bench: constant-current VTH (with body effect), Ion, Ioff, slope
* The driver's wrapper supplies: .lib <corner>, and control variables temps, vdds.
* Result lines on stdout: RES <figure> <device> <temp> <vdd> <value>
*   vth   : Vgs (|Vgs| for pfet) where Id = ivt*W/L at |Vds| = vlin        [V]
*   ion   : |Id|/W at |Vgs| = |Vds| = VDD, Vsb = 0                          [A/um]
*   ioff  : |Id|/W at Vgs = 0, |Vds| = VDD (includes junction leak, GIDL)    [A/um]
*   ss    : Vgs(Id=10*isub*W/L) - Vgs(Id=isub*W/L) at |Vds| = VDD           [mV/dec]
.include dev_subckts.sp
.param ivt=100n isub=1n

Vvdd vdd 0 1.8
Vsw  sw  0 0
Vs05 s05 0 0.5
Vs12 s12 0 1.2
* linear-region VTH fixtures; device name = type, width*100, source-body voltage
Xn042_vsb0   sw 0   nlin w=0.42 l=0.15
Xn042_vsb05  sw s05 nlin w=0.42 l=0.15
Xn042_vsb12  sw s12 nlin w=0.42 l=0.15
Xn064_vsb0   sw 0   nlin w=0.64 l=0.15
Xn064_vsb05  sw s05 nlin w=0.64 l=0.15
Xn064_vsb12  sw s12 nlin w=0.64 l=0.15
Xn100_vsb0   sw 0   nlin w=1.0  l=0.15
Xn100_vsb05  sw s05 nlin w=1.0  l=0.15
Xn100_vsb12  sw s12 nlin w=1.0  l=0.15
Xp042_vsb0   sw vdd plin w=0.42 l=0.15
* saturation fixtures (|Vds| = VDD)
Xn042 sw vdd nsat w=0.42 l=0.15
Xn064 sw vdd nsat w=0.64 l=0.15
Xn100 sw vdd nsat w=1.0  l=0.15
Xp042 sw vdd psat w=0.42 l=0.15

.option gmin=1e-15
* a failed measurement prints the marker -999 (the driver reports it and shows n/a)
.control
let ivt = 100n
let isub = 1n
let isub10 = 10*isub
foreach t $temps
  option temp=$t
  foreach vdd $vdds
    alter vvdd dc=$vdd
    dc vsw -0.3 1.8 0.002
    foreach d n042_vsb0 n042_vsb05 n042_vsb12 n064_vsb0 n064_vsb05 n064_vsb12 n100_vsb0 n100_vsb05 n100_vsb12 p042_vsb0
      let vt = -999
      meas dc vt when v(x{$d}.nsq)=ivt
      echo "RES vth $d $t $vdd $&vt"
    end
    foreach d n042 n064 n100 p042
      let ion = -999
      let ioff = -999
      let vg1 = -999
      let vg2 = -999
      meas dc ion find v(x{$d}.npu) at=$vdd
      meas dc ioff find v(x{$d}.npu) at=0
      meas dc vg1 when v(x{$d}.nsq)=isub
      meas dc vg2 when v(x{$d}.nsq)=isub10
      let ss = -999
      if vg1 > -999
        if vg2 > -999
          let ss = 1000*(vg2-vg1)
        end
      end
      echo "RES ion $d $t $vdd $&ion"
      echo "RES ioff $d $t $vdd $&ioff"
      echo "RES ss $d $t $vdd $&ss"
    end
  end
end
.endc
