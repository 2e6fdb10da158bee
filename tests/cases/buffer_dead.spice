* Dead output buffer for the bench tests: outputs held at vcm, the inputs reaching them 60 dB down
.subckt out_buffer inp inn outp outn vbn vcm vdd vss
rfeedp inp outp 1g
rfeedn inn outn 1g
rp outp vcm 1meg
rn outn vcm 1meg
.ends out_buffer
