* mismatch.sp -- VTH mismatch Monte Carlo at the intended sizes (use a *_mm corner)
* The driver's wrapper supplies: .lib <corner>_mm, and control variables
*   temps (first entry used), vdds (first entry used), seed, nruns.
* Each run: mc_source draws new mismatch values, then the same constant-current
* VTH as dev_iv.sp (Id = ivt*W/L at |Vds| = vlin, Vsb = 0) is measured.
* Result lines on stdout: RES vthmc <device> <temp> <vdd> <value>   [V], one per run
.include dev_subckts.sp

Vvdd vdd 0 1.8
Vsw  sw  0 0
Xn042 sw 0   nlin w=0.42 l=0.15
Xn064 sw 0   nlin w=0.64 l=0.15
Xn100 sw 0   nlin w=1.0  l=0.15
Xp042 sw vdd plin w=0.42 l=0.15

.option gmin=1e-15
.control
let ivt = 100n
set t = $temps[1]
set vdd = $vdds[1]
option temp=$t
setseed $seed
repeat $nruns
  mc_source
  alter vvdd dc=$vdd
  dc vsw 0.1 1.4 0.001
  foreach d n042 n064 n100 p042
    let vt = -999
    meas dc vt when v(x{$d}.nsq)=ivt
    echo "RES vthmc $d $t $vdd $&vt"
  end
end
.endc
