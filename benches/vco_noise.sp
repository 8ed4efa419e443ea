vco noise densities at frozen bias
.include @header@
@around@

* devices copied from the vco netlist
@groups@

* held terminals, each device's current read through a 0 V source
@holds@

* noise input, for ngspice's input referral only
vin in 0 dc 0 ac 1
rin in 0 1k

.options reltol=1e-4
.control
set num_threads=1
@control@
.endc
.end
