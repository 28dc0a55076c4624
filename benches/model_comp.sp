DILAS comparator trip points and delays at the loop's ramp rates

* supply
vin vin 0 {vdd}

* reference through 10 kohm
vref vref_drive 0 1.2
rref vref_drive vref 10k

* sensed input through 1 kohm, relative to vref
* One fall and one rise between +80 and -80 mV at 0.5 mV/us give the trip points, so that a trip
* point far from vref, as with a mismatched pair, lags its ramp no more than one near it. Then,
* for each ramp rate, one fall and one rise over the same span give the delays, each ramp
* starting from a level held for 2 us so that the comparator has settled there.
.param far=0.08 slow=500 hold=2u
.param r1=1e4 r2=3e4 r3=1e5 r4=3e5 r5=1e6
.param ta={1u+2*far/slow} tb={ta+hold} tc={tb+2*far/slow}
.param f1={tc+hold} l1={f1+2*far/r1} g1={l1+hold} h1={g1+2*far/r1}
.param f2={h1+hold} l2={f2+2*far/r2} g2={l2+hold} h2={g2+2*far/r2}
.param f3={h2+hold} l3={f3+2*far/r3} g3={l3+hold} h3={g3+2*far/r3}
.param f4={h3+hold} l4={f4+2*far/r4} g4={l4+hold} h4={g4+2*far/r4}
.param f5={h4+hold} l5={f5+2*far/r5} g5={l5+hold} h5={g5+2*far/r5}
.param vhi={1.2+far} vlo={1.2-far}
vsense sense_drive 0 pwl(
+ 0 {vhi} 1u {vhi} {ta} {vlo} {tb} {vlo} {tc} {vhi}
+ {f1} {vhi} {l1} {vlo} {g1} {vlo} {h1} {vhi}
+ {f2} {vhi} {l2} {vlo} {g2} {vlo} {h2} {vhi}
+ {f3} {vhi} {l3} {vlo} {g3} {vlo} {h3} {vhi}
+ {f4} {vhi} {l4} {vlo} {g4} {vlo} {h4} {vhi}
+ {f5} {vhi} {l5} {vlo} {g5} {vlo} {h5} {vhi})
rsense sense_drive vout 1k

xcore vin 0 vref vout up dilas_core

* controller input cells on up
.include benches/up_load.spice

.save v(vin) v(vref) v(vout) v(up)
* tight truncation error so that the output edge is resolved to well under 1 ns
.options trtol=1
.tran 10n {h5+1u}

.control
set num_threads=1
run
let vd = v(vout) - v(vref)
wrdata comp.txt vd v(up) v(vin)
quit
.endc
.end
