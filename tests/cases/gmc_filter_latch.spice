* Behavioural gmc_filter whose vL common-mode loop can latch at vss, for testing the operating-point check of the filter benches.
* The default operating point is hung. Started with vLp and vLn near vcm, it is the ideal 0.5 dB ladder.
.subckt gmc_filter vinp vinn voutp voutn vtune vcm ibias vdd vss
.param gm0=100n gm_scale=1 c1=1.6937058p cl=1.1636261p gcm=1u kvdd=0 vdd_nominal=1.2 offset=0
.param i0=20n i1=20n gleak=50p

* gates of the vL common mode and the supply
.func health(v) {1/(1+exp(-(v-0.25)/0.02))}
.func supply(v) {1/(1+exp(-(v-0.6)/0.05))}

* X1 and X3 into v1, X2 into vL, X4 and X5 into v3
* With the vL common mode near vss, X3 and X4 lose their input through the vL attenuators and X2 pulls vL to zero.
B1p vss v1p i = {gm_scale*gm0}*exp((v(vtune)-0.6)/0.25)*((v(vinp)-v(vinn)) - (v(v1p)-v(v1n)) - (v(vLp)-v(vLn))*health((v(vLp)+v(vLn))/2-v(vss)))
B1n vss v1n i = -{gm_scale*gm0}*exp((v(vtune)-0.6)/0.25)*((v(vinp)-v(vinn)) - (v(v1p)-v(v1n)) - (v(vLp)-v(vLn))*health((v(vLp)+v(vLn))/2-v(vss)))
BLp vss vLp i = {gm_scale*gm0}*exp((v(vtune)-0.6)/0.25)*(((v(v1p)-v(v1n)) - (v(v3p)-v(v3n)))*health((v(vLp)+v(vLn))/2-v(vss)) - 20*(v(vLp)-v(vLn))*(1-health((v(vLp)+v(vLn))/2-v(vss))))
BLn vss vLn i = -{gm_scale*gm0}*exp((v(vtune)-0.6)/0.25)*(((v(v1p)-v(v1n)) - (v(v3p)-v(v3n)))*health((v(vLp)+v(vLn))/2-v(vss)) - 20*(v(vLp)-v(vLn))*(1-health((v(vLp)+v(vLn))/2-v(vss))))
B3p vss v3p i = {gm_scale*gm0}*exp((v(vtune)-0.6)/0.25)*((v(vLp)-v(vLn))*health((v(vLp)+v(vLn))/2-v(vss)) - (v(v3p)-v(v3n)))
B3n vss v3n i = -{gm_scale*gm0}*exp((v(vtune)-0.6)/0.25)*((v(vLp)-v(vLn))*health((v(vLp)+v(vLn))/2-v(vss)) - (v(v3p)-v(v3n)))

* common-mode feedback of v1 and v3 to vcm
Bcm1p v1p vss i = {gcm}*((v(v1p)+v(v1n))/2-v(vcm))
Bcm1n v1n vss i = {gcm}*((v(v1p)+v(v1n))/2-v(vcm))
Bcm3p v3p vss i = {gcm}*((v(v3p)+v(v3n))/2-v(vcm))
Bcm3n v3n vss i = {gcm}*((v(v3p)+v(v3n))/2-v(vcm))

* latching common-mode loop of vL
* The pull-up i0 needs headroom in the sensing pair, and near vss a path of i1 holds the node down.
* We keep a weak leak (gleak) so that with i0 at zero the node still has a pull-down at vcm and falls.
* It costs about 0.1 mV of common mode in the healthy state.
BcmLp vss vLp i = supply(v(vdd)-v(vss))*({i0}*tanh((v(vcm)-(v(vLp)+v(vLn))/2)/0.05)*health((v(vLp)+v(vLn))/2-v(vss)) - {i1}*(1-health((v(vLp)+v(vLn))/2-v(vss)))*tanh(((v(vLp)+v(vLn))/2-v(vss))/0.02)) - {gleak}*((v(vLp)+v(vLn))/2-v(vss))
BcmLn vss vLn i = supply(v(vdd)-v(vss))*({i0}*tanh((v(vcm)-(v(vLp)+v(vLn))/2)/0.05)*health((v(vLp)+v(vLn))/2-v(vss)) - {i1}*(1-health((v(vLp)+v(vLn))/2-v(vss)))*tanh(((v(vLp)+v(vLn))/2-v(vss))/0.02)) - {gleak}*((v(vLp)+v(vLn))/2-v(vss))

C1p v1p vss {c1}
C1n v1n vss {c1}
CLp vLp vss {cl}
CLn vLn vss {cl}
C3p v3p vss {c1}
C3n v3n vss {c1}

* unity output buffers
Boutp voutp vss v = v(v3p) + {kvdd/2}*(v(vdd)-{vdd_nominal}) + {offset/2}
Boutn voutn vss v = v(v3n) - {kvdd/2}*(v(vdd)-{vdd_nominal}) - {offset/2}

* supply and bias loads
Rsupply vdd vss 120k
Rbias ibias vss 1meg
.ends
