* ota_settle: each OTA in its integration-phase circuit, driven through 200 periods of the loop at -6 dBFS
.include $ROOT/build/design/ota_bias.spice
.include $ROOT/tests/cases/ota_settle_steps.spice
* the extracted integrators' capacitors and loads; a later .param takes the place of an earlier one of its name, so
* these replace the fixture's cs1, ci1, load1, cs2, ci2 and load2
.include $ROOT/build/design/loads.spice
.param vdd=1.2
.param vcm=0.6

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm vss {vcm}

* ideal switches on the phases of the fixture, whose sample pulse puts a breakpoint at each sample instant
.model phase sw vt=0.5 vh=0.2 ron=10 roff=1e12

* first integrator
iota1p vbp1 vss {ota1_bias}
iota1n vdd vbn1 {ota1_bias}
vota1rn vrn1 vss {ota1_vrn}
vota1rp vrp1 vss {vdd - ota1_vrp_drop}
vota1cmi cmi1 vss {ota1_vcmi}
x1 vdd vss inp1 inn1 outp1 outn1 cmc1 vbp1 vbn1 vrn1 vrp1 ota1
* a low loop gain keeps the ideal common-mode loop stable in a transient run
* the limits to the rails are smooth within 10 mV of them, since max() and min() have stopped this deck with
* "Timestep too small" at reltol = 1e-5 with a tighter vntol and abstol
bota1cm cmc1 vss v = vdd - 0.01 * ln(1 + exp((vdd - 0.01 * ln(1 + exp((v(vbp1) + (v(outp1) + v(outn1)) / 2 - ota1_vcmo) / 0.01))) / 0.01))
ebottom1p bottomp1 cm bottom1 0 0.5
ebottom1n bottomn1 cm bottom1 0 -0.5
cs1p bottomp1 topp1 {cs1}
cs1n bottomn1 topn1 {cs1}
ssample1p topp1 cmi1 p1 vss phase
ssample1n topn1 cmi1 p1 vss phase
sintegrate1p topp1 inn1 p2 vss phase
sintegrate1n topn1 inp1 p2 vss phase
ci1p inn1 outp1 {ci1}
ci1n inp1 outn1 {ci1}
cload1p outp1 vss {load1}
cload1n outn1 vss {load1}

* second integrator
iota2p vbp2 vss {ota2_bias}
iota2n vdd vbn2 {ota2_bias}
vota2rn vrn2 vss {ota2_vrn}
vota2rp vrp2 vss {vdd - ota2_vrp_drop}
vota2cmi cmi2 vss {ota2_vcmi}
x2 vdd vss inp2 inn2 outp2 outn2 cmc2 vbp2 vbn2 vrn2 vrp2 ota2
bota2cm cmc2 vss v = vdd - 0.01 * ln(1 + exp((vdd - 0.01 * ln(1 + exp((v(vbp2) + (v(outp2) + v(outn2)) / 2 - ota2_vcmo) / 0.01))) / 0.01))
ebottom2p bottomp2 cm bottom2 0 0.5
ebottom2n bottomn2 cm bottom2 0 -0.5
cs2p bottomp2 topp2 {cs2}
cs2n bottomn2 topn2 {cs2}
ssample2p topp2 cmi2 p1 vss phase
ssample2n topn2 cmi2 p1 vss phase
sintegrate2p topp2 inn2 p2 vss phase
sintegrate2n topn2 inp2 p2 vss phase
ci2p inn2 outp2 {ci2}
ci2n inp2 outn2 {ci2}
cload2p outp2 vss {load2}
cload2n outn2 vss {load2}

* reset: inputs at vcmi and outputs at vcmo, so that each Ci starts with the operating point's charge
.ic v(inp1)={ota1_vcmi} v(inn1)={ota1_vcmi} v(outp1)={ota1_vcmo} v(outn1)={ota1_vcmo}
.ic v(inp2)={ota2_vcmi} v(inn2)={ota2_vcmi} v(outp2)={ota2_vcmo} v(outn2)={ota2_vcmo}

* trapezoidal integration rings at the ideal switches' edges and leaves about 10 uV rms on ota2's table
.options method=gear reltol=1e-5
.tran 0.1n {stop} 0 0.1n

.control
run
let output1 = v(outp1) - v(outn1)
let output2 = v(outp2) - v(outn2)
wrdata ota1_output.txt output1
wrdata ota2_output.txt output2
.endc
.end
