flipped-voltage follower alone, x below vdd at 100 nA
* the mirror's shunt device (56u/2.8u, 4 fingers) is the load on y, drain on x
vdd vdd 0 {vdd}
ibias_src vdd ibias 100n
rbias_src ibias 0 1g
xfvf x y ibias nbias ncas vdd 0 fvf
xshunt x y vdd vdd sg13_hv_pmos w=56u l=2.8u ng=4
iph x 0 100n
cpd x 0 {cpd}
.options method=gear reltol=1e-4
.control
set num_threads=1
op
let drop_v = v(vdd) - v(x)
print drop_v
.endc
.end
