* integrator_law: integrator1 from reset through the loop's inputs and bits at -6 dBFS, v1 at the end of each P2
.include $ROOT/build/design/ota_bias.spice
.include $ROOT/tests/cases/integrator_law_steps.spice
.param vdd=1.2
.param vcm=0.6

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm vss {vcm}
einp inp cm x 0 0.5
einn inn cm x 0 -0.5
vrefp vrefp vss {vrefp}
vrefn vrefn vss {vrefn}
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

.options method=gear reltol=1e-4
.tran 0.1n {stop} 0 0.1n

.control
run
let v1 = v(v1p) - v(v1n)
let output_cm = (v(v1p) + v(v1n)) / 2
wrdata integrator_law_v1.txt v1
wrdata integrator_law_cm.txt output_cm
.endc
.end
