* Ducaro hierarchy

.subckt ducaro VDD VSS XI XO EN RST_N TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] TRIM_WE CLK READY

* bias and amplitude loop
Xbias IREF EN VDD VSS ducaro_bias
Xalc XI VCTRL READY IREF EN VDD VSS ducaro_alc

* sustaining amplifier
Xamp XI XO VCTRL EN VDD VSS ducaro_amp

* load banks, driven by TRIM until the logic holds the code
Xbank_xi XI TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] EN VDD VSS ducaro_bank
Xbank_xo XO TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] EN VDD VSS ducaro_bank

* clock squarer on XO
Xsquarer XO CLK VDD VSS EN ducaro_squarer

* routes between the blocks
XCWXI XI VSS cparasitic C=40f
XCWXO XO VSS cparasitic C=40f
XCWVC VCTRL VSS cparasitic C=10f
XCWIR IREF VSS cparasitic C=10f

.ends
