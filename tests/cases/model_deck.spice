Model deck case

.include $ROOT/model_part.spice
.include $ROOT/build/xschem/ducaro_bias.spice
R1 a 0 1k

.control
echo "control of the case deck"
.endc
.end
