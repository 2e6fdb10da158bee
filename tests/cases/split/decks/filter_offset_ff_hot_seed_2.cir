Filter output offset at ff_hot, seed 2
.lib cornerMOSlv.lib mos_ff_mismatch
.lib cornerCAP.lib cap_bcs_mismatch
.option seed=2
.temp 125
.option tnom=27 gmin=1e-15
.include gmc_filter.spice
.include RUN_FOLDER/start.nodeset

vdd vdd 0 1.08
vss vss 0 0
vcm vcm 0 0.7
vtune vtune 0 0.6123047
iref vdd ibias 1e-07
xf vcm vcm voutp voutn vtune vcm ibias vdd vss gmc_filter
cloadp voutp vss 5e-13
cloadn voutn vss 5e-13

.control
op
let offset = v(voutp) - v(voutn)
print offset
wrnodev start.ic
.endc
.end
