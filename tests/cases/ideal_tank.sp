ideal LC tank with a noiseless limiting negative conductance
* The quiet copy gives the unperturbed crossings, the other three receive impulses.
.param lt=0.5n ct=470f rt=500 alpha=0.5 v0=0.5

.subckt tank t
l1 t 0 {lt}            ; resonates with 470 fF at 10.38 GHz
c1 t 0 {ct} ic={v0}    ; starts at the settled amplitude to skip start-up
r1 t 0 {rt}            ; the only noise source, Q = 15
b1 t 0 i={-(1+alpha)/rt*v(t) + 4*alpha/(3*rt*v0*v0)*v(t)*v(t)*v(t)}   ; alpha = 0.5 settles the amplitude to v0 in 0.47 ns
.ends

xquiet quiet tank
xplus plus tank
xminus minus tank
xdouble double tank
.include ideal_tank_impulses.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.25p 100n 0 0.25p uic
wrdata ideal_tank.txt v(quiet) v(plus) v(minus) v(double)
.endc
.end
