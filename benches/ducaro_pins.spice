* Ducaro bench circuit

.include $ROOT/spice/ducaro.spice
.include $ROOT/benches/xtal_bvd.spice
.include $ROOT/benches/measure.spice

.param code4=1 code3=0 code2=0 code1=0 code0=0 enable=1
.param rm=1e9 ikick=0 cshunt=2p idip=0 rforce=1e12 vforce=0.5
.param vctrl0=0.5 vpk0=0.47
.param pi=3.141592653589793 fxo=40e6

* supply and control pins
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd*enable}
Ren en_drive en 1k
Vrst rst_drive 0 {vdd}
Rrst rst_drive rst_n 1k
Rwe trim_we 0 1k

* trim code
Vtrim4 trim4_drive 0 {vdd*code4}
Rtrim4 trim4_drive trim4 1k
Vtrim3 trim3_drive 0 {vdd*code3}
Rtrim3 trim3_drive trim3 1k
Vtrim2 trim2_drive 0 {vdd*code2}
Rtrim2 trim2_drive trim2 1k
Vtrim1 trim1_drive 0 {vdd*code1}
Rtrim1 trim1_drive trim1 1k
Vtrim0 trim0_drive 0 {vdd*code0}
Rtrim0 trim0_drive trim0 1k

* oscillator with its rated clock load
Xd vdd 0 xi xo en rst_n trim4 trim3 trim2 trim1 trim0 trim_we clk ready ducaro
Cclk clk 0 100f
Cready ready 0 20f

* crystal, motional branch opened by rm = 1e9
Xxtal xi xo xtal_bvd rm={rm} ikick={ikick} cshunt={cshunt}

* dipole source and VCTRL clamp, both off unless a bench sets them
* The source ramps up over two whole periods, so it injects no net charge
* into XI and the pins keep the running circuit's DC level.
Bdip xo xi i={idip}*sin(2*pi*fxo*time)*min(1, time*fxo/2)
Rforce xd.vctrl vforce {rforce}
Vforce vforce 0 {vforce}

.ic v(xd.vctrl)={vctrl0} v(xd.xalc.vf)={vctrl0} v(xd.xalc.vpk)={vpk0}
.option method=trap
