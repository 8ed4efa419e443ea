* kit resistors alone at their operating points
.include @header@

* one copy per driven terminal, each terminal held by its own source
@fixtures@

.control
set num_threads=1
op
@op_prints@
ac lin 1 5.2g 5.2g
@ac_prints@
.endc
.end
