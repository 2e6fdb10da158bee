* latch_toy_nodeset: operating point with the vL common mode set near vcm
.include latch_toy_body.inc
.nodeset v(vlcm)=0.7
.control
op
echo "OP with nodeset: v3d = $&v(v3)  vLd = $&v(vl)  vL common mode = $&v(vlcm)"
.endc
.end
