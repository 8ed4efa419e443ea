* lna input device alone around its operating point
.include @header@

* terminals at the device's own operating point, source at ground
vd d 0 @vds@
vg g 0 @vgs@
vb b 0 @vbs@
@device@

.control
set num_threads=1
set numdgt=15
dc vg @gate_sweep@ vd @drain_sweep@
let id = -i(vd)
set wr_singlescale
wrdata @data@ id v(d)
.endc
.end
