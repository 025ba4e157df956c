* ota_range: output swing of each OTA from closed-loop DC sweeps, where the incremental gain stays above half its peak
.include $ROOT/build/design/ota_bias.spice
.param vdd=1.2
* the recycling mirrors lose the operating point between sweep points unless every node has a path to ground;
* 1 Gohm draws at most a nanoampere
* gmin is raised to 10 pS, since the merged netlist has one gmin an instance where Magic's had one a finger and the
* operating point at sf and fs was lost without it. The swing moves by 2 uV at most.
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 rshunt=1e9 gmin=1e-11

vdd vdd 0 {vdd}
vss vss 0 0
vsweep sweep 0 0

iota1p vbp1 vss {ota1_bias}
iota1n vdd vbn1 {ota1_bias}
vota1rn vrn1 vss {ota1_vrn}
vota1rp vrp1 vss {vdd - ota1_vrp_drop}
x1 vdd vss inp1 inn1 outp1 outn1 cmc1 vbp1 vbn1 vrn1 vrp1 ota1
bota1cm cmc1 vss v = max(0, min(vdd, v(vbp1) + 100 * ((v(outp1) + v(outn1)) / 2 - ota1_vcmo)))
* the sweep adds half of its voltage to one feedback path and takes half from the other
bota1fp outp1 inn1 v = ota1_vcmo - ota1_vcmi + v(sweep) / 2
bota1fn outn1 inp1 v = ota1_vcmo - ota1_vcmi - v(sweep) / 2

iota2p vbp2 vss {ota2_bias}
iota2n vdd vbn2 {ota2_bias}
vota2rn vrn2 vss {ota2_vrn}
vota2rp vrp2 vss {vdd - ota2_vrp_drop}
x2 vdd vss inp2 inn2 outp2 outn2 cmc2 vbp2 vbn2 vrn2 vrp2 ota2
bota2cm cmc2 vss v = max(0, min(vdd, v(vbp2) + 100 * ((v(outp2) + v(outn2)) / 2 - ota2_vcmo)))
bota2fp outp2 inn2 v = ota2_vcmo - ota2_vcmi + v(sweep) / 2
bota2fn outn2 inp2 v = ota2_vcmo - ota2_vcmi - v(sweep) / 2

.control
* each half of the sweep starts from the balanced point, where the operating point converges as in ota_ac
dc vsweep 0 0.8 0.002
let output1 = v(outp1) - v(outn1)
let output2 = v(outp2) - v(outn2)
let level1 = deriv(output1) / deriv(v(inp1) - v(inn1))
let level2 = deriv(output2) / deriv(v(inp2) - v(inn2))
let level1 = level1 / vecmax(level1)
let level2 = level2 / vecmax(level2)
meas dc high1 find output1 when level1=0.5 cross=1
meas dc high2 find output2 when level2=0.5 cross=1

dc vsweep 0 -0.8 -0.002
let output1 = v(outp1) - v(outn1)
let output2 = v(outp2) - v(outn2)
let level1 = deriv(output1) / deriv(v(inp1) - v(inn1))
let level2 = deriv(output2) / deriv(v(inp2) - v(inn2))
let level1 = level1 / vecmax(level1)
let level2 = level2 / vecmax(level2)
meas dc low1 find output1 when level1=0.5 cross=1
meas dc low2 find output2 when level2=0.5 cross=1

* half the differential output is the swing of one side; the narrower side counts
let high1 = dc1.high1
let high2 = dc1.high2
let swing_mv = 500 * high1
if -low1 < high1
  let swing_mv = -500 * low1
end
print swing_mv
let swing_mv = 500 * high2
if -low2 < high2
  let swing_mv = -500 * low2
end
print swing_mv
.endc
.end
