* Behavioural stand-in for the OTA, used only by the tests of the OTA benches
.subckt synthetic_ota in1p in1n in2p in2n outp outn itail vbp vcasn vcasp vcm vdd vss
+ gm_per_amp=0.5 tail_resistance=1meg square=0 cubic=-5e-8 gout=2n cout=100f gin=0.5n cin=30f
+ gcm=2u cm_pole_hz=300k lag_tau=0 lead_tau=0

* tail current sensed on a resistor, so Gm follows the bench's tuning
rtail itail vss {tail_resistance}

* inputs
rin1p in1p vss {1/gin}
cin1p in1p vss {cin}
rin1n in1n vss {1/gin}
cin1n in1n vss {cin}
rin2p in2p vss {1/gin}
cin2p in2p vss {cin}
rin2n in2n vss {1/gin}
cin2n in2n vss {cin}

* vd1 - vd2 through an optional pole (lag_tau) and zero (lead_tau)
bdrive drive vss v=v(in1p)-v(in1n)-v(in2p)+v(in2n)
rlag drive shaped 1k
clag shaped vss {lag_tau/1e3}
eshaped shaped_in vss shaped vss 1
clead shaped_in slope_sense 1p
vslope slope_sense vss 0
hslope slope vss vslope {lead_tau/1e-12}

* Powers are written out as products because ** in a B source drops the sign of a negative base.
bgmp vss outp i=gm_per_amp*v(itail)/tail_resistance*(v(shaped)+v(slope))+square*v(shaped)*v(shaped)+cubic*v(shaped)*v(shaped)*v(shaped)
bgmn outn vss i=gm_per_amp*v(itail)/tail_resistance*(v(shaped)+v(slope))+square*v(shaped)*v(shaped)+cubic*v(shaped)*v(shaped)*v(shaped)

* output conductance and capacitance of each side
routp outp vcm {1/gout}
coutp outp vcm {cout}
routn outn vcm {1/gout}
coutn outn vcm {cout}

* common-mode hold through a one-pole error amplifier
bcm sense vss v=(v(outp)+v(outn))/2-v(vcm)
rcm sense error 1k
ccm error vss {1/(6.283185307179586*cm_pole_hz*1e3)}
gcmp outp vss error vss {gcm}
gcmn outn vss error vss {gcm}
.ends synthetic_ota
