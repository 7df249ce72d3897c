fvf and mirror block bench
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../xschem/fvf.spice
.include ../../xschem/mirror.spice
.param vsup=3.3 iph=0 vcol=2.5
.temp 27
.options method=gear reltol=1e-4

* The loop is measured by Middlebrook's double injection at y, so the core is
* built twice: one copy takes the voltage injection and the other the current
* injection. A plain inductor break at y would move the gate load of M2 and M3
* to the driven side and lose the dominant pole.
.subckt core yf ym vac=0 iac=0
vsup vdd 0 {vsup}
xfvf x yf ibias nbias ncas vdd 0 fvf
xmirror x ym z reg col nbias ncas vdd 0 mirror
vinj ym yf dc 0 ac {vac}
iinj 0 yf dc 0 ac {iac}

* bias and photodiode
ib 0 ibias 100n
rb ibias 0 1g
iph x 0 {iph}
cpd x 0 50f
cwire x 0 20f

* column line
vc colsrc 0 {vcol}
rc col colsrc 1k
ccol col 0 2p

* ideal stand-in for the regulating amplifier, allowed on this bench only
ereg regopen 0 z x -1e4
rreg regopen reg 1meg
creg reg 0 1n
.ends

xvoltage yfv ymv core vac=1
xcurrent yfi ymi core iac=1

.control
set num_threads=1

* operating points
foreach vc 0.5 2.5
  alterparam vcol=$vc
  foreach ip 0 8n 1u 10u
    alterparam iph=$ip
    reset
    op
    let vx = v(xvoltage.x)
    let vy = v(yfv)
    let vz = v(xvoltage.z)
    let icol = i(v.xvoltage.vc)
    let error = icol - $ip
    echo "vcol $vc iph $ip x $&vx y $&vy z $&vz icol-iph $&error"
    if $ip = 0
      set idark_$vc = $&icol
    end
  end
end
let offset = $idark_2.5 - $idark_0.5
echo "subtraction offset, icol(2.5 V) - icol(0.5 V) at iph 0: $&offset"

* fvf loop at y
alterparam vcol=2.5
foreach ip 8n 10u
  alterparam iph=$ip
  reset
  ac dec 40 1k 1g
  let tv = -v(yfv)/v(ymv)
  let ix = -i(v.xcurrent.vinj)
  let ti = -(ix-1)/ix
  let loop = (tv*ti-1)/(tv+ti+2)
  let phase = 180/pi*cph(loop)
  meas ac ugf when vdb(loop)=0
  meas ac phase_ugf find phase at=ugf
  let pm = phase_ugf + 180
  echo "loop iph $ip ugf $&ugf pm $&pm"
end

* supply current in the dark
alterparam iph=0
reset
tran 10n 5u
meas tran isupply avg i(v.xvoltage.vsup) from=4u to=5u
let idd = -isupply
echo "supply current at iph 0: $&idd"
.endc
.end
