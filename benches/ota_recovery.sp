* ota_recovery: the first OTA's booster outputs after the largest integration step, in both signs
.include $ROOT/build/design/ota_bias.spice
.include $ROOT/tests/cases/ota_settle_steps.spice
.param vdd=1.2
* the largest step at -6 dBFS, 0.3 V of input against 0.6 V of reference, differential
.param step=0.9

vdd vdd 0 {vdd}
vss vss 0 0

iota1p vbp1 vss {ota1_bias}
iota1n vdd vbn1 {ota1_bias}
vota1rn vrn1 vss {ota1_vrn}
vota1rp vrp1 vss {vdd - ota1_vrp_drop}
x1 vdd vss inp1 inn1 outp1 outn1 cmc1 vbp1 vbn1 vrn1 vrp1 ota1
bota1cm cmc1 vss v = max(0, min(vdd, v(vbp1) + 1 * ((v(outp1) + v(outn1)) / 2 - ota1_vcmo)))

* integrator; the 1 GH paths only set the DC operating point, as in ota_ac
cip outp1 inn1 {ci1}
cin outn1 inp1 {ci1}
lfp outp1 fp1 1g
vfp fp1 inn1 {ota1_vcmo - ota1_vcmi}
lfn outn1 fn1 1g
vfn fn1 inp1 {ota1_vcmo - ota1_vcmi}
csp bottomp inn1 {cs1}
csn bottomn inp1 {cs1}
vbottomp bottomp vss pwl(0 0.6 10n 0.6 10.5n {0.6 + step / 2} 110n {0.6 + step / 2} 110.5n 0.6)
vbottomn bottomn vss pwl(0 0.6 10n 0.6 10.5n {0.6 - step / 2} 110n {0.6 - step / 2} 110.5n 0.6)
clp outp1 vss {load1}
cln outn1 vss {load1}

.options method=gear
.control
tran 0.05n 210n 0 0.05n
wrdata ota_recovery.txt v(vdd) v(x1.ngate_p) v(x1.ngate_n)
.endc
.end
