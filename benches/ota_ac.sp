* ota_ac: open-loop gain, phase margin, unity-gain frequency, input noise and input common mode of each OTA
.include $ROOT/build/design/ota_bias.spice
* the extracted integrators' loads; a later .param takes the place of an earlier one of its name, so this one
* replaces the sizing's ota1_load and ota2_load
.include $ROOT/build/design/loads.spice
.param vdd=1.2

vdd vdd 0 {vdd}
vss vss 0 0
vsupply1 supply1 0 {vdd}
vsupply2 supply2 0 {vdd}

* first integrator's OTA
iota1p vbp1 vss {ota1_bias}
iota1n vdd vbn1 {ota1_bias}
vota1rn vrn1 vss {ota1_vrn}
vota1rp vrp1 vss {vdd - ota1_vrp_drop}
x1 supply1 vss inp1 inn1 outp1 outn1 cmc1 vbp1 vbn1 vrn1 vrp1 ota1
bota1cm cmc1 vss v = max(0, min(vdd, v(vbp1) + 100 * ((v(outp1) + v(outn1)) / 2 - ota1_vcmo)))
lota1p outp1 fp1 1g
vota1fp fp1 inn1 {ota1_vcmo - ota1_vcmi}
lota1n outn1 fn1 1g
vota1fn fn1 inp1 {ota1_vcmo - ota1_vcmi}
cota1p inp1 dp1 1
cota1n inn1 dn1 1
eota1p dp1 vss drive1 vss 0.5
eota1n dn1 vss drive1 vss -0.5
vdrive1 drive1 vss dc 0 ac 1
cload1p outp1 vss {ota1_load}
cload1n outn1 vss {ota1_load}

* second integrator's OTA
iota2p vbp2 vss {ota2_bias}
iota2n vdd vbn2 {ota2_bias}
vota2rn vrn2 vss {ota2_vrn}
vota2rp vrp2 vss {vdd - ota2_vrp_drop}
x2 supply2 vss inp2 inn2 outp2 outn2 cmc2 vbp2 vbn2 vrn2 vrp2 ota2
bota2cm cmc2 vss v = max(0, min(vdd, v(vbp2) + 100 * ((v(outp2) + v(outn2)) / 2 - ota2_vcmo)))
lota2p outp2 fp2 1g
vota2fp fp2 inn2 {ota2_vcmo - ota2_vcmi}
lota2n outn2 fn2 1g
vota2fn fn2 inp2 {ota2_vcmo - ota2_vcmi}
cota2p inp2 dp2 1
cota2n inn2 dn2 1
eota2p dp2 vss drive2 vss 0.5
eota2n dn2 vss drive2 vss -0.5
vdrive2 drive2 vss dc 0 ac 1
cload2p outp2 vss {ota2_load}
cload2n outn2 vss {ota2_load}

.control
op
let vin_cm = (v(inp1) + v(inn1)) / 2
print vin_cm
let vin_cm = (v(inp2) + v(inn2)) / 2
print vin_cm
* supply current less the bias current that the vbp diode returns to the bench
let current_ua = (-i(vsupply1) - @iota1p[dc]) * 1e6
print current_ua
let current_ua = (-i(vsupply2) - @iota2p[dc]) * 1e6
print current_ua

ac dec 40 10 10g
let level1 = db(v(outp1) - v(outn1))
let level2 = db(v(outp2) - v(outn2))
let phase1 = 180 / pi * cph(v(outp1) - v(outn1))
let phase2 = 180 / pi * cph(v(outp2) - v(outn2))
meas ac gain1 find level1 at=10
meas ac unity1 when level1=0
meas ac lag1 find phase1 at=unity1
meas ac gain2 find level2 at=10
meas ac unity2 when level2=0
meas ac lag2 find phase2 at=unity2
let gain_db = gain1
print gain_db
let gain_db = gain2
print gain_db
let pm_deg = 180 + lag1
print pm_deg
let pm_deg = 180 + lag2
print pm_deg
let ugf_mhz = unity1 / 1e6
print ugf_mhz
let ugf_mhz = unity2 / 1e6
print ugf_mhz

* inoise_total is wrong for the kit's OSDI devices, so the input spectrum is integrated here
noise v(outp1, outn1) vdrive1 dec 50 150 12k
setplot noise1
let density = inoise_spectrum * inoise_spectrum
let area = integ(density)
let noise_uv = sqrt(area[length(area) - 1]) * 1e6
print noise_uv
noise v(outp2, outn2) vdrive2 dec 50 150 12k
setplot noise3
let density = inoise_spectrum * inoise_spectrum
let area = integ(density)
let noise_uv = sqrt(area[length(area) - 1]) * 1e6
print noise_uv
.endc
.end
