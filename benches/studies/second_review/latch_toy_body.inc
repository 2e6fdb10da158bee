* latch_toy_body: ideal gm-C ladder whose X2 common-mode loop can latch at vss, vdd steady, 200 mV DC input
.param gm=7.4e-8 c13=1.2p cl=0.86p vcm=0.70 i0=20n i1=20n
vdd vdd 0 1.2
vin vin 0 0.2
* health of X2 common mode: 1 when vL common mode is up, 0 when it sits at vss
.func h(v) {1/(1+exp(-(v-0.25)/0.02))}
* X2 common-mode node of vL: CMFB current through the PMOS loads, scaled by vdd; near vss the
* sensing pair has no tail headroom and a leakage path holds the node down
Bcm vlcm 0 i = -(v(vdd)/1.2)*( {i0}*tanh(({vcm}-v(vlcm))/0.05)*h(v(vlcm)) - {i1}*(1-h(v(vlcm)))*tanh(v(vlcm)/0.02) )
Ccm vlcm 0 {2*cl}
* X1: gm (vin - v1) into v1
B1 0 v1 i = (v(vdd)/1.2)*{gm}*(v(vin)-v(v1))
* X3: gm (0 - vL) into v1, through the vL attenuators, gated by their common mode
B3 0 v1 i = (v(vdd)/1.2)*{gm}*(0-v(vl)*h(v(vlcm)))
C1 v1 0 {c13/2}
* X2: gm (v1 - v3) into vL, dead when its common mode is stuck
B2 0 vl i = (v(vdd)/1.2)*{gm}*((v(v1)-v(v3))*h(v(vlcm)) - 20*v(vl)*(1-h(v(vlcm))))
C3 vl 0 {cl/2}
* X4: gm (vL - 0) into v3, X5: gm (0 - v3) into v3
B4 0 v3 i = (v(vdd)/1.2)*{gm}*(v(vl)*h(v(vlcm)))
B5 0 v3 i = (v(vdd)/1.2)*{gm}*(0-v(v3))
C2 v3 0 {c13/2}
* finite OTA output conductance, 40 dB
Go1 v1 0 v1 0 {gm/100}
Go2 vl 0 vl 0 {gm/100}
Go3 v3 0 v3 0 {gm/100}
