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

* Reversals give the lag of the comparator's falling decision: a slow rise through the upper trip
* point, as the array alone moves VOUT, then a fast fall as soon as it peaks, as when the
* proportional group turns off. Each peak lies a little further past the trip point, so the fall
* meets a comparator that switched a shorter or longer time before. Rising decisions showed no
* such memory in the loop.
.param rslow=3.5e4 rfast=2.8e5 rest=0.02 turn=1u
.param p1=0.0055 p2=0.006 p3=0.0065 p4=0.007 p5=0.0075 p6=0.008 p7=0.009 p8=0.01 p9=0.012 p10=0.015
.param m0={h5+hold} ma={m0+2*far/r3} mb={ma+hold}
.param a1={mb+(rest+p1)/rslow} b1={a1+(rest+p1)/rfast} c1={b1+turn}
.param a2={c1+(rest+p2)/rslow} b2={a2+(rest+p2)/rfast} c2={b2+turn}
.param a3={c2+(rest+p3)/rslow} b3={a3+(rest+p3)/rfast} c3={b3+turn}
.param a4={c3+(rest+p4)/rslow} b4={a4+(rest+p4)/rfast} c4={b4+turn}
.param a5={c4+(rest+p5)/rslow} b5={a5+(rest+p5)/rfast} c5={b5+turn}
.param a6={c5+(rest+p6)/rslow} b6={a6+(rest+p6)/rfast} c6={b6+turn}
.param a7={c6+(rest+p7)/rslow} b7={a7+(rest+p7)/rfast} c7={b7+turn}
.param a8={c7+(rest+p8)/rslow} b8={a8+(rest+p8)/rfast} c8={b8+turn}
.param a9={c8+(rest+p9)/rslow} b9={a9+(rest+p9)/rfast} c9={b9+turn}
.param a10={c9+(rest+p10)/rslow} b10={a10+(rest+p10)/rfast} c10={b10+turn}
.param low_rest={1.2-rest}
vsense sense_drive 0 pwl(
+ 0 {vhi} 1u {vhi} {ta} {vlo} {tb} {vlo} {tc} {vhi}
+ {f1} {vhi} {l1} {vlo} {g1} {vlo} {h1} {vhi}
+ {f2} {vhi} {l2} {vlo} {g2} {vlo} {h2} {vhi}
+ {f3} {vhi} {l3} {vlo} {g3} {vlo} {h3} {vhi}
+ {f4} {vhi} {l4} {vlo} {g4} {vlo} {h4} {vhi}
+ {f5} {vhi} {l5} {vlo} {g5} {vlo} {h5} {vhi}
+ {m0} {vhi} {ma} {low_rest} {mb} {low_rest}
+ {a1} {1.2+p1} {b1} {low_rest} {c1} {low_rest} {a2} {1.2+p2} {b2} {low_rest} {c2} {low_rest}
+ {a3} {1.2+p3} {b3} {low_rest} {c3} {low_rest} {a4} {1.2+p4} {b4} {low_rest} {c4} {low_rest}
+ {a5} {1.2+p5} {b5} {low_rest} {c5} {low_rest} {a6} {1.2+p6} {b6} {low_rest} {c6} {low_rest}
+ {a7} {1.2+p7} {b7} {low_rest} {c7} {low_rest} {a8} {1.2+p8} {b8} {low_rest} {c8} {low_rest}
+ {a9} {1.2+p9} {b9} {low_rest} {c9} {low_rest} {a10} {1.2+p10} {b10} {low_rest} {c10} {low_rest})
rsense sense_drive vout 1k

xcore vin 0 vref vout up dilas_core

* controller input cells on up
.include benches/up_load.spice

.save v(vin) v(vref) v(vout) v(up)
* tight truncation error so that the output edge is resolved to well under 1 ns
.options trtol=1
.tran 10n {c10}
* the end of the ramps, and the reversals after the move to the level they start from
.meas tran ramps_to_s param='m0'
.meas tran reversals_from_s param='mb'

.control
set num_threads=1
run
let vd = v(vout) - v(vref)
wrdata comp.txt vd v(up) v(vin)
quit
.endc
.end
