* Ideal output buffer for the bench tests: each output is a current of gout times (input + 1 mV - output)
.subckt out_buffer inp inn outp outn vbn vcm vdd vss params: gout=20u

* offset of both sides
voffp offp inp 1m
voffn offn inn 1m

* single pole on the load, no capacitance of its own
gp vss outp offp outp {gout}
gn vss outn offn outn {gout}

* input admittance and supply current
rinp inp vcm 1g
cinp inp vcm 20f
rinn inn vcm 1g
cinn inn vcm 20f
rsupply vdd vss 1.2meg
.ends out_buffer
