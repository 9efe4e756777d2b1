* Ducaro bench circuit

.include $ROOT/spice/ducaro.spice
.include $ROOT/benches/xtal_bvd.spice
.include $ROOT/benches/measure.spice

.param code4=1 code3=0 code2=0 code1=0 code0=0 enable=1
.param next4=0 next3=0 next2=0 next1=0 next0=0 next_at=1 back_at=2
.param logic=0 reset_end=1n write1=1 write2=2 write3=3
.param rm=1e9 ikick=0 cshunt=2p idip=0 rforce=1e12 vforce=0.5
.param vctrl0=0.5 vpk0=0.47
.param pi=3.141592653589793 fxo=40e6

* supply and control pins
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd*enable}
Ren en_drive en 1k
Vrst rst_drive 0 pwl(0 0 {reset_end} 0 {reset_end + 0.1n} {vdd})
Rrst rst_drive rst_n 1k
Vwe we_drive 0 pwl(0 0 {write1} 0 {write1 + 0.1n} {vdd} {write1 + 20n} {vdd} {write1 + 20.1n} 0
+ {write2} 0 {write2 + 0.1n} {vdd} {write2 + 20n} {vdd} {write2 + 20.1n} 0
+ {write3} 0 {write3 + 0.1n} {vdd} {write3 + 20n} {vdd} {write3 + 20.1n} 0)
Rwe we_drive trim_we 1k

* trim code, switched to the next code at next_at and back at back_at
Vtrim4 trim4_drive 0 pwl(0 {vdd*code4} {next_at} {vdd*code4} {next_at + 1n} {vdd*next4}
+ {back_at} {vdd*next4} {back_at + 1n} {vdd*code4})
Rtrim4 trim4_drive trim4 1k
Vtrim3 trim3_drive 0 pwl(0 {vdd*code3} {next_at} {vdd*code3} {next_at + 1n} {vdd*next3}
+ {back_at} {vdd*next3} {back_at + 1n} {vdd*code3})
Rtrim3 trim3_drive trim3 1k
Vtrim2 trim2_drive 0 pwl(0 {vdd*code2} {next_at} {vdd*code2} {next_at + 1n} {vdd*next2}
+ {back_at} {vdd*next2} {back_at + 1n} {vdd*code2})
Rtrim2 trim2_drive trim2 1k
Vtrim1 trim1_drive 0 pwl(0 {vdd*code1} {next_at} {vdd*code1} {next_at + 1n} {vdd*next1}
+ {back_at} {vdd*next1} {back_at + 1n} {vdd*code1})
Rtrim1 trim1_drive trim1 1k
Vtrim0 trim0_drive 0 pwl(0 {vdd*code0} {next_at} {vdd*code0} {next_at + 1n} {vdd*next0}
+ {back_at} {vdd*next0} {back_at + 1n} {vdd*code0})
Rtrim0 trim0_drive trim0 1k

* oscillator with its rated clock load
* logic = 1 gives the macro with its control logic, and logic = 0 the
* analog part with the code held at the TRIM pins, CLK at CLK_XO and READY
* at AMP_OK. Block benches hold a code, and xo brings the logic in only for
* its last run, because Icarus runs once in an ngspice process.
.if (logic == 1)
Xd vdd 0 xi xo en rst_n trim4 trim3 trim2 trim1 trim0 trim_we clk ready ducaro
.else
Xd vdd 0 xi xo en trim4 trim3 trim2 trim1 trim0 clk ready ducaro_analog
.endif
Cclk clk 0 100f
Cready ready 0 20f

* crystal, motional branch opened by rm = 1e9
Xxtal xi xo xtal_bvd rm={rm} ikick={ikick} cshunt={cshunt}

* dipole source and VCTRL clamp, both off unless a bench sets them
* The source ramps up over two whole periods, so it injects no net charge
* into XI and the pins keep the running circuit's DC level.
Bdip xo xi i={idip}*sin(2*pi*fxo*time)*min(1, time*fxo/2)
Vforce vforce 0 {vforce}
.if (logic == 1)
Rforce xd.xanalog.vctrl vforce {rforce}
.ic v(xd.xanalog.vctrl)={vctrl0} v(xd.xanalog.xalc.vf)={vctrl0} v(xd.xanalog.xalc.vpk)={vpk0}
.else
Rforce xd.vctrl vforce {rforce}
.ic v(xd.vctrl)={vctrl0} v(xd.xalc.vf)={vctrl0} v(xd.xalc.vpk)={vpk0}
.endif
.option method=trap
