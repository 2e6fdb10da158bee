* Ideal gm-C ladder with the ports and inner nodes of gmc_filter, for testing the filter benches.
* Gm follows vtune exponentially and is gm0 at 0.6 V; the capacitors are the 0.5 dB prototype's at gm0,
* so the ripple-band edge is 30 kHz there. kvdd couples vdd into the differential output, offset adds
* a fixed differential output offset, gm_scale moves the whole tuning range, and cm_drift moves the
* common mode of every node pair by that many volts per volt of vtune away from 0.6 V. k3 makes the
* differential output x + k3 x^3, where x is the differential voltage on v3.
.subckt gmc_filter vinp vinn voutp voutn vtune vcm ibias vdd vss
.param gm0=100n gm_scale=1 c1=1.6937058p cl=1.1636261p gcm=1u kvdd=0 vdd_nominal=1.2 offset=0 cm_drift=0 k3=0
.param wake=0 wake_tau=1m

* X1 and X3 into v1, X2 into vL, X4 and X5 into v3
B1p vss v1p i = {gm_scale*gm0}*exp((v(vtune)-0.6)/0.25)*((v(vinp)-v(vinn)) - (v(v1p)-v(v1n)) - (v(vLp)-v(vLn)))
B1n vss v1n i = -{gm_scale*gm0}*exp((v(vtune)-0.6)/0.25)*((v(vinp)-v(vinn)) - (v(v1p)-v(v1n)) - (v(vLp)-v(vLn)))
BLp vss vLp i = {gm_scale*gm0}*exp((v(vtune)-0.6)/0.25)*((v(v1p)-v(v1n)) - (v(v3p)-v(v3n)))
BLn vss vLn i = -{gm_scale*gm0}*exp((v(vtune)-0.6)/0.25)*((v(v1p)-v(v1n)) - (v(v3p)-v(v3n)))
B3p vss v3p i = {gm_scale*gm0}*exp((v(vtune)-0.6)/0.25)*((v(vLp)-v(vLn)) - (v(v3p)-v(v3n)))
B3n vss v3n i = -{gm_scale*gm0}*exp((v(vtune)-0.6)/0.25)*((v(vLp)-v(vLn)) - (v(v3p)-v(v3n)))

* common-mode feedback of each node pair to vcm
Bcm1p v1p vss i = {gcm}*((v(v1p)+v(v1n))/2-v(vcm)-{cm_drift}*(v(vtune)-0.6))
Bcm1n v1n vss i = {gcm}*((v(v1p)+v(v1n))/2-v(vcm)-{cm_drift}*(v(vtune)-0.6))
BcmLp vLp vss i = {gcm}*((v(vLp)+v(vLn))/2-v(vcm)-{cm_drift}*(v(vtune)-0.6))
BcmLn vLn vss i = {gcm}*((v(vLp)+v(vLn))/2-v(vcm)-{cm_drift}*(v(vtune)-0.6))
Bcm3p v3p vss i = {gcm}*((v(v3p)+v(v3n))/2-v(vcm)-{cm_drift}*(v(vtune)-0.6))
Bcm3n v3n vss i = {gcm}*((v(v3p)+v(v3n))/2-v(vcm)-{cm_drift}*(v(vtune)-0.6))

C1p v1p vss {c1}
C1n v1n vss {c1}
CLp vLp vss {cl}
CLn vLn vss {cl}
C3p v3p vss {c1}
C3n v3n vss {c1}

* unity output buffers; with wake=1 their gain follows the node awake, which trails vdd with the time
* constant wake_tau and draws nothing from vdd, so the output wakes up as 1 - exp(-t/wake_tau)
Bawake awake vss i = (v(awake)-v(vdd))/1meg
Cawake awake vss {wake_tau/1meg}
Boutp voutp vss v = v(vcm) + (v(v3p)-v(vcm))*(1+{wake}*(v(awake)/{vdd_nominal}-1)) + {kvdd/2}*(v(vdd)-{vdd_nominal}) + {offset/2} + {k3/2}*(v(v3p)-v(v3n))*(v(v3p)-v(v3n))*(v(v3p)-v(v3n))
Boutn voutn vss v = v(vcm) + (v(v3n)-v(vcm))*(1+{wake}*(v(awake)/{vdd_nominal}-1)) - {kvdd/2}*(v(vdd)-{vdd_nominal}) - {offset/2} - {k3/2}*(v(v3p)-v(v3n))*(v(v3p)-v(v3n))*(v(v3p)-v(v3n))

* supply and bias loads
Rsupply vdd vss 120k
Rbias ibias vss 1meg
.ends
