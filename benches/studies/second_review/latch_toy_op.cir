* latch_toy_op: operating point from the default start
.include latch_toy_body.inc
.control
op
echo "OP, vdd steady, default start: v3d = $&v(v3)  vLd = $&v(vl)  vL common mode = $&v(vlcm)"
.endc
.end
