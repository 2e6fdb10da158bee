* ladder_load: ideal gm-C ladder with and without a sampled-capacitor load on its output
* Differential half model: each node is a differential voltage on C/2, each OTA a VCCS Gm (vd1 - vd2).
* Gm and the node capacitances are the plan's centred values (Gm 74 nS, MIM plus device capacitance).
.param gm0=74n
.param gm=74n
.param we={2*3.14159265*30e3}
.param c1={2*1.5963*gm0/we}
.param c3={2*1.0967*gm0/we}
.param gload=0
.param cload=0

vin in 0 dc 0 ac 1
* X1: vin - v1 into v1, X3: -vL into v1
g1 0 v1 in v1 {gm}
g3 v1 0 vl 0 {gm}
c1 v1 0 {c1/2}
* X2: v1 - v3 into vL
g2 0 vl v1 v3 {gm}
c3 vl 0 {c3/2}
* X4: vL into v3, X5: -v3 into v3
g4 0 v3 vl 0 {gm}
g5 v3 0 v3 0 {gm}
c2 v3 0 {c1/2}
* load of the next stage, per side halved for the differential half model
rload v3 0 {2/max(gload,1e-30)}
cl v3 0 {cload/2}

.control
set noaskquit
* case 0 unloaded, 1 with 100 nS a side, 2 with 0.5 pF a side, 3 the same retuned to 30 kHz
foreach case 0 1 2 3
  if $case = 1
    alterparam gload=100n
  end
  if $case = 2
    alterparam gload=0
    alterparam cload=0.5p
  end
  if $case = 3
    alterparam gm=82.05n
  end
  reset
  ac dec 400 10 200k
  let gain_db = vdb(v3)
  meas ac dc_gain_db find gain_db at=10
  let limit = dc_gain_db - 0.5
  meas ac edge_hz when gain_db=limit fall=last
  meas ac gain_100k_db find gain_db at=100k
  meas ac top_db max gain_db from=10 to=edge_hz
  meas ac bottom_db min gain_db from=10 to=edge_hz
  let ripple_db = top_db - bottom_db
  let dc_gain = 10^(dc_gain_db/20)
  echo case $case
  print dc_gain ripple_db
end
.endc
.end
