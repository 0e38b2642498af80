* offset_mc: input offset of the sense latch, 40-run fixed-seed mismatch Monte Carlo (run at *_mm corners).
*@cells  sense_latch
*@figures sa_offset sa_offset_worst sa_offset_sigma sa_margin
* Per run: one mismatch draw (mc_source), then a 9-step bisection on the input differential dv
* (DL - DLB, common mode vcm = VDD-0.88 V: 0.72 V at 1.6 V, 0.92 V at 1.8 V, the low end of the data-line
* level after the nMOS precharge and the PCH feedthrough) between -100 and +100 mV for the dv at which the decision flips
* (Q high at 1.0 ns = DL judged higher). That dv is the run's offset (signed; RESULT prints |offset|).
* Resolution 200 mV / 2^9 = 0.4 mV. sa_margin = vread - worst |offset|, vread = the read differential
* at sense time from the timing budget (60 mV, the low end of 60-100 mV developed in 2 ns at ss 1.6 V).
.param vcm={vdd-0.88}
.csparam nmc=40 seed=7 vread=0.06
VDD vdd 0 {vdd}
VSAE sae 0 PULSE(0 {vdd} 0.2n 50p 50p 2n 5n)
VDL dl 0 {vcm}
VDLB dlb 0 {vcm}
XSA dl dlb sae vdd q qb vdd 0 sense_latch
CQ q 0 10f
CQB qb 0 10f
.control
set noaskquit
let nmc = $&nmc
let vc = vdd - 0.88
let vr = $&vread
setseed $&seed
let i = 0
let worst = 0
let s2 = 0
let s1 = 0
dowhile i < nmc
  mc_source
  let lo = -0.1
  let hi = 0.1
  let k = 0
  dowhile k < 9
    let mid = (lo + hi) / 2
    let a = vc + mid/2
    let b = vc - mid/2
    alter VDL dc = $&a
    alter VDLB dc = $&b
    tran 5p 1.0n
    let qend = v(q)[length(v(q))-1]
    if qend > vdd/2
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let off = (lo + hi) / 2
  let aoff = abs(off)
  echo "RESULT sa_offset $&aoff"
  echo "MC run $&i signed offset $&off"
  if aoff > worst
    let worst = aoff
  end
  let s1 = s1 + off
  let s2 = s2 + off*off
  let i = i + 1
end
let mean = s1/nmc
let sig = sqrt(s2/nmc - mean*mean)
let marg = vr - worst
echo "RESULT sa_offset_worst $&worst"
echo "RESULT sa_offset_sigma $&sig"
echo "RESULT sa_margin $&marg"
.endc
