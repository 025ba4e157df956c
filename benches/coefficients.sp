* coefficients: per-period steps of both integrators from reset, against c1 and c2 of the loop
.include $ROOT/build/design/ota_bias.spice
.include $ROOT/tests/cases/coefficient_bits.spice
.param vdd=1.2
.param vcm=0.6

vdd vdd 0 {vdd}
vss vss 0 0
vinp inp vss {vcm + input / 2}
vinn inn vss {vcm - input / 2}
vrefp vrefp vss {vrefp}
vrefn vrefn vss {vrefn}

* the loop's ideal quantizer, which tracks x + a1 v1 + a2 v2 as P1 falls and holds its sign through P2
bsum sum vss v = input + a1 * (v(v1p) - v(v1n)) + a2 * (v(v2p) - v(v2n))
vdecide decide vss pulse(0 {vdd} {start + decide} {edge / 4} {edge / 4} {decide_width} {period})
sdecide sum held decide vss track
.model track sw vt={vdd / 2} vh=0 ron=1 roff=1e12
cheld held vss 1p
.ic v(held)={first_bit}
bbit bit vss v = vdd * 0.5 * (1 + tanh(v(held) / 0.1m))
bbitb bitb vss v = vdd - v(bit)

* phases of the clock generator's plan, held low in reset
vp1 p1 vss pulse(0 {vdd} {start} {edge} {edge} {p1_high} {period})
vp1b p1b vss pulse({vdd} 0 {start} {edge} {edge} {p1_high} {period})
vp1d p1d vss pulse(0 {vdd} {start + delay} {edge} {edge} {p1_high} {period})
vp1db p1db vss pulse({vdd} 0 {start + delay} {edge} {edge} {p1_high} {period})
vp2 p2 vss pulse(0 {vdd} {start + p2_rise} {edge} {edge} {p2_high} {period})
vp2b p2b vss pulse({vdd} 0 {start + p2_rise} {edge} {edge} {p2_high} {period})
vp2d p2d vss pulse(0 {vdd} {start + p2_rise + delay} {edge} {edge} {p2_high} {period})
vp2db p2db vss pulse({vdd} 0 {start + p2_rise + delay} {edge} {edge} {p2_high} {period})
vreset reset vss pwl(0 {vdd} {reset_end} {vdd} {reset_end + edge} 0)
vresetb resetb vss pwl(0 0 {reset_end} 0 {reset_end + edge} {vdd})

* first integrator
iota1p vbp1 vss {ota1_bias}
iota1n vdd vbn1 {ota1_bias}
vota1rn vrn1 vss {ota1_vrn}
vota1rp vrp1 vss {vdd - ota1_vrp_drop}
vota1cmi cmi1 vss {ota1_vcmi}
vota1cmo cmo1 vss {ota1_vcmo}
x1 vdd vss inp inn v1p v1n cmi1 cmo1 p1 p1b p1d p1db p2 p2b p2d p2db reset resetb vbp1 vbn1 vrn1 vrp1
+ vrefp vrefn bit bitb integrator1
cload1p v1p vss {load1}
cload1n v1n vss {load1}

* second integrator
iota2p vbp2 vss {ota2_bias}
iota2n vdd vbn2 {ota2_bias}
vota2rn vrn2 vss {ota2_vrn}
vota2rp vrp2 vss {vdd - ota2_vrp_drop}
vota2cmi cmi2 vss {ota2_vcmi}
vota2cmo cmo2 vss {ota2_vcmo}
x2 vdd vss v1p v1n v2p v2n cmi2 cmo2 p1 p1b p1d p1db p2 p2b p2d p2db reset resetb vbp2 vbn2 vrn2 vrp2
+ integrator2
cload2p v2p vss {load2}
cload2n v2n vss {load2}

.options method=gear reltol=1e-4
.tran 0.1n {stop} 0 0.1n

.control
run
let v1 = v(v1p) - v(v1n)
let v2 = v(v2p) - v(v2n)
let input_cm1 = (v(x1.virtual_p) + v(x1.virtual_n)) / 2
let input_cm2 = (v(x2.virtual_p) + v(x2.virtual_n)) / 2
wrdata coefficients.txt v1 v2 input_cm1 input_cm2 v(held)
.endc
.end
