* ota_settle: first OTA in the integration phase, time to settle to 0.1 % after the largest integration step
.include $ROOT/build/design/ota_bias.spice
.param vdd=1.2
* Cs1 and Ci1 of the plan (c1 = 0.3) and the next stage's sampling and CMFB load, per side
.param sampling=0.75p integrating=2.5p loading=0.3p
* the largest step at -6 dBFS: a 0.3 V input peak against the 0.6 V reference, differential
.param step=0.9

vdd vdd 0 {vdd}
vss vss 0 0

iota1p vbp1 vss {ota1_bias}
iota1n vdd vbn1 {ota1_bias}
vota1rn vrn1 vss {ota1_vrn}
vota1rp vrp1 vss {vdd - ota1_vrp_drop}
x1 vdd vss inp1 inn1 outp1 outn1 cmc1 vbp1 vbn1 vrn1 vrp1 ota1
* a low loop gain keeps the ideal common-mode loop stable in a transient run
bota1cm cmc1 vss v = max(0, min(vdd, v(vbn1) + 1 * ((v(outp1) + v(outn1)) / 2 - ota1_vcmo)))

* integrator; the 1 GH paths only set the DC operating point, as in ota_ac
cip outp1 inn1 {integrating}
cin outn1 inp1 {integrating}
lfp outp1 fp1 1g
vfp fp1 inn1 {ota1_vcmo - ota1_vcmi}
lfn outn1 fn1 1g
vfn fn1 inp1 {ota1_vcmo - ota1_vcmi}
csp bottomp inn1 {sampling}
csn bottomn inp1 {sampling}
vbottomp bottomp vss pwl(0 0.6 10n 0.6 10.5n {0.6 + step / 2})
vbottomn bottomn vss pwl(0 0.6 10n 0.6 10.5n {0.6 - step / 2})
clp outp1 vss {loading}
cln outn1 vss {loading}

.control
tran 0.02n 200n 0 0.02n
let output = v(outp1) - v(outn1)
meas tran start find output at=9n
meas tran final avg output from=190n to=200n
let error = abs(output - final) - 0.001 * abs(final - start)
meas tran settled when error=0 cross=last
let settle_ns = (settled - 10n) * 1e9
print settle_ns
let step_mv = (final - start) * 1e3
print step_mv
.endc
.end
