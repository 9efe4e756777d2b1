* Ducaro hierarchy

* Analog part
.subckt ducaro_analog VDD VSS XI XO EN CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] CLK_XO AMP_OK

* bias and amplitude loop
Xbias IREF EN VDD VSS ducaro_bias
Xalc XI VCTRL AMP_OK IREF EN VDD VSS ducaro_alc

* sustaining amplifier
Xamp XI XO VCTRL EN VDD VSS ducaro_amp

* load banks
Xbank_xi XI CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] EN VDD VSS ducaro_bank
Xbank_xo XO CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] EN VDD VSS ducaro_bank

* clock squarer on XO
Xsquarer XO CLK_XO VDD VSS EN ducaro_squarer

* routes between the blocks
XCWXI XI VSS cparasitic C=40f
XCWXO XO VSS cparasitic C=40f
XCWVC VCTRL VSS cparasitic C=10f
XCWIR IREF VSS cparasitic C=10f

.ends

* Macro with the control logic
.subckt ducaro VDD VSS XI XO EN RST_N TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_WE CLK READY

* analog part
Xanalog VDD VSS XI XO EN CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] CLK_XO AMP_OK ducaro_analog

* clock pins of the logic and their wire, estimated
XCWCK CLK_XO VSS cparasitic C=30f

* Copy TRIM to names that an XSPICE vector can carry
Etrim4 trim4 VSS TRIM[4] VSS 1
Etrim3 trim3 VSS TRIM[3] VSS 1
Etrim2 trim2 VSS TRIM[2] VSS 1
Etrim1 trim1 VSS TRIM[1] VSS 1
Etrim0 trim0 VSS TRIM[0] VSS 1

* Read the logic inputs at half the supply
* Both thresholds are at half the supply, because an adc_bridge gives an
* unknown between them, and Icarus counts 0 to X and X to 1 as two rising
* edges, which qualified READY after about 170 cycles of CLK_XO.
Bhalf half VSS v=v(VDD, VSS) / 2
Aread [%vd(CLK_XO half) %vd(RST_N half) %vd(EN half) %vd(trim4 half) %vd(trim3 half)
+ %vd(trim2 half) %vd(trim1 half) %vd(trim0 half) %vd(TRIM_WE half) %vd(AMP_OK half)]
+ [clk_xo_d rst_n_d en_d trim4_d trim3_d trim2_d trim1_d trim0_d trim_we_d amp_ok_d] ducaro_logic_in
.model ducaro_logic_in adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p

* ducaro_ctrl in Icarus
* Icarus runs once in an ngspice process, so a deck that sweeps with reset
* must bring this instance in only for its last analysis.
* The input delay and this one add up to 250 ps, a whole number of the
* resonant benches' steps, which keeps the outputs' edges from adding
* short time steps at every CLK_XO edge.
Actrl [clk_xo_d rst_n_d en_d trim4_d trim3_d trim2_d trim1_d trim0_d trim_we_d amp_ok_d]
+ [code4_d code3_d code2_d code1_d code0_d clk_d ready_d] ducaro_ctrl_cosim
.model ducaro_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ducaro_ctrl.vvp"] delay=240p

* Drive the outputs between VSS and VDD
* An unknown output is driven low, as after a reset, so that a bank switch
* or CLK is never left at mid-supply.
Adrive [code4_d code3_d code2_d code1_d code0_d clk_d ready_d]
+ [code4_u code3_u code2_u code1_u code0_u clk_u ready_u] ducaro_logic_out
.model ducaro_logic_out dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=100p t_fall=100p
Bcode4 CODE[4] VSS v=v(code4_u) * v(VDD, VSS)
Bcode3 CODE[3] VSS v=v(code3_u) * v(VDD, VSS)
Bcode2 CODE[2] VSS v=v(code2_u) * v(VDD, VSS)
Bcode1 CODE[1] VSS v=v(code1_u) * v(VDD, VSS)
Bcode0 CODE[0] VSS v=v(code0_u) * v(VDD, VSS)
Bclk CLK VSS v=v(clk_u) * v(VDD, VSS)
Bready READY VSS v=v(ready_u) * v(VDD, VSS)

.ends
