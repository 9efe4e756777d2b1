* Stand-in circuit for the balance search tests

.include ../../benches/measure.spice

* Stand-in for the macro with the nodes that the search reads
* The loop current into VCTRL falls through zero at loop_im, with a bend so
* that a secant step does not land on the root at once, and the swing at XI
* is 100 ohm times the source current.
.param code4=0 code3=0 code2=0 code1=0 code0=0
.param idip=0 rforce=1e12 vforce=0.5 vctrl0=0.5 vpk0=0.47 xi0=0.5
.param loop_im=1.9e-3 loop_gain=2e-5 loop_sign=1
.param pi=3.141592653589793 fxo=40e6
Vdd vdd 0 1.2
Xd vdd xi xo vctrl stand_in
Bdip xo xi i={idip}*sin(2*pi*fxo*time)*min(1, time*fxo/2)
Rxi xi 0 100
Rxo xo 0 100
Vforce vforce 0 {vforce}
Rforce vctrl vforce {rforce}

.subckt stand_in vdd xi xo vctrl
Bloop 0 vctrl i={loop_sign * loop_gain * (loop_im - idip) * (1 + 200 * (loop_im - idip))}
Riref iref 0 1k
Xalc vdd alc_part
Xamp vdd amp_part
.ends

.subckt alc_part vdd
Rvrep vdd vrep 1k
Rvrep0 vrep 0 2k
Rvpk vpk 0 1k
Rpb pb 0 1k
Rvr9 vr9 0 1k
Rcs cs 0 1k
Rcs2 cs2 0 1k
.ends

.subckt amp_part vdd
Rxf vdd xf 1k
Rxf0 xf 0 1k
Rgn gn 0 1k
Rgp gp 0 1k
Rvddi vdd vddi 1k
Rvddi0 vddi 0 1k
.ends

.control
set noaskquit
let bisect_count = 2
let bisect_codes = vector(2)
let bisect_codes[1] = 31
.endc

