* sampling: one side of a sampling capacitor through one phase P1, from a given bottom-plate voltage before it
.include sampler.spice
.param vdd=1.2
.param vin=0.6
.param previous=0.9
.param vcmi=0.35
* P1 rises at start and falls at start + high, both at the 50 % point of its edges, and P1D holds a lead and a lag on it
.param start=1n
.param high=40n
.param lead=0.5n
.param lag=1n
.param edge=0.2n
.param tmax=0.05n
.param sample={start + high}
.csparam sample={sample}

vdd vdd 0 {vdd}
vss vss 0 0
vin in vss {vin}
vcmi cmi vss {vcmi}
vp1 p1 vss pulse(0 {vdd} {start - edge / 2} {edge} {edge} {high - edge} 1)
vp1d p1d vss pulse(0 {vdd} {start + lead - edge / 2} {edge} {edge} {high + lag - lead - edge} 1)
vp1d_b p1d_b vss pulse({vdd} 0 {start + lead - edge / 2} {edge} {edge} {high + lag - lead - edge} 1)
x1 top bottom in cmi p1 p1d p1d_b vdd vss sampler

* the plates before the phase
* conductances hold them in the operating point and fade out before P1 rises, since an .ic with uic leaves the
* capacitor's inner node at 0 V and so put the bottom plate at 1.4 V instead of 0.9 V
bhold_bottom bottom vss i = 1m * max(0, min(1, ({start / 2} - time) / {edge})) * (v(bottom) - {previous})
bhold_top top vss i = 1m * max(0, min(1, ({start / 2} - time) / {edge})) * (v(top) - {vcmi})

* the memory of one unit scattered by 0.03 mV from run to run at reltol=1e-5 and by 0.006 mV at reltol=1e-6 with the
* default chgtol of 1e-14 C, and these settings keep it within 0.0005 mV
.options method=gear reltol=1e-6 chgtol=1e-18
* the run ends at the sample instant, so that its last point is the sampled value
.tran 0.01n {sample} 0 {tmax}

.control
run
let held = v(bottom) - v(top)
let last = length(held) - 1
let sampled = held[last]
let instant = time[last]
print sampled
print instant
.endc
.end
